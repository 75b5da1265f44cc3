#!/usr/bin/env python3
# Tests of the model bench's measurements

import math
import os
import subprocess
import sys
import tempfile

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
import params  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_params: {'pass' if condition else 'FAIL'} {name} {detail}".rstrip())
    if not condition:
        failures += 1


def write_table(path, names, columns):
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        for row in zip(*columns):
            output.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def fails(function, *arguments):
    """True when the function stops with an error exit."""
    try:
        function(*arguments)
    except SystemExit as stop:
        return stop.code != 0
    return False


with tempfile.TemporaryDirectory() as folder:
    os.chdir(folder)

    # Fit a filter of known parts, 10 MOhm shunt included
    parts = [18.5e3, 100e-12, 2.5e-12, 15e3, 1.6e-12]
    frequency = np.logspace(3, 9, 121)
    s = 2j * math.pi * frequency
    shunt = 1 / 10e6
    z, h = params.filter_model(np.log(parts), s, shunt)
    write_table("filter_ac.txt", ["frequency", "z_real", "z_imag", "h_real", "h_imag"],
                [frequency, z.real, z.imag, h.real, h.imag])
    fitted, rms = params.fit_filter("filter_ac.txt", shunt)
    worst = max(abs(f / p - 1) for f, p in zip(fitted, parts))
    check("filter fit recovers R1, C1, C2, R3 and C3", worst < 1e-3, f"(worst {worst * 100:.3f} %)")

    # Swapped R1 and R3 must not fit
    swapped = [15e3, 100e-12, 2.5e-12, 18.5e3, 1.6e-12]
    check("filter fit tells R1 from R3", max(abs(f / p - 1) for f, p in zip(fitted, swapped)) > 0.1)

    # A garbled impedance file must fail
    with open("garbled.txt", "w") as output:
        output.write("frequency z_real\n1e3 12 x4\n")
    check("a garbled impedance file fails", fails(params.fit_filter, "garbled.txt", shunt))
    check("a missing impedance file fails", fails(params.fit_filter, "missing.txt", shunt))

    # Count ratio: f8 at a quarter of the input, fdiv at a sixteenth
    input_hz = 2.1e9
    time = np.arange(0, 40e-9, 1 / input_hz / 50)
    clock = np.sin(2 * math.pi * input_hz * time)
    f8 = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * input_hz / 4 * time + 0.3))
    fdiv = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * input_hz / 16 * time + 0.2))
    zeros = np.zeros_like(time)
    write_table("mmd.txt", ["time", "fdiv", "f8", "inp", "inn", "m4", "m3", "m2", "m1", "m0"],
                [time, fdiv, f8, clock / 2, -clock / 2, zeros, zeros, zeros, zeros, zeros])
    ratio = params.fcnt_ratio("mmd.txt", 1.2)
    check("fcnt_div of a quarter-rate f8 reads 8", abs(ratio - 8) < 1e-3, f"({ratio:.5f})")
    f8_half = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * input_hz / 8 * time + 0.3))
    write_table("mmd_wrong.txt", ["time", "fdiv", "f8", "inp", "inn", "m4", "m3", "m2", "m1", "m0"],
                [time, fdiv, f8_half, clock / 2, -clock / 2, zeros, zeros, zeros, zeros, zeros])
    ratio = params.fcnt_ratio("mmd_wrong.txt", 1.2)
    check("fcnt_div of an eighth-rate f8 reads 16", abs(ratio - 16) < 2e-3, f"({ratio:.5f})")

    # Kicks on a sine whose phase steps by a known function of the kick's place in the cycle
    frequency_hz = 4.2e9
    kicks, spacing, settle, charge = 24, 7, 20, 30e-15
    period = 1 / frequency_hz
    kick_times = np.array([(settle + (k + 1) * spacing + k / (kicks - 2)) * period for k in range(kicks)])
    sensitivity = lambda x: 2e11 * np.cos(x) - 0.3e11  # noqa: E731
    time = np.arange(0, (settle + (kicks + 1) * spacing + 1) * period, period / 60)
    phase = 2 * math.pi * frequency_hz * time
    for when in kick_times:
        place = np.interp(when, time, phase) % (2 * math.pi)
        phase = phase + np.where(time > when, sensitivity(place) * charge, 0.0)
    wave = np.sin(phase)
    write_table("kicks.txt", ["time", "outp", "outn", "icp", "icn"],
                [time, wave / 2, -wave / 2, np.full(len(time), 2e-3), np.full(len(time), 2e-3)])
    places, measured, _, _, _, _ = params.kick_response("kicks.txt", frequency_hz, kicks, spacing, settle, charge)
    expected = sensitivity(places)
    error = np.max(np.abs(measured - expected)) / 2e11
    check("kick response recovers the sensitivity", error < 0.02, f"(worst {error * 100:.2f} % of its peak)")
    flipped = params.kick_response("kicks.txt", frequency_hz, kicks, spacing, settle, -charge)[1]
    check("kick response keeps the sign of the charge", np.max(np.abs(flipped + expected)) / 2e11 < 0.02)

    # Phase noise from the kicks and the bias points: flat noise gives the white sum of the
    # sensitivity squared, and a slow tail adds its weighted mean squared
    class Run:
        pass

    run = Run()
    run.kicks, run.kick_spacing, run.kick_settle, run.kick_charge, run.frequency = kicks, spacing, settle, charge, \
        frequency_hz
    spectrum = np.logspace(3, 10, 36)
    write_table("coil_noise.txt", ["frequency", "onoise"], [[frequency_hz], [1e-11]])
    count = 12
    theta = 2 * math.pi * np.arange(count) / count
    current_p = 0.01 * np.maximum(np.cos(theta - 1.2), 0) ** 2
    current_n = 0.01 * np.maximum(np.cos(theta - 1.2 - math.pi), 0) ** 2
    with open("osc_bias_noise.log", "w") as log:
        for k in range(count):
            log.write(f"@ bias {k} {theta[k]:.9f} {current_p[k]:.9e} {current_n[k]:.9e}\n")
    for k in range(count):
        for side, density in (("p", 4e-21), ("n", 4e-21), ("d", 8e-21)):
            write_table(f"osc_bias{k}_{side}.txt", ["frequency", "onoise"], [spectrum, np.full(36, math.sqrt(density))])
    write_table("osc_tail_noise.txt", ["frequency", "onoise"], [spectrum, np.full(36, 1e-11)])
    h_p = np.interp(theta, places, measured, period=2 * math.pi)
    h_n = np.interp(theta + math.pi, places, measured, period=2 * math.pi)
    share = (h_p * current_p + h_n * current_n) / np.mean(current_p + current_n)
    cycle = np.linspace(0, 2 * math.pi, 4000, endpoint=False)
    tank = 1e-22 * np.mean(np.interp(cycle, places, measured, period=2 * math.pi) ** 2
                           + np.interp(cycle + math.pi, places, measured, period=2 * math.pi) ** 2)
    white = tank + np.mean(h_p ** 2 + h_n ** 2) * 4e-21 + np.mean(share ** 2) * 1e-22
    rows, _ = params.phase_noise(run, 1e-22, [1e6])
    expected = 10 * math.log10(white / (2 * math.pi * 1e6) ** 2 / 2)
    check("flat noise gives the sensitivity's white sum", abs(rows[0][1] - expected) < 0.1,
          f"({rows[0][1]:.2f} against {expected:.2f} dBc/Hz)")
    write_table("osc_tail_noise.txt", ["frequency", "onoise"], [spectrum, np.sqrt(1e-22 + 1e-19 * 1e6 / spectrum)])
    rows, _ = params.phase_noise(run, 1e-22, [1e4])
    slow = np.mean(share) ** 2 * 1e-19 * 1e6 / 1e4
    expected = 10 * math.log10((white + slow) / (2 * math.pi * 1e4) ** 2 / 2)
    check("a slow tail adds through the mean of its weighted sensitivity", abs(rows[0][1] - expected) < 0.1,
          f"({rows[0][1]:.2f} against {expected:.2f} dBc/Hz)")

    # MASH time error: zero at an integer N, about a quarter of a nanosecond at N = 27.9, split
    # evenly between late and early
    check("MASH spread is zero at an integer N", params.mash_spread(28.0, 150e6) == (0.0, 0.0))
    late, early = params.mash_spread(27.9, 150e6)
    check("MASH spread at N = 27.9 lies within the MASH's reach", 0.1e-9 < late + early < 0.95e-9,
          f"({(late + early) * 1e12:.0f} ps)")
    check("MASH spread is as late as it is early", abs(late - early) < 0.05 * (late + early),
          f"({late * 1e12:.0f} and {early * 1e12:.0f} ps)")

    # Pump noise at the harmonics: a flat density reads back, and a rising one reads above its
    # value at the reference
    frequency = np.logspace(3, 10, 36)
    flat = params.harmonic_mean_density(frequency, np.full(36, 3e-23), 0.09, 150e6)
    check("a flat pump density reads back at the harmonics", abs(flat / 3e-23 - 1) < 1e-9, f"({flat:.4g})")
    rising = params.harmonic_mean_density(frequency, 3e-23 * frequency / 1e8, 0.09, 150e6)
    check("a rising pump density weighs the higher harmonics", rising > 3e-23 * 1.5, f"({rising:.4g})")

    # Edge timing: a flat output noise over a CML slope folds what lies above half the edge rate
    write_table("flat_noise.txt", ["frequency", "onoise"], [frequency, np.full(36, 1e-8)])
    density = params.edge_timing("flat", "flat_noise.txt", 1e10, 2e9, [1e4, 1e6])
    expected = 1e-16 / 1e20 * (1 + (1e10 - 1e9) / 1e9)
    check("flat edge noise folds below half the edge rate", np.allclose(density, expected, rtol=0.01, atol=0),
          f"({density[0]:.4g} against {expected:.4g} s^2/Hz)")
    write_table("cmos_noise.txt", ["frequency", "onoise", "inoise"],
                [frequency, np.full(36, 1e-6), np.full(36, 1e-8)])
    density = params.edge_timing("cmos", "cmos_noise.txt", 2.4e10, 1.5e8, [1e4], 1e10, 1.2)
    expected = 1e-16 / 1e20 * (1 + (1e10 - 7.5e7) / 7.5e7)
    check("a CMOS stage is taken at its input up to its edge's bandwidth", abs(density[0] / expected - 1) < 0.01,
          f"({density[0]:.4g} against {expected:.4g} s^2/Hz)")

    # Bias points of a sine cycle start at outp's rising crossing
    time = np.linspace(0, 4e-9, 4001)
    swing = 0.5 * np.sin(2 * math.pi * 1e9 * time)
    write_table("cycle.txt", ["time", "outp", "outn", "basep", "basen", "tail"],
                [time, 2.5 + swing, 2.5 - swing, 1.5 - swing, 1.5 + swing, np.full(len(time), 0.9)])
    points = params.bias_points("cycle.txt", 4)
    check("bias points start at the crossing and reach the peak a quarter later",
          abs(points[0][1] - 2.5) < 1e-3 and abs(points[1][1] - 3.0) < 1e-3 and abs(points[2][4] - 1.5) < 1e-3,
          f"({[round(row[1], 3) for row in points]})")

    # Bands for whole curves: every band nearest an N of the sweep or of the judged runs, and a
    # band within one search count of the nearest
    survey = {band: 4.6e9 - 23e6 * band for band in range(32)}
    grid = params.sweep_grid()
    check("the N sweep steps by hundredths from 27.33 to 28.67 inclusive",
          len(grid) == 135 and grid[0] == 27.33 and grid[-1] == 28.67
          and all(abs(b - a - 0.01) < 1e-9 for a, b in zip(grid, grid[1:])), f"({len(grid)} points)")
    ratios = grid + list(params.JUDGED_N)
    chosen = set()
    for ratio in ratios:
        chosen |= params.landing_bands(survey, ratio)
    nearest = {params.nearest_band(survey, ratio * params.REFERENCE_HZ) for ratio in ratios}
    check("every nearest band of the sweep gets a curve", nearest <= chosen, f"({sorted(nearest)} in {sorted(chosen)})")
    check("bands far from every target get none", len(chosen) < 14, f"({sorted(chosen)})")
    ratio = (survey[10] - 11e6) / params.REFERENCE_HZ
    check("a band one count farther than the nearest is kept, and the next is not",
          params.landing_bands(survey, ratio) == {10, 11}, f"({sorted(params.landing_bands(survey, ratio))})")

    # Temperature residue over the drift runs and the corner's own run
    runs = [(-40.0, 4.18414, 1.1), (125.0, 4.18134, 1.0)]
    residue = params.temperature_residue(runs, 27.0, 4.18784e9)
    check("the residue takes the peak at the corner's temperature", abs(residue - 6.5e6) < 1e3, f"({residue:.0f} Hz)")
    residue = params.temperature_residue(runs, 125.0, 4.18134e9)
    check("the residue at an end of the range is the drift between the ends", abs(residue - 2.8e6) < 1e3,
          f"({residue:.0f} Hz)")
    check("drift runs that miss an end fail", fails(params.temperature_residue, runs[:1], 27.0, 4.18784e9))
    check("a corner outside the drift runs fails", fails(params.temperature_residue, runs, 150.0, 4.18784e9))

    # Far end: the hottest drift run, hotter than the corner, where the band stands above it
    runs = [(27.0, 4.18917, 1.0), (125.0, 4.18842, 1.0)]
    check("a cold corner below both warmer runs takes the hottest", params.far_end(runs, -40.0, 4.18357) == 125.0)
    check("a warmer run under the corner's frequency is left out", params.far_end(runs, -40.0, 4.18900) == 27.0)
    check("a corner above every warmer run has no far end", params.far_end(runs, 27.0, 4.18917) is None)
    check("the hottest corner has no far end", params.far_end([(-40.0, 4.19, 1.0)], 125.0, 4.18) is None)

    # vtmon: a first-order lag of known time constant gives back that constant from every step,
    # and thresholds out of order or a missing measure fail
    with open("vtmon.cir", "w") as deck:
        deck.write("* vtmon bench\n.param threshold_low=0.35 threshold_high=0.85 inset=0.03 step=0.2\n"
                   ".param ramp_span=0.1 ramp_time=40u\n")
    window = {"low_set": 0.3441, "low_clear": 0.3553, "high_set": 0.8549, "high_clear": 0.8449}
    time_constant = 150e-9

    def write_vtmon(levels, skip=""):
        with open("vtmon.log", "w") as log:
            log.write("vdd_level = 1.200000e+00\n")
            for step, (level, direction) in params.VTMON_STEPS.items():
                centre = {"threshold_low": 0.35, "threshold_high": 0.85}[level]
                start, final = centre - direction * 0.1, centre + direction * 0.1
                delay = time_constant * math.log((start - final) / (levels[step] - final))
                if step != skip:
                    log.write(f"{step}_v = {levels[step]:.6e}\n")
                log.write(f"{step}_delay = {delay:.6e} targ= 2.1e-06 trig= 2.0e-06\n")

    write_vtmon(window)
    measured, responses, _ = params.vtmon_window("vtmon.log", "vtmon.cir")
    worst = max(abs(value / time_constant - 1) for value in responses.values())
    check("vtmon's response fits the lag of every step", worst < 1e-5, f"(worst {worst * 100:.4f} %)")
    check("vtmon's thresholds read", all(measured[f"{step}_v"] == window[step] for step in window))
    check("a ramp time with a SPICE suffix reads", math.isclose(params.deck_parameters("vtmon.cir")["ramp_time"], 40e-6))
    write_vtmon(dict(window, low_set=0.3560))
    check("a low set threshold above its clear threshold fails", fails(params.vtmon_window, "vtmon.log", "vtmon.cir"))
    write_vtmon(dict(window, high_set=0.8440))
    check("a high set threshold below its clear threshold fails",
          fails(params.vtmon_window, "vtmon.log", "vtmon.cir"))
    write_vtmon(window, skip="high_clear")
    check("a missing vtmon measure fails", fails(params.vtmon_window, "vtmon.log", "vtmon.cir"))
    write_vtmon(window)
    with open("vtmon.log", "a") as log:
        log.write("low_set_v = 3.5e-01\n")
    check("a vtmon measure given twice fails", fails(params.vtmon_window, "vtmon.log", "vtmon.cir"))
    check("a step that does not pass its threshold fails", params.lag_time_constant(1e-7, 0.45, 0.25, 0.2) is None)

    # Held charges: each offset's last cycle and its change from the cycle before, in the order
    # of the run, with an unequal pair of offsets so that a swapped pick shows
    def write_charges(path, cycles):
        with open(path, "w") as log:
            for number, (offset, charge) in enumerate(cycles, start=1):
                log.write(f"@ charge {number} {offset} {charge:.6e}\n")

    write_charges("held.log", [(0, -2e-16), (0, -1e-16), (0.2, 14.0e-15), (0.2, 14.6e-15), (0.2, 14.65e-15),
                               (1.2, 89.6e-15), (1.2, 90.8e-15), (1.2, 90.9e-15)])
    held = params.held_charges("held.log")
    expected = [(0, -1e-16, 1e-16), (0.2, 14.65e-15, 0.05e-15), (1.2, 90.9e-15, 0.1e-15)]
    check("each held offset gives its last cycle and its last change",
          len(held) == 3 and all(a == c and math.isclose(b, d, rel_tol=1e-6) and math.isclose(e, f, rel_tol=1e-3)
                                 for (a, b, e), (c, d, f) in zip(held, expected)), f"({held})")
    write_charges("once.log", [(0, -2e-16), (0, -1e-16), (0.2, 14.0e-15), (1.2, 90.8e-15), (1.2, 90.9e-15)])
    check("an offset held for one cycle fails", fails(params.held_charges, "once.log"))
    write_charges("nolead.log", [(0.2, 14.0e-15), (0.2, 14.6e-15)])
    check("a run without its lead cycles fails", fails(params.held_charges, "nolead.log"))
    with open("garbled.log", "w") as log:
        log.write("@ charge 1 0 x\n")
    check("a garbled charge line fails", fails(params.held_charges, "garbled.log"))

    # The writer's reader of figures ignores unreadable lines but a missing log fails
    check("a missing log fails", fails(params.at_lines, "missing.log", "trim_up"))

print(f"test_params: {failures} failed")
sys.exit(1 if failures else 0)
