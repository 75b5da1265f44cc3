#!/usr/bin/env python3
# Generates doc/tuning_curves.png from the oscillator bench's tuning tables

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = Path(__file__).resolve().parents[2]
output = root / "doc" / "tuning_curves.png"

# name the run that made the tables (RUN=TEXT), by hand at the work tree's commit unless given
commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
run = f"osc bench by hand at {commit.stdout.strip() or 'an unknown commit'}"
arguments = [argument for argument in sys.argv[1:] if not argument.startswith("RUN=")]
run = next((argument[4:] for argument in sys.argv[1:] if argument.startswith("RUN=")), run)

# take each corner's table from the bench's own folder unless given as CORNER=TABLE
sources = {}
for argument in arguments or ["tt", "ss", "ff"]:
    corner, _, table = argument.partition("=")
    sources[corner] = Path(table) if table else root / "build" / "bench" / "osc" / corner / "tuning.csv"
corners = list(sources)

# read each corner's table
tables = {}
for corner in corners:
    path = sources[corner]
    if not path.is_file():
        sys.exit(f"error: {path} is missing, run benches/osc/run.sh {corner} first")
    runs = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            key = (int(row["band"]), int(row["amp_code"]))
            runs.setdefault(key, []).append((float(row["vtune_v"]), float(row["f_ghz"])))

    # keep one amp code a band, the one with the most points
    curves = {}
    for (band, code), samples in runs.items():
        if len(samples) > len(curves.get(band, [])):
            curves[band] = samples
    if len(curves) != 32:
        sys.exit(f"error: {path} holds {len(curves)} bands, not 32")
    tables[corner] = curves
    print(f"plot: read {path}", file=sys.stderr)

# draw one panel a corner
figure, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners) + 1.0, 4.0), sharey=True, squeeze=False,
                           layout="constrained")
colours = plt.get_cmap("viridis")
for axis, corner in zip(axes[0], corners):
    axis.axhspan(4.1, 4.3, color="0.9", zorder=0)
    for band, samples in sorted(tables[corner].items()):
        samples.sort()
        vtunes = [vtune for vtune, _ in samples]
        frequencies = [frequency for _, frequency in samples]
        axis.plot(vtunes, frequencies, color=colours(band / 31), linewidth=1.4 if len(samples) > 3 else 0.9,
                  marker="o" if len(samples) > 3 else None, markersize=3)
    axis.set_title(f"{corner} (schematic)")
    axis.set_xlabel("vtune (V)")
    axis.set_xlim(0.33, 0.87)
    axis.grid(True, linewidth=0.3)
axes[0][0].set_ylabel("oscillator frequency (GHz)")
scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, 31))
figure.colorbar(scale, ax=axes[0].tolist(), label="band code")
figure.suptitle(f"Oscillator tuning curves, 32 bands over the tuning window\n{run}", fontsize=9)
figure.savefig(output, dpi=90)
print(f"plot: wrote {output}", file=sys.stderr)
