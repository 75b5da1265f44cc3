#!/usr/bin/env python3
# Pump bench plots

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD = 6.6667e-9
FIRST_EDGE = 2e-9
ZERO_ROW = 3


def load_overlap(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: expected time and current columns")
    edge = FIRST_EDGE + (ZERO_ROW - 1) * PERIOD
    keep = (data[:, 0] >= edge - 0.5e-9) & (data[:, 0] <= edge + 3e-9)
    if keep.sum() < 50:
        raise ValueError(f"{path}: too few points around the zero row")
    return (data[keep, 0] - edge) * 1e9, data[keep, 1] * 1e6


def load_overlap_window(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("window_start_3", "window_end_3"):
            values[fields[0]] = float(fields[2])
    if len(values) != 2:
        raise ValueError(f"{path}: no UP pulse at the zero row")
    edge = FIRST_EDGE + (ZERO_ROW - 1) * PERIOD
    return (values["window_start_3"] - edge) * 1e9, (values["window_end_3"] - edge) * 1e9


def load_charges(path):
    levels = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}: unexpected line '{line}'")
        tag, icp, offset, charge = fields[0], float(fields[1]), float(fields[2]), float(fields[3])
        levels.setdefault(tag, {"icp": icp, "points": []})["points"].append((offset, charge))
    if not levels:
        raise ValueError(f"{path}: no charges")
    return levels


def draw_overlap(run_dir, corner, run, target):
    design = load_overlap(run_dir / "offset_060.current")
    closed = load_overlap(run_dir / "fault_060.current")
    start, end = load_overlap_window(run_dir / "offset_060.log")
    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.plot(*closed, color="tab:red", linewidth=0.8, label="switch held closed")
    axes.plot(*design, color="tab:blue", linewidth=0.8, label="loop-filter switch")
    axes.axvspan(start, end, color="0.9", label="UP at the pump (PFD reset overlap)")
    axes.set_xlabel("time after the reference and divider edges (ns)")
    axes.set_ylabel("current into vcp (uA)")
    axes.set_title(f"Pump current into vcp, zero phase error, vcp 0.6 V ({corner}, schematic)\n{run}", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def draw_charge(run_dir, corner, run, target):
    levels = load_charges(run_dir / "charge.table")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for tag in sorted(levels):
        icp = levels[tag]["icp"] * 1e-6
        points = np.array(sorted(levels[tag]["points"]))
        offset = points[:, 0] * 1e-12
        charge = points[:, 1] * 1e-15
        zero = charge[offset == 0].mean()
        label = f"vcp {int(tag) / 100:.2f} V"
        upper.plot(offset * 1e9, charge * 1e15, marker=".", linewidth=0.8, label=label)
        lower.plot(offset * 1e9, (charge - zero - icp * offset) / icp * 1e12, marker=".", linewidth=0.8, label=label)

    upper.set_ylabel("Q into vcp (fC)")
    upper.set_title(f"Pump charge per cycle ({corner}, schematic)\n{run}", fontsize=8)
    lower.set_ylabel("Q - Q0 - Icp dt (ps of Icp)")
    lower.set_xlabel("UP ahead of DN, dt (ns)")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=8)
    upper.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main():
    root = Path(__file__).resolve().parents[2]
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    run_dir = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "build" / "bench" / "pump" / corner
    print(f"pump plot: reading {run_dir}", file=sys.stderr)

    # name the run that made the folder, by hand at the work tree's commit unless given
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    run = sys.argv[3] if len(sys.argv) > 3 else f"pump bench by hand at {commit.stdout.strip() or 'an unknown commit'}"

    # draw the current around the overlap
    target = root / "doc" / "pump_lfs.png"
    draw_overlap(run_dir, corner, run, target)
    print(f"pump plot: wrote {target}", file=sys.stderr)

    # draw the charge against the offset
    target = root / "doc" / "pump_charge.png"
    draw_charge(run_dir, corner, run, target)
    print(f"pump plot: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
