#!/usr/bin/env python3
# Model plots

import argparse
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

root = pathlib.Path(__file__).resolve().parent.parent

parser = argparse.ArgumentParser(description="Draw the lock transient and the phase noise by source")
parser.add_argument("--params", default=str(root / "model/params/tt.params"))
parser.add_argument("--model", default=str(root / "build/model/nahir_model"))
parser.add_argument("--work", default=str(root / "build/model/plots"))
parser.add_argument("--out", default=str(root / "doc"))
parser.add_argument("--ndiv", default="27.9")
args = parser.parse_args()

params = pathlib.Path(args.params)
model = pathlib.Path(args.model)
work = pathlib.Path(args.work)
out = pathlib.Path(args.out)
for path, what in ((params, "parameter file"), (model, "model (make model)")):
    if not path.exists():
        sys.exit(f"plots.py: {what} {path} not found")
work.mkdir(parents=True, exist_ok=True)

# Run the model
trace_file = work / "trace.txt"
noise_file = work / "noise.txt"
command = [str(model), "--params", str(params), "--mode", "frac", "--ndiv", args.ndiv,
           "--step-phase", "0.015", "--trace", str(trace_file), "--noise", str(noise_file)]
print("run " + " ".join(command), flush=True)
run = subprocess.run(command, capture_output=True, text=True)
sys.stderr.write(run.stderr)
if run.returncode != 0:
    sys.exit(f"plots.py: the model failed (status {run.returncode})")
figures = {}
for line in run.stdout.splitlines():
    if "=" in line and not line.startswith("#"):
        name, value = line.split("=", 1)
        figures[name.strip()] = float(value)
sources = (("oscillator", "oscillator", "jitter_osc_ps"),
           ("reference", "reference (assumed)", "jitter_ref_ps"),
           ("pfd", "PFD", "jitter_pfd_ps"),
           ("divider", "MMD", "jitter_divider_ps"),
           ("pump", "pump", "jitter_pump_ps"),
           ("filter", "filter resistors", "jitter_filter_ps"),
           ("mash_linear", "MASH through a linear pump", "jitter_mash_linear_ps"),
           ("mash_folded", "MASH folded by the pump", "jitter_mash_folded_ps"),
           ("div2", "/2", "jitter_div2_ps"),
           ("obuf", "output buffer", "jitter_obuf_ps"))
for name in ["lock_time_us", "static_error_ps", "jitter_ps"] + [figure for _, _, figure in sources]:
    if name not in figures:
        sys.exit(f"plots.py: the model printed no {name}")

# Name the run: corner, parameter file and commit
try:
    shown = params.relative_to(root)
except ValueError:
    shown = params
corner = next((line.split()[1] for line in params.read_text().splitlines() if line.startswith("corner ")), "?")
commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", "model", "rtl"],
                         capture_output=True, text=True)
revision = commit.stdout.strip() or "unknown commit"
if changed.stdout.strip():
    revision += " with local changes"
source = f"model at {revision}, corner {corner}, {shown}, N = {args.ndiv}, fractional mode"

# Draw the lock from reset
print("draw lock_transient.png", flush=True)
trace = np.genfromtxt(trace_file, names=True, skip_header=1)
time = trace["time_us"]
window = (time >= 0) & (time <= 45)
fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
top.plot(time[window], trace["band"][window], drawstyle="steps-post", color="tab:blue")
top.set_ylabel("band")
middle.plot(time[window], trace["vtune"][window], color="tab:green")
middle.set_ylabel("vtune (V)")
error = np.abs(trace["phase_error_ps"][window] - figures["static_error_ps"])
bottom.semilogy(time[window], np.where(np.isfinite(error), error, np.nan), color="tab:red")
bottom.axhline(10, color="gray", linestyle="--", linewidth=0.8)
bottom.axvline(figures["lock_time_us"], color="gray", linestyle=":", linewidth=0.8)
bottom.set_ylabel("|e - final mean| (ps)")
bottom.set_xlabel("time from rst_n release (us)")
bottom.set_ylim(0.1, 1e4)
top.set_title(f"Lock from reset in {figures['lock_time_us']:.1f} us, static error "
              f"{figures['static_error_ps']:.1f} ps\n{source}", fontsize=9)
fig.tight_layout()
fig.savefig(out / "lock_transient.png", dpi=80)
plt.close(fig)

# Draw the phase noise by source
print("draw phase_noise.png", flush=True)
noise = np.genfromtxt(noise_file, names=True, skip_header=1)
fig, axis = plt.subplots(figsize=(7.2, 5.0))
colours = plt.get_cmap("tab10")
for index, (column, label, figure) in enumerate(sources):
    axis.semilogx(noise["hz"], noise[column], color=colours(index), label=f"{label}, {figures[figure]:.3f} ps")
axis.semilogx(noise["hz"], noise["total"], color="black", linewidth=1.5,
              label=f"total, {figures['jitter_ps']:.3f} ps rms (estimate)")
axis.set_xlabel("offset from the 2.1 GHz output (Hz)")
axis.set_ylabel("L(f) (dBc/Hz)")
axis.set_ylim(-200, -80)
axis.grid(True, which="both", linewidth=0.3)
axis.legend(fontsize=6.5, loc="lower left", ncol=2)
axis.set_title(f"Phase noise by source at the output, estimate, 10 kHz to 75 MHz\n"
               f"reference assumed (-130 dBc/Hz at 10 kHz, -155 dBc/Hz floor)\n{source}", fontsize=8)
fig.tight_layout()
fig.savefig(out / "phase_noise.png", dpi=80)
plt.close(fig)
print(f"wrote {out / 'lock_transient.png'} and {out / 'phase_noise.png'}")
