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
for name in ("lock_time_us", "static_error_ps", "jitter_ps", "jitter_osc_ps", "jitter_pump_ps", "jitter_filter_ps",
             "jitter_ref_ps", "jitter_mash_ps"):
    if name not in figures:
        sys.exit(f"plots.py: the model printed no {name}")

try:
    shown = params.relative_to(root)
except ValueError:
    shown = params
source = f"model, {shown}, N = {args.ndiv}, fractional mode"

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
fig, axis = plt.subplots(figsize=(6.4, 4.2))
for column, label, figure in (("oscillator", "oscillator", "jitter_osc_ps"),
                              ("reference", "reference (assumed)", "jitter_ref_ps"),
                              ("pump", "pump", "jitter_pump_ps"),
                              ("filter", "filter resistors", "jitter_filter_ps"),
                              ("mash", "MASH through Q(dt)", "jitter_mash_ps")):
    axis.semilogx(noise["hz"], noise[column], label=f"{label}, {figures[figure]:.3f} ps")
axis.semilogx(noise["hz"], noise["total"], color="black", linewidth=1.5,
              label=f"total, {figures['jitter_ps']:.3f} ps rms")
axis.set_xlabel("offset from the 2.1 GHz output (Hz)")
axis.set_ylabel("L(f) (dBc/Hz)")
axis.set_ylim(-180, -80)
axis.grid(True, which="both", linewidth=0.3)
axis.legend(fontsize=7, loc="lower left")
axis.set_title(f"Phase noise by source, estimate, 10 kHz to 75 MHz\n{source}", fontsize=9)
fig.tight_layout()
fig.savefig(out / "phase_noise.png", dpi=80)
plt.close(fig)
print(f"wrote {out / 'lock_transient.png'} and {out / 'phase_noise.png'}")
