#!/usr/bin/env python3
# Loop model parameters from the block runs

import argparse
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

import step_response

REFERENCE_HZ = 150e6
SWEEP_HUNDREDTHS = (2733, 2867)
FRACTIONAL_N = 27.9
JUDGED_N = (27.33, 27.9, 27.998, 28.002, 28.67)
AMP_TRIM_CODES = 2  # rtl/amp_cal.sv steps amp by one code after the band search, twice at most
SEARCH_COUNT_HZ = 8 * REFERENCE_HZ / 2 ** 8
BOLTZMANN = 1.380649e-23
OFFSETS = [10 ** (3 + k / 5) for k in range(26)]
CHARGE_SETTLED = 0.005  # last two cycles of a held offset, as a share of its charge
CHARGE_RESOLUTION = 0.05e-15  # the charge deck's resolution, which judges the offsets near zero
HOLD_V = 0.6  # the hold level, where the curves keep their read points


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_lines(path):
    """The lines of a text file, failing with its name when it can't be read."""
    try:
        return open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def say(message):
    print(f"model: {message}", file=sys.stderr)


def read_table(path, columns):
    """Numbers of a wrdata file with vector names, as an array of rows."""
    lines = read_lines(path)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(f"{path}, line {number}: not a row of numbers")
        if len(values) < columns:
            fail(f"{path}, line {number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if not rows:
        fail(f"{path} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        fail(f"{path} holds a value that is not finite")
    return table


def at_lines(path, key):
    """Words after '@ key' in a log."""
    lines = read_lines(path)
    found = [line.split()[2:] for line in lines if line.split()[:2] == ["@", key]]
    if not found:
        fail(f"no '@ {key}' line in {path}")
    return found


def figures(path):
    values = {}
    lines = read_lines(path)
    for line in lines:
        words = line.split(" = ")
        if len(words) == 2:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    return values


def survey(osc_bench, logs):
    sys.path.insert(0, osc_bench)
    import tuning
    points = tuning.read_logs(logs)
    return {band: values["f_ghz"] * 1e9 for (band, vtune, amp), values in points.items()}, points


def held_charges(path):
    """Each held offset of a charge run: the offset, its last cycle's charge and the change from the cycle before."""
    try:
        rows = [(int(words[0]), float(words[1]), float(words[2])) for words in at_lines(path, "charge")]
    except (ValueError, IndexError):
        fail(f"{path} holds a charge line that does not read")
    runs = []
    for cycle, offset, charge in rows:
        if runs and runs[-1][0] == offset:
            runs[-1][1].append(charge)
        else:
            runs.append((offset, [charge]))
    if any(len(charges) < 2 for _, charges in runs) or runs[0][0] != 0:
        fail(f"{path} lacks its lead cycles or holds an offset for one cycle only")
    return [(offset, charges[-1], charges[-1] - charges[-2]) for offset, charges in runs]


def drift_runs(osc_bench, band, amp):
    """Frequency of one band, vtune and amp code at each temperature of the drift logs."""
    sys.path.insert(0, osc_bench)
    import tuning
    return tuning.drift(sorted(glob.glob("drift*.log")), band, amp)


def residue_point(arguments, frequencies, code):
    """Frequency of the target band at vtune 0.6 V and one probed amp code, at the corner's temperature."""
    if code == arguments.osc_amp:
        return frequencies[arguments.target_band]
    _, points = survey(arguments.osc_bench, [f"amp{code}.log"])
    values = points.get((arguments.target_band, 0.6, code))
    if values is None:
        fail(f"amp{code}.log has no run of band {arguments.target_band} at amp code {code}")
    return values["f_ghz"] * 1e9


def temperature_residue(runs, temperature, at_corner):
    """Largest less smallest frequency over the drift runs and the corner's own run, in Hz."""
    temperatures = [entry[0] for entry in runs]
    if len(runs) < 2 or min(temperatures) > -40 or max(temperatures) < 125:
        fail(f"the drift runs at {temperatures} C do not reach both ends of -40 to 125 C")
    if not min(temperatures) <= temperature <= max(temperatures):
        fail(f"the corner's temperature {temperature:g} C lies outside the drift runs")
    values = [ghz * 1e9 for _, ghz, _ in runs] + [at_corner]
    return max(values) - min(values)


def nearest_band(frequencies, target):
    return min(frequencies, key=lambda band: abs(frequencies[band] - target))


# Bands

def sweep_grid():
    """The model's N sweep, every hundredth from 27.33 to 28.67."""
    low, high = SWEEP_HUNDREDTHS
    return [hundredths / 100 for hundredths in range(low, high + 1)]


def landing_bands(frequencies, ratio):
    """Bands that the search can end on for one N: the nearest at 0.6 V and any within one count of it."""
    target = ratio * REFERENCE_HZ
    nearest = min(abs(value - target) for value in frequencies.values())
    return {band for band, value in frequencies.items() if abs(value - target) <= nearest + SEARCH_COUNT_HZ}


def choose_bands(arguments):
    frequencies, _ = survey(arguments.osc_bench, arguments.logs)
    if sorted(frequencies) != list(range(32)):
        fail("the survey lacks a band")
    chosen = set()
    for ratio in sweep_grid() + list(JUDGED_N):
        chosen.update(landing_bands(frequencies, ratio))
    target = nearest_band(frequencies, FRACTIONAL_N * REFERENCE_HZ)
    print(target, " ".join(str(band) for band in sorted(chosen)))


# Filter

def filter_model(parameters, s, shunt):
    r1, c1, c2, r3, c3 = np.exp(parameters)
    admittance = shunt + s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance, 1 / (1 + s * r3 * c3)


def fit_filter(path, shunt):
    table = read_table(path, 5)
    keep = (table[:, 0] >= 1e4) & (table[:, 0] <= 3e8)
    frequency = table[keep, 0]
    impedance = table[keep, 1] + 1j * table[keep, 2]
    transfer = table[keep, 3] + 1j * table[keep, 4]
    s = 2j * math.pi * frequency

    def residuals(parameters):
        z, h = filter_model(parameters, s, shunt)
        error_z = (z - impedance) / np.abs(impedance)
        error_h = (h - transfer) / np.abs(transfer)
        return np.concatenate([error_z.real, error_z.imag, error_h.real, error_h.imag])

    # Levenberg-Marquardt on the logarithms of the parts
    parameters = np.log([15e3, 100e-12, 2.5e-12, 15e3, 1.5e-12])
    damping = 1e-3
    error = residuals(parameters)
    for _ in range(200):
        jacobian = np.empty((error.size, parameters.size))
        for k in range(parameters.size):
            moved = parameters.copy()
            moved[k] += 1e-6
            jacobian[:, k] = (residuals(moved) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = residuals(parameters + step)
        if trial @ trial < error @ error:
            parameters, error = parameters + step, trial
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    rms = math.sqrt(error @ error / error.size) * 100
    return np.exp(parameters), rms


# Divider

def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mmd_latency(meas, wave, moduli):
    """The one latency under which every checked fdiv cycle has its modulus's length."""
    clean = []
    for latency in (0, 1, 2, 3):
        result = subprocess.run([meas, "count", "--input", "inp,inn", "--latency", str(latency), "--skip", "2",
                                 "--min-cycles", "3", wave],
                                capture_output=True, text=True)
        values = {}
        for line in result.stdout.splitlines():
            words = line.split(" = ")
            if len(words) == 2:
                values[words[0]] = float(words[1])
        if result.returncode != 0 or "count_errors" not in values:
            fail(f"nahir_meas count failed at latency {latency}: {result.stderr.strip()}")
        say(f"MMD: {int(values['count_errors'])} of {int(values['cycles_checked'])} cycles miscounted "
            f"at latency {latency}")
        if values["count_errors"] == 0:
            clean.append(latency)
    if len(clean) != 1:
        fail(f"the MMD run fits latencies {clean}, not exactly one")
    return clean[0]


def fcnt_ratio(wave, supply):
    table = read_table(wave, 10)
    time = table[:, 0]
    half = supply / 2
    fdiv = crossings(time, table[:, 1], half)
    f8 = crossings(time, table[:, 2], half)
    clock = crossings(time, table[:, 3] - table[:, 4], 0.0)
    if len(fdiv) < 4:
        fail(f"only {len(fdiv)} fdiv edges in {wave}")

    # f8 between the second and third fdiv edges, where the modulus is still 16
    window = f8[(f8 > fdiv[0]) & (f8 < fdiv[2])]
    inputs = clock[(clock > fdiv[0]) & (clock < fdiv[2])]
    if len(window) < 4 or len(inputs) < 8:
        fail(f"too few f8 or input edges at modulus 16 in {wave}")
    input_period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    f8_period = (window[-1] - window[0]) / (len(window) - 1)
    return 2 * f8_period / input_period


# Oscillator phase noise

def kick_response(path, frequency, kicks, spacing, settle, charge):
    """Phase step against the kick's place in the cycle, and the collector currents of one cycle."""
    table = read_table(path, 5)
    time = table[:, 0]
    difference = table[:, 1] - table[:, 2]
    rises = crossings(time, difference, 0.0)
    period = 1 / frequency
    kick_times = np.array([(settle + (k + 1) * spacing + k / (kicks - 2)) * period for k in range(kicks)])
    measured_period = np.median(np.diff(rises[(rises > (settle - 8) * period) & (rises < kick_times[0])]))

    phases = []
    steps = []
    for k, when in enumerate(kick_times):
        before = rises[(rises > when - (spacing - 4.5) * measured_period) & (rises < when)]
        after = rises[(rises > when + 4.5 * measured_period) & (rises < when + (spacing - 0.2) * measured_period)]
        if len(before) < 2 or len(after) < 2:
            fail(f"too few crossings around kick {k} in {path}")
        index_before = np.round((before - before[-1]) / measured_period)
        slope, intercept = np.polyfit(index_before, before, 1)
        index_after = np.round((after - before[-1]) / slope)
        shift = np.mean(after - (intercept + slope * index_after))
        steps.append(-2 * math.pi * shift / slope)
        phases.append(2 * math.pi * ((when - intercept) / slope % 1.0))
    order = np.argsort(phases)
    phases = np.array(phases)[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 2 * math.pi]]))
    if gaps.max() > 3 * 2 * math.pi / kicks:
        fail(f"the kicks leave {gaps.max():.2f} rad of the cycle unsampled in {path}")
    sensitivity = np.array(steps)[order] / charge

    # collector currents over the last whole cycle before the first kick
    start, stop = rises[rises < kick_times[0]][-2:]
    inside = (time >= start) & (time <= stop)
    cycle_phase = 2 * math.pi * (time[inside] - start) / (stop - start)
    return phases, sensitivity, cycle_phase, table[inside, 3], table[inside, 4], measured_period


def noise_table(path):
    """Frequencies and densities of a .noise spectrum (the file holds the root densities)."""
    table = read_table(path, 2)
    return table[:, 0], table[:, 1] ** 2


def split_density(frequency, density, white_hz):
    """The density at white_hz, held flat, and what lies above it at each frequency."""
    white = float(np.exp(np.interp(math.log(white_hz), np.log(frequency), np.log(density))))
    return white, np.maximum(density - white, 0.0)


def phase_noise(arguments, tank_density, offsets):
    phases, sensitivity, cycle_phase, _, _, period = kick_response(
        "kicks.txt", arguments.frequency, arguments.kicks, arguments.kick_spacing, arguments.kick_settle,
        arguments.kick_charge)

    # sensitivity of outp at a phase, and of outn half a cycle on
    def sensitivity_at(x):
        return np.interp(np.asarray(x) % (2 * math.pi), phases, sensitivity, period=2 * math.pi)

    # coil, over the simulated cycle
    weight = np.gradient(cycle_phase)
    weight /= weight.sum()
    tank = np.sum(weight * (sensitivity_at(cycle_phase) ** 2 + sensitivity_at(cycle_phase + math.pi) ** 2))
    tank *= tank_density

    # pair, base and tail at the bias points
    points = {int(words[0]): (float(words[1]), float(words[2]), float(words[3]))
              for words in at_lines("osc_bias_noise.log", "bias")}
    if not points or sorted(points) != list(range(len(points))):
        fail("osc_bias_noise.log lacks a bias point")
    count = len(points)
    theta = np.array([points[k][0] for k in range(count)])
    collector_p = np.array([abs(points[k][1]) for k in range(count)])
    collector_n = np.array([abs(points[k][2]) for k in range(count)])
    h_p = sensitivity_at(theta)
    h_n = sensitivity_at(theta + math.pi)
    share_p = collector_p / np.mean(collector_p + collector_n)
    share_n = collector_n / np.mean(collector_p + collector_n)
    tail_frequency, tail_density = noise_table("osc_tail_noise.txt")
    white_tail, slow_tail = split_density(tail_frequency, tail_density, arguments.frequency)

    white = tank + np.mean((h_p * share_p + h_n * share_n) ** 2) * white_tail
    slow_p = np.zeros((count, len(tail_frequency)))
    slow_n = np.zeros_like(slow_p)
    for k in range(count):
        frequency, density_p = noise_table(f"osc_bias{k}_p.txt")
        _, density_n = noise_table(f"osc_bias{k}_n.txt")
        _, density_d = noise_table(f"osc_bias{k}_d.txt")
        if len(frequency) != len(tail_frequency) or np.any(frequency != tail_frequency):
            fail(f"osc_bias{k}_*.txt and osc_tail_noise.txt differ in frequency")
        cross = (density_p + density_n - density_d) / 2
        white_p, slow_p[k] = split_density(frequency, density_p, arguments.frequency)
        white_n, slow_n[k] = split_density(frequency, density_n, arguments.frequency)
        white_cross = float(np.interp(math.log(arguments.frequency), np.log(frequency), cross))
        white += (h_p[k] ** 2 * white_p + h_n[k] ** 2 * white_n + 2 * h_p[k] * h_n[k] * white_cross) / count

    # Slow noise moves the phase through the cycle's mean of its own weighted sensitivity
    slow = (np.mean(h_p[:, None] * np.sqrt(slow_p), axis=0) ** 2
            + np.mean(h_n[:, None] * np.sqrt(slow_n), axis=0) ** 2
            + np.mean(h_p * share_p + h_n * share_n) ** 2 * slow_tail)

    rows = []
    for offset in offsets:
        rate = white + float(np.exp(np.interp(math.log(offset), np.log(tail_frequency),
                                              np.log(slow + 1e-300))))
        rows.append((offset, 10 * math.log10(rate / (2 * math.pi * offset) ** 2 / 2)))
    parts = {"coil": tank, "pair and base": white - tank - np.mean((h_p * share_p + h_n * share_n) ** 2) * white_tail,
             "tail": np.mean((h_p * share_p + h_n * share_n) ** 2) * white_tail}
    say(f"oscillator: kick sensitivity {sensitivity.min():.3g} to {sensitivity.max():.3g} rad/C, "
        f"rms {math.sqrt(np.mean(sensitivity ** 2)):.3g} rad/C, mean {np.mean(sensitivity):.3g} rad/C, "
        f"period {period * 1e12:.2f} ps")
    say("oscillator: white phase rate " + ", ".join(f"{name} {value:.3g}" for name, value in parts.items())
        + " rad^2/s^2/Hz")
    return rows, sensitivity


def bias_points(path, count):
    """Tank, base and tail voltages at count even phases of the last whole cycle, from outp's
    rising crossing as the kicks take it."""
    table = read_table(path, 6)
    time = table[:, 0]
    rises = crossings(time, table[:, 1] - table[:, 2], 0.0)
    if len(rises) < 2:
        fail(f"no whole cycle in {path}")
    start, stop = rises[-2:]
    rows = []
    for k in range(count):
        phase = 2 * math.pi * k / count
        when = start + (stop - start) * k / count
        rows.append([phase] + [float(np.interp(when, time, table[:, column])) for column in range(1, 6)])
    return rows


def mash_spread(ratio, reference, cycles=4096, skip=64):
    """Mean late and mean early PFD time error of an undithered MASH 1-1-1 at one N, each
    averaged over every cycle."""
    half = ratio / 2
    nint = int(half)
    frac = round((half - nint) * 2 ** 20)
    first = second = third = 0
    carry2_last = carry3_last = carry3_before = 0
    moduli = []
    for _ in range(cycles + skip):
        first += frac
        carry1, first = divmod(first, 2 ** 20)
        second += first
        carry2, second = divmod(second, 2 ** 20)
        third += second
        carry3, third = divmod(third, 2 ** 20)
        moduli.append(nint + carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before)
        carry3_before, carry3_last, carry2_last = carry3_last, carry3, carry2
    error = np.cumsum(np.array(moduli[skip:]) - (nint + frac / 2 ** 20))
    time_error = (error - error.mean()) * 2 / (ratio * reference)
    return float(np.mean(np.maximum(time_error, 0))), float(np.mean(np.maximum(-time_error, 0)))


def harmonic_mean_density(frequency, density, duty, reference):
    """Density at the reference's harmonics, weighted as a pulse of that duty folds them down."""
    total = weight_sum = 0.0
    k = 1
    while k * reference <= frequency[-1]:
        weight = 2 * (duty * np.sinc(k * duty)) ** 2
        total += weight * float(np.exp(np.interp(math.log(k * reference), np.log(frequency), np.log(density))))
        weight_sum += weight
        k += 1
    if weight_sum == 0:
        fail("the pump noise runs stop below the reference frequency")
    return total / weight_sum


def edge_timing(name, path, slope, edge_rate, offsets, input_slope=None, swing=None):
    """Timing density of a block's edges from .noise at its switching point, with the noise above
    half the edge rate folded evenly below it, because each edge samples the node once.

    A CMOS stage's static gain at its threshold far exceeds the gain that it has during a fast
    edge, so its noise is taken at its input over the input's slope, and only up to the edge's
    own bandwidth, 1 / (2 t) with t the time the output takes to cross its swing. A CML stage's
    noise is taken at its output over the output's slope."""
    table = read_table(path, 3 if input_slope else 2)
    frequency = table[:, 0]
    if input_slope:
        timing = table[:, 2] ** 2 / input_slope ** 2
        top = slope / (2 * swing)
    else:
        timing = table[:, 1] ** 2 / slope ** 2
        top = frequency[-1]
    if top <= edge_rate / 2:
        fail(f"{name}'s edge is too slow for its rate")
    grid = np.geomspace(edge_rate / 2, top, 400)
    folded = np.trapezoid(np.exp(np.interp(np.log(grid), np.log(frequency), np.log(timing))), grid) / (edge_rate / 2)
    density = np.array([float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(timing)))) + folded
                        for offset in offsets])
    say(f"{name}: {math.sqrt(folded * edge_rate / 2) * 1e15:.1f} fs rms an edge folded from "
        f"{edge_rate / 2e6:.0f} to {top / 1e6:.0f} MHz, {math.sqrt(timing[0]) * 1e15:.2f} fs/rtHz at "
        f"{frequency[0]:.0f} Hz, output slope {slope / 1e9:.1f} V/ns")
    return density


def reference_noise():
    """The assumed crystal: a 1/f^2 skirt through -130 dBc/Hz at 10 kHz on a -155 dBc/Hz floor."""
    rows = []
    for offset in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8):
        skirt = 10 ** (-13.0) * (1e4 / offset) ** 2
        rows.append((offset, 10 * math.log10(skirt + 10 ** (-15.5))))
    return rows


# Window comparator

# each step of the vtmon bench: the threshold parameter that it is centred on, and its direction
VTMON_STEPS = {
    "low_set": ("threshold_low", -1),
    "low_clear": ("threshold_low", 1),
    "high_set": ("threshold_high", 1),
    "high_clear": ("threshold_high", -1),
}


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix, None when the word is not one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        return None
    return float(match[1]) * SPICE_SCALES.get(match[2], 1.0)


def deck_parameters(path):
    """Values of a deck's .param lines."""
    lines = read_lines(path)
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            number = spice_number(value)
            if number is not None:
                values[name] = number
    return values


def log_values(path):
    """Every value of each 'name = value' line of an ngspice log."""
    lines = read_lines(path)
    values = {}
    for line in lines:
        match = re.match(r"([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            values.setdefault(match[1], []).append(value)
    return values


def lag_time_constant(delay, start, final, threshold):
    """Time constant of a first-order lag that, after a step from start to final, passes
    threshold after delay; None when the step does not cross it."""
    share = (threshold - final) / (start - final)
    if not 0 < share < 1 or delay <= 0:
        return None
    return delay / -math.log(share)


def vtmon_window(log, deck):
    """vtmon's four thresholds, and the time constant that fits each step's delay."""
    stimulus = deck_parameters(deck)
    for name in ("threshold_low", "threshold_high", "step", "ramp_span", "ramp_time"):
        if name not in stimulus:
            fail(f"{deck} has no .param {name}")
    values = log_values(log)
    measured = {}
    for step in VTMON_STEPS:
        for name in (f"{step}_v", f"{step}_delay"):
            found = values.get(name, [])
            if len(found) != 1 or not math.isfinite(found[0]):
                fail(f"{name} found {len(found)} times in {log}, or not as a number")
            measured[name] = found[0]

    # check that each set threshold lies outside its clear threshold, and low below high
    order = [measured[name] for name in ("low_set_v", "low_clear_v", "high_clear_v", "high_set_v")]
    if not all(a < b for a, b in zip(order, order[1:])):
        fail(f"vtmon's thresholds in {log} are out of order (low set, low clear, high clear, high set: "
             f"{', '.join(f'{value:.4f}' for value in order)} V)")

    # Take each step as ideal at the instant the bench's edge crosses the level it is centred on,
    # where the delay starts
    responses = {}
    for step, (level, direction) in VTMON_STEPS.items():
        start = stimulus[level] - direction * stimulus["step"] / 2
        final = stimulus[level] + direction * stimulus["step"] / 2
        threshold = measured[f"{step}_v"]
        time_constant = lag_time_constant(measured[f"{step}_delay"], start, final, threshold)
        if time_constant is None:
            fail(f"the {step} step of {deck} from {start:g} to {final:g} V does not pass the threshold "
                 f"{threshold:.4f} V with a positive delay")
        responses[step] = time_constant
    return measured, responses, stimulus


def step_answer(name, target_curve, arguments, lines):
    """The oscillator's answer to one vtune step run against its reference run: the fit, the
    step's middle and the settled gain over the curve's chord across the step. A comment line
    goes into the parameter file."""
    settings = deck_parameters(f"{name}.cir")
    start, step = settings["vtune_start"], settings["vtune_step"]
    middle = start + step / 2
    around = sorted(target_curve, key=lambda vtune: abs(vtune - middle))[:3]
    if len(around) < 3:
        fail(f"band {arguments.target_band} has no curve around vtune {middle:g} V")
    fit = np.polyfit(around, [target_curve[vtune] for vtune in around], 2)
    chord = (np.polyval(fit, start + step) - np.polyval(fit, start)) / step
    try:
        stepped = step_response.read_run(f"{name}.txt")
        reference = step_response.read_run(f"{name}_reference.txt")
        answer = step_response.analyse(stepped, reference, step, chord, settings["step_time"] + 1e-9, free_level=True)
    except step_response.StepError as error:
        fail(f"the oscillator's step runs {name}: {error}")
    if answer["static_gain_hz_per_v"] <= 0 or chord <= 0:
        fail(f"the oscillator's step runs {name} give a falling gain")
    poles = ", ".join(f"{share * 100:.1f} % through {tau * 1e9:.1f} ns"
                      for tau, share in zip(answer["taus_s"], answer["shares"]))
    lines.append(f"# The oscillator's answer to a {step * 1e3:g} mV vtune step from {start:g} V at band "
                 f"{arguments.target_band} and amp code {arguments.amp_code}, against a run without the step: "
                 f"{answer['immediate_share'] * 100:.1f} % of its settled change at once, {poles}, fitted to the "
                 f"{answer['window_s'] * 1e9:.0f} ns after the step within {answer['rms_hz_per_v'] / 1e6:.2f} MHz/V rms. "
                 f"The run settles at {answer['static_gain_hz_per_v'] / 1e6:.1f} MHz/V, where the curve's chord over "
                 f"the step reads {chord / 1e6:.1f} MHz/V. A part slower than the run is taken as settled.")
    say(f"oscillator: from {start:g} V, {answer['immediate_share'] * 100:.1f} % of a vtune step at once, {poles}; "
        f"settled at {answer['static_gain_hz_per_v'] / 1e6:.1f} MHz/V against the curve's {chord / 1e6:.1f} MHz/V")
    return answer, middle, answer["static_gain_hz_per_v"] / chord


def load_rows(name, row, lines):
    """The oscillating varactors' load on vtune, from the current into vtune in one vtune step
    run against its reference run."""
    settings = deck_parameters(f"{name}.cir")
    start, step, step_time = settings["vtune_start"], settings["vtune_step"], settings["step_time"]
    try:
        stepped = step_response.read_current(f"{name}.txt")
        reference = step_response.read_current(f"{name}_reference.txt")
        load = step_response.load_answer(stepped, reference, step, step_time - 2e-9, step_time + 0.5e-9,
                                         step_time + 2e-9)
    except step_response.StepError as error:
        fail(f"the oscillator's step runs {name}: {error}")
    branches = ", ".join(f"{cap * 1e12:.3f} pF through {tau * 1e9:.1f} ns" for tau, cap in load["branches"])
    lines.append(f"# The oscillating varactors' load on vtune, from the current into vtune in the same pair of runs "
                 f"from {start:g} V: {load['immediate_f'] * 1e12:.3f} pF at once and {branches}, settling at "
                 f"{load['settled_f'] * 1e12:.3f} pF, fitted to the {load['window_s'] * 1e9:.0f} ns after the step "
                 f"within {load['rms_f'] * 1e15:.1f} fF rms. The model's vtune node carries it beside lf's own "
                 f"parts, each branch a resistor and capacitor to ground; a part slower than the run is taken as "
                 f"settled.")
    row("osc_vtune_load", load["immediate_f"])
    for tau, cap in load["branches"]:
        row("osc_vtune_load_branch", tau, cap)
    say(f"oscillator: load on vtune {load['immediate_f'] * 1e12:.3f} pF at once, {branches}")


def pump_rows(row, lines):
    """The pump's currents against vcp and its trim table, from the static run in the folder."""
    up = read_table("pump_up.txt", 2)
    dn = read_table("pump_dn.txt", 2)
    if np.any(up[:, 1] <= 0) or np.any(dn[:, 1] >= 0):
        fail("a pump current has the wrong sign in pump_up.txt or pump_dn.txt")
    lines.append("# Pump currents at the default trim code 4, from cpbias and cpsw.")
    for vcp, current in up:
        row("pump_up", round(vcp, 4), current)
    for vcp, current in dn:
        row("pump_dn", round(vcp, 4), -current)
    trims = {}
    for words in at_lines("pump_static.log", "trim_up"):
        trims[int(words[0])] = float(words[1])
    for words in at_lines("pump_static.log", "trim_dn"):
        trims[int(words[0])] = trims.get(int(words[0]), math.nan) - float(words[1])
    if sorted(trims) != list(range(8)) or not all(value > 0 for value in trims.values()):
        fail("pump_static.log lacks a trim code")
    for code in range(8):
        row("pump_trim", code, trims[code] / trims[4])


def charge_rows(row, lines):
    """The charge into vcp against dt, each held offset's last cycle, from the charge runs in the folder."""
    kept = []
    changes = []
    for side in ("up", "dn"):
        for offset, charge, change in held_charges(f"pump_charge_{side}.log"):
            if offset == 0 and side == "dn":
                continue
            kept.append((offset, charge))
            if abs(change) > max(CHARGE_SETTLED * abs(charge), CHARGE_RESOLUTION):
                fail(f"the charge at {offset:g} ns still moves by {change * 1e15:.3f} fC between its last two cycles")
            if offset != 0:
                changes.append(abs(change) / abs(charge))
    lines.append(f"# Charge into vcp in one reference cycle against dt, PFD, cpbias and cpsw on transistors, each offset "
                 f"held until its charge settles (the last two cycles within {max(changes) * 100:.2f} %, and "
                 f"within {CHARGE_RESOLUTION * 1e15:g} fC at zero).")
    for offset, charge in sorted(kept):
        row("pump_q", offset * 1e-9, charge)


def filter_rows(row, lines):
    """The filter's parts fitted to the AC run in the folder."""
    parts, rms = fit_filter("filter_ac.txt", 1 / 10e6)
    lines.append(f"# Filter parts fitted to the AC impedance of lf alone, 10 kHz to 300 MHz, {rms:.2f} % rms error. "
                 f"The oscillator's load on vtune is given by osc_vtune_load.")
    row("filter", *[float(value) for value in parts])
    say(f"filter: R1 {parts[0]:.4g}, C1 {parts[1]:.4g}, C2 {parts[2]:.4g}, R3 {parts[3]:.4g}, "
        f"C3 {parts[4]:.4g}, {rms:.2f} % rms error")


# Parameter file

def row_writer(lines):
    """A function that appends one parameter row, floats to six digits, to lines."""
    def row(key, *values):
        lines.append(" ".join([key] + [f"{value:.6g}" if isinstance(value, float) else str(value)
                                       for value in values]))
    return row


def write(arguments):
    lines = []
    row = row_writer(lines)

    lines.append(f"# Generated by benches/model/blocks.sh (make model-params CORNER={arguments.corner}) from ngspice "
                 f"runs of the schematics at corner {arguments.corner}; do not edit.")
    row("corner", arguments.corner)
    row("temp_c", arguments.temperature)
    row("vdd", arguments.supply)
    row("ref_hz", REFERENCE_HZ)

    # oscillator tuning
    frequencies, _ = survey(arguments.osc_bench, ["survey_low.log", "survey_high.log"])
    curve_logs = sorted(glob.glob("curve[0-9]*.log"))
    _, curve_points = survey(arguments.osc_bench, curve_logs)
    curve_bands = sorted({band for (band, vtune, amp) in curve_points})
    if {amp for (band, vtune, amp) in curve_points} != {int(arguments.amp_code)}:
        fail(f"a curve was not run at the searched amp code {arguments.amp_code}")
    lines.append(f"# Oscillator frequency before the /2: every band at vtune 0.6 V and amp code {arguments.osc_amp}, "
                 f"and whole curves of bands {' '.join(map(str, curve_bands))} at amp code {arguments.amp_code}, "
                 f"the code that the amp search finds at band {arguments.target_band}.")
    for band in range(32):
        curve = {0.6: frequencies[band]}
        for (code, vtune, amp), values in curve_points.items():
            if code == band:
                curve[vtune] = values["f_ghz"] * 1e9
        if band in curve_bands and (len(curve) < 6 or min(curve) > 0.35 or max(curve) < 0.85):
            fail(f"band {band} lacks its whole curve")
        for vtune in sorted(curve):
            row("osc", band, vtune, curve[vtune])

    # answer to a vtune step at the target band, against the curve's chord over the step, at the
    # deck's own level and at the low end of the landing range
    target_curve = {vtune: values["f_ghz"] * 1e9 for (band, vtune, amp), values in curve_points.items()
                    if band == arguments.target_band}
    answer, middle, ratio = step_answer("osc_step", target_curve, arguments, lines)
    row("osc_vtune_immediate", answer["immediate_share"])
    for tau, share in zip(answer["taus_s"], answer["shares"]):
        row("osc_vtune_lag", tau, share)
    load_rows("osc_step", row, lines)
    _, low_middle, low_ratio = step_answer("osc_step_low", target_curve, arguments, lines)
    lines.append(f"# osc_settled_ratio is the settled gain of each step run over the curve's chord across its step, "
                 f"at the step's middle. The model scales each step of a curve by the ratio at its middle, "
                 f"linear between the two and held past them, from the point at {HOLD_V:g} V.")
    row("osc_settled_ratio", round(low_middle, 4), low_ratio)
    row("osc_settled_ratio", round(middle, 4), ratio)

    # frequency against the amp code at the target band, for the record
    spread = [(arguments.osc_amp, frequencies[arguments.target_band])]
    for path in glob.glob("amp*.log"):
        _, points = survey(arguments.osc_bench, [path])
        spread += [(amp, values["f_ghz"] * 1e9) for (band, vtune, amp), values in points.items()]
    if spread:
        low, high = min(spread, key=lambda entry: entry[1]), max(spread, key=lambda entry: entry[1])
        lines.append(f"# At band {arguments.target_band} and vtune 0.6 V the frequency moves by "
                     f"{(high[1] - low[1]) / 1e6:.2f} MHz over amp codes {min(a for a, _ in spread)} to "
                     f"{max(a for a, _ in spread)}.")

    # start-up and amplitude detector
    lines.append("# osc_start is the lowest code whose differential swing passes 0.3 V within 60 cycles of a "
                 "20 mV kick at vtune 0.6 V.")
    row("osc_start", int(arguments.osc_start))
    threshold = int(arguments.amp_code)
    probes = dict(probe.split(":") for probe in arguments.amp_probes.split())
    if not probes:
        fail("no amp codes from the search")
    for code, level in probes.items():
        if (int(code) >= threshold) != (level == "1"):
            fail(f"amp_hi at code {code} reads {level}, against a threshold at code {threshold}")
    lines.append(f"# amp_hi at band {arguments.target_band}, vtune 0.6 V. The search simulated codes "
                 f"{' '.join(sorted(probes, key=int))}; the detector's margin grows with the code, so the "
                 f"others follow from the threshold at code {threshold}. Each code reads 1 when the "
                 f"comparator's input margin is positive over the counted cycles, because its output is "
                 f"still slewing there.")
    for code in range(32):
        row("amp_hi", code, 1 if code >= threshold else 0)

    # drift between the ends of the temperature range, with the amp search's run of the searched
    # code standing for the corner's own temperature
    at_corner = residue_point(arguments, frequencies, threshold)
    runs = drift_runs(arguments.osc_bench, arguments.target_band, threshold)
    if all(abs(temperature - arguments.temperature) > 1e-9 for temperature, _, _ in runs):
        runs = sorted(runs + [(arguments.temperature, at_corner / 1e9, None)])
    if len(runs) < 2 or runs[0][0] >= runs[-1][0]:
        fail("the drift runs need two temperatures or more")
    (cold, cold_ghz, _), (hot, hot_ghz, _) = runs[0], runs[-1]
    lines.append(f"# osc_tempco is the frequency of band {arguments.target_band} at vtune 0.6 V and amp code "
                 f"{threshold} at {hot:g} C less that at {cold:g} C ({(hot_ghz - cold_ghz) * 1e3:.2f} MHz), "
                 f"over the {hot - cold:g} K between them. The drift between the ends is not linear.")
    row("osc_tempco", (hot_ghz - cold_ghz) * 1e9 / (hot - cold))

    # move after the band search: the drift at the searched amp code, and the amplitude trim's pull
    drift = temperature_residue(runs, arguments.temperature, at_corner)
    if threshold - 1 not in map(int, probes):
        fail(f"the amp search did not run code {threshold - 1}, so the pull of one amp code is unknown")
    pull = abs(at_corner - residue_point(arguments, frequencies, threshold - 1))
    measured = {temperature: ghz for temperature, ghz, _ in runs}
    measured.setdefault(arguments.temperature, at_corner / 1e9)
    listed = ", ".join(f"{measured[temperature]:.6f} GHz at {temperature:g} C" for temperature in sorted(measured))
    lines.append(f"# osc_residue is how far the oscillator moves after the band search: the drift of band "
                 f"{arguments.target_band} at vtune 0.6 V and amp code {threshold}, the code that the amp search "
                 f"finds at {arguments.temperature:g} C, over the temperature range ({listed}; "
                 f"{drift / 1e6:.2f} MHz), plus the pull of the amplitude trim, which moves amp by up to "
                 f"{AMP_TRIM_CODES} codes after the search, at {pull / 1e6:.2f} MHz a code (codes {threshold - 1} "
                 f"and {threshold} at {arguments.temperature:g} C).")
    row("osc_residue", drift + AMP_TRIM_CODES * pull)
    lines.append("# osc_trim_pull is the amplitude trim's part of the residue alone, for the far end's landing.")
    row("osc_trim_pull", AMP_TRIM_CODES * pull)

    pump_rows(row, lines)
    charge_rows(row, lines)

    # pump noise, each source's own .noise with its current on, and the share of a cycle in which
    # it reaches vcp
    pfd = figures("pfd/figures.txt")
    for key in ("pfd_reset_ps", "late_threshold_ns"):
        if key not in pfd:
            fail(f"pfd/figures.txt lacks {key}")
    overlap = pfd["pfd_reset_ps"] * 1e-12
    edges = [float(word) for word in at_lines("pump_charge_up.log", "lfs")[0]]
    if len(edges) != 6 or min(edges) <= 0:
        fail("pump_charge_up.log lacks an edge of the delayed drives or the switch")
    up_rise, dn_rise, open_rise, up_fall, dn_fall, open_fall = edges
    late, early = mash_spread(FRACTIONAL_N, REFERENCE_HZ)
    both_up = max(0.0, open_rise - up_rise) + max(0.0, up_fall - open_fall)
    both_dn = max(0.0, open_rise - dn_rise) + max(0.0, dn_fall - open_fall)
    duty_up = (both_up + late) * REFERENCE_HZ
    duty_dn = (both_dn + early) * REFERENCE_HZ
    noise_up = read_table("pump_noise_up.txt", 2)
    noise_dn = read_table("pump_noise_dn.txt", 2)
    if noise_up.shape != noise_dn.shape or np.any(noise_up[:, 0] != noise_dn[:, 0]):
        fail("the two pump noise runs differ in frequency")
    white_up = harmonic_mean_density(noise_up[:, 0], noise_up[:, 1] ** 2, duty_up, REFERENCE_HZ)
    white_dn = harmonic_mean_density(noise_dn[:, 0], noise_dn[:, 1] ** 2, duty_dn, REFERENCE_HZ)
    lines.append(f"# Pump noise: .noise of cpbias and cpsw with UP, then DN, on into vcp at 0.6 V. Each source "
                 f"reaches vcp for its share D of a cycle, the time in which it flows with the loop-filter switch "
                 f"closed in the charge run's aligned cycle (UP {both_up * 1e12:.0f} ps, DN {both_dn * 1e12:.0f} ps) "
                 f"plus its mean single-sided time under an undithered MASH 1-1-1 at N = 27.9 "
                 f"(UP {late * 1e12:.0f} ps, DN {early * 1e12:.0f} ps).")
    for frequency, density in noise_up:
        row("pump_noise_up", frequency, density ** 2)
    for frequency, density in noise_dn:
        row("pump_noise_dn", frequency, density ** 2)
    row("pump_duty", duty_up, duty_dn)
    lines.append("# pump_white is each source's density at the reference's harmonics, weighted as its pulse "
                 "folds them down.")
    row("pump_white", white_up, white_dn)
    say(f"pump: D {duty_up:.4f} (UP) and {duty_dn:.4f} (DN), harmonic densities {white_up:.3g} and "
        f"{white_dn:.3g} A^2/Hz")

    filter_rows(row, lines)

    # vtmon's window
    window, responses, stimulus = vtmon_window("vtmon.log", "vtmon.cir")
    slowest = max(responses, key=responses.get)
    fits = ", ".join(f"{step.replace('_', ' ')} {window[step + '_delay'] * 1e9:.1f} ns ({responses[step] * 1e9:.1f} ns)"
                     for step in VTMON_STEPS)
    lines.append(f"# vtmon: thresholds from the vtmon bench's ramps at "
                 f"{stimulus['ramp_span'] / stimulus['ramp_time'] * 1e-3:.1f} mV/us. "
                 f"vtmon_response is the time constant of a first-order lag that passes the measured threshold "
                 f"after the measured delay of the bench's {stimulus['step']:g} V step across it, taken from the "
                 f"step's crossing of its centre level, and the slowest of the four: {fits}.")
    row("vtmon_low_set", window["low_set_v"])
    row("vtmon_low_clear", window["low_clear_v"])
    row("vtmon_high_set", window["high_set_v"])
    row("vtmon_high_clear", window["high_clear_v"])
    row("vtmon_response", responses[slowest])
    say(f"vtmon: low sets below {window['low_set_v']:.4f} V and clears above {window['low_clear_v']:.4f} V, "
        f"high sets above {window['high_set_v']:.4f} V and clears below {window['high_clear_v']:.4f} V, "
        f"response {responses[slowest] * 1e9:.1f} ns ({slowest.replace('_', ' ')})")

    # PFD and dividers
    row("pfd_reset", overlap)
    row("pfd_late", pfd["late_threshold_ns"] * 1e-9)
    moduli = open("mmd.moduli").read().split()
    row("mmd_latency", mmd_latency(arguments.meas, "mmd.txt", moduli))
    ratio = fcnt_ratio("mmd.txt", arguments.supply)
    row("fcnt_div", ratio)

    # oscillator phase noise
    tank = read_table("coil_noise.txt", 2)
    tank_density = float(tank[0, 1] ** 2)
    rows, _ = phase_noise(arguments, tank_density, OFFSETS)
    lines.append(f"# Oscillator phase noise, an estimate: the sensitivity of outp's phase to {arguments.kicks} "
                 f"charge kicks of {arguments.kick_charge:.3g} C in one transient at band {arguments.target_band}, "
                 f"applied to the coil's thermal noise and to .noise of the core and tail with the tank, base and "
                 f"tail nodes held at points of the cycle (collector shot, base resistance and flicker noise). "
                 f"Noise that is slow against the cycle moves the phase through the cycle's mean sensitivity.")
    for offset, level in rows:
        row("osc_pn", offset, level)

    # edge timing noise of the PFD, MMD, /2 and output buffer
    output_rate = arguments.frequency / 2
    slopes = {}
    for log, tags in (("pfd_noise.log", ("pfd",)), ("mmd_noise.log", ("mmd_convert", "mmd_latch", "mmd_buffer")),
                      ("div2_noise.log", ("div2", "obuf"))):
        for tag in tags:
            for words in at_lines(log, tag):
                if words[0] in ("slope", "input_slope"):
                    slopes[(tag, words[0])] = abs(float(words[1]))
    needed = [("pfd", "slope"), ("pfd", "input_slope"), ("mmd_convert", "slope"), ("mmd_convert", "input_slope"),
              ("mmd_latch", "slope"), ("mmd_buffer", "slope"), ("div2", "slope"), ("obuf", "slope")]
    for key in needed:
        if slopes.get(key, 1.0) == 1.0:
            fail(f"no {key[1].replace('_', ' ')} for {key[0]} in its noise log")

    # check that each stage sat at its switching point
    for log, tag, key, centre in (("pfd_noise.log", "pfd", "output", arguments.supply / 2),
                                  ("mmd_noise.log", "mmd_convert", "output", arguments.supply / 2),
                                  ("mmd_noise.log", "mmd_latch", "output", arguments.supply / 2),
                                  ("mmd_noise.log", "mmd_buffer", "output", arguments.supply / 2),
                                  ("div2_noise.log", "div2", "offset", 0.0),
                                  ("div2_noise.log", "obuf", "offset", 0.0)):
        values = [float(words[1]) for words in at_lines(log, tag) if words[0] == key]
        if not values or abs(values[-1] - centre) > 0.05 * arguments.supply:
            fail(f"{tag} is not at its switching point in {log} ({key} {values[-1] if values else 'missing'} V)")

    # Each CMOS stage's input is the output of the stage before it. The DN side's input inverter
    # matches the UP side's, so the PFD counts it twice.
    swing = arguments.supply
    pfd_timing = 2 * edge_timing("pfd", "pfd_noise.txt", slopes["pfd", "slope"], REFERENCE_HZ, OFFSETS,
                                 slopes["pfd", "input_slope"], swing)
    mmd_timing = (edge_timing("mmd_convert", "mmd_convert_noise.txt", slopes["mmd_convert", "slope"], REFERENCE_HZ,
                              OFFSETS, slopes["mmd_convert", "input_slope"], swing)
                  + edge_timing("mmd_latch", "mmd_latch_noise.txt", slopes["mmd_latch", "slope"], REFERENCE_HZ,
                                OFFSETS, slopes["mmd_convert", "slope"], swing)
                  + edge_timing("mmd_buffer", "mmd_buffer_noise.txt", slopes["mmd_buffer", "slope"], REFERENCE_HZ,
                                OFFSETS, slopes["mmd_latch", "slope"], swing))
    div2_timing = edge_timing("div2", "div2_noise.txt", slopes["div2", "slope"], output_rate, OFFSETS)
    obuf_timing = edge_timing("obuf", "obuf_noise.txt", slopes["obuf", "slope"], output_rate, OFFSETS)
    lines.append("# Edge timing noise (s^2/Hz) from .noise at each block's switching point: the PFD's two "
                 "reference input inverters, the MMD's converter, retiming latch and fdiv buffer, each referred to "
                 "its input over the input's slope up to its edge's bandwidth, and the /2 and the output buffer at "
                 "their balanced points over their output slopes. Noise above half the edge rate is folded below "
                 "it.")
    for key, values in (("pfd_timing", pfd_timing), ("mmd_timing", mmd_timing), ("div2_timing", div2_timing),
                        ("obuf_timing", obuf_timing)):
        for offset, value in zip(OFFSETS, values):
            row(key, offset, float(value))

    # reference
    lines.append("# Reference: an assumed 150 MHz crystal oscillator, -130 dBc/Hz at 10 kHz on a "
                 "-155 dBc/Hz floor, with a 1/f^2 skirt. It is not simulated.")
    for offset, level in reference_noise():
        row("ref_pn", offset, level)

    with open(arguments.output, "w") as output:
        output.write("\n".join(lines) + "\n")


# Far end of the temperature range

FAR_KEYS = {"temp_c", "osc", "osc_settled_ratio", "pump_up", "pump_dn", "pump_trim", "pump_q", "filter"}
# (pump_q is the corner's, scaled by the currents)


def far_temperature(arguments):
    """The hottest temperature of the drift runs, hotter than the corner, at which the target band
    stands above its frequency at the corner, or nothing. The varactors' curves move up in vtune
    as they warm, so the lower landing end, where the gain falls, is reached there."""
    corner = step_band_and_code(arguments.corner_params)
    band, amp = int(corner["target_band"]), int(corner["amp_code"])
    runs = drift_runs(arguments.osc_bench, band, amp)
    at_corner = [ghz for temperature, ghz, _ in runs if abs(temperature - arguments.temperature) < 1e-9]
    if not at_corner:
        _, points = survey(arguments.osc_bench, [f"amp{amp}.log"] if os.path.exists(f"amp{amp}.log")
                           else ["survey_low.log", "survey_high.log"])
        values = points.get((band, 0.6, amp))
        if values is None:
            fail(f"no run of band {band} at amp code {amp} at the corner's temperature")
        at_corner = [values["f_ghz"]]
    hottest = far_end(runs, arguments.temperature, at_corner[0])
    if hottest is not None:
        print(f"{hottest:g}")


def far_end(runs, temperature, at_corner):
    """The hottest of the drift runs, hotter than the corner, where the band stands above its
    frequency at the corner, or None."""
    above = [run[0] for run in runs if run[0] > temperature and run[1] > at_corner]
    return max(above) if above else None


def step_band_and_code(path):
    """The target band and the searched amp code, from a parameter file's comment on the step run."""
    for line in read_lines(path):
        match = re.match(r"# The oscillator's answer to a .* at band (\d+) and amp code (\d+),", line)
        if match:
            return {"target_band": match[1], "amp_code": match[2]}
    fail(f"{path} names no target band and amp code")


def far_write(arguments):
    """The parameter file at the far end of the temperature range: the corner's file with the
    curves, settled ratio, pump currents and filter of the runs at that temperature in this
    folder, and the corner's charge scaled by the currents."""
    corner = [(line, line.split()) for line in read_lines(arguments.corner_params)
              if line.strip() and not line.startswith("#")]
    kept = [line for line, words in corner if words[0] not in FAR_KEYS]
    middle_ratios = [words for line, words in corner if words[0] == "osc_settled_ratio"]
    if len(middle_ratios) != 2:
        fail(f"{arguments.corner_params} lacks its two settled ratios")
    lines = [f"# Generated by benches/model/far_end.sh from ngspice runs of the schematics at corner "
             f"{arguments.corner} and {arguments.temperature:g} C, with the codes found at the corner; do not edit.",
             f"# The rows of {', '.join(sorted(FAR_KEYS))} are from the runs at {arguments.temperature:g} C, "
             f"pump_q by way of the currents. The others are the corner's, whose comments are in "
             f"{arguments.corner_params}."]
    row = row_writer(lines)

    row("temp_c", arguments.temperature)
    _, points = survey(arguments.osc_bench, sorted(glob.glob("curve[0-9]*.log")))
    if {amp for (band, vtune, amp) in points} != {arguments.amp_code}:
        fail(f"a far end curve was not run at amp code {arguments.amp_code}")
    bands = sorted({band for (band, vtune, amp) in points})
    lines.append(f"# Curves of bands {' '.join(map(str, bands))} from "
                 f"{min(v for _, v, _ in points):g} to {max(v for _, v, _ in points):g} V.")
    for band in bands:
        curve = {vtune: values["f_ghz"] * 1e9 for (code, vtune, amp), values in points.items() if code == band}
        if len(curve) < 6 or HOLD_V not in curve:
            fail(f"band {band}'s far end curve lacks a point")
        for vtune in sorted(curve):
            row("osc", band, vtune, curve[vtune])
    lines.append(f"# The other bands keep the corner's row at {HOLD_V:g} V, which the reader needs of every band; "
                 f"the far end's landing uses the bands above alone.")
    for line, words in corner:
        if words[0] == "osc" and int(words[1]) not in bands and abs(float(words[2]) - HOLD_V) < 1e-9:
            lines.append(line)
    step_curve = {vtune: values["f_ghz"] * 1e9 for (band, vtune, amp), values in points.items()
                  if band == arguments.target_band}
    _, low_middle, low_ratio = step_answer("osc_step_low", step_curve, arguments, lines)
    middle = max(middle_ratios, key=lambda words: float(words[1]))
    lines.append(f"# osc_settled_ratio at {low_middle:g} V is this run's, and at {float(middle[1]):g} V "
                 f"the corner's own, whose step run was not repeated here.")
    row("osc_settled_ratio", round(low_middle, 4), low_ratio)
    lines.append(" ".join(middle))
    pump_rows(row, lines)

    # the corner's charge against dt, each side scaled by its current at the hold level here
    def table(words_of, key):
        rows = sorted((float(words[1]), float(words[2])) for words in words_of if words[0] == key)
        if len(rows) < 2:
            fail(f"{arguments.corner_params} lacks its {key} rows")
        return np.array(rows)

    corner_rows = [words for line, words in corner]
    far_up = read_table("pump_up.txt", 2)
    far_dn = read_table("pump_dn.txt", 2)
    scale_up = (np.interp(HOLD_V, far_up[:, 0], far_up[:, 1])
                / np.interp(HOLD_V, *table(corner_rows, "pump_up").T))
    scale_dn = (np.interp(HOLD_V, far_dn[:, 0], -far_dn[:, 1])
                / np.interp(HOLD_V, *table(corner_rows, "pump_dn").T))
    lines.append(f"# pump_q is the corner's charge against dt, scaled on the UP side by {scale_up:.4f} and on the DN "
                 f"side by {scale_dn:.4f}, the ratios of the currents at {HOLD_V:g} V here and at the corner; the "
                 f"charge runs were not made here.")
    for dt, charge in table(corner_rows, "pump_q"):
        row("pump_q", float(dt), float(charge * (scale_up if dt >= 0 else scale_dn)))
    filter_rows(row, lines)
    lines.append(f"# The corner's own rows:")
    lines += kept
    with open(arguments.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    say(f"wrote {arguments.output} for {arguments.temperature:g} C")


def main():
    parser = argparse.ArgumentParser(description="loop model parameters from the block runs")
    commands = parser.add_subparsers(dest="command", required=True)
    bands = commands.add_parser("bands")
    bands.add_argument("osc_bench")
    bands.add_argument("logs", nargs="+")
    points = commands.add_parser("bias-points")
    points.add_argument("cycle")
    points.add_argument("count", type=int)
    output = commands.add_parser("write")
    output.add_argument("--corner", required=True)
    output.add_argument("--osc-bench", required=True)
    output.add_argument("--meas", required=True)
    output.add_argument("--target-band", type=int, required=True)
    output.add_argument("--temperature", type=float, required=True)
    output.add_argument("--osc-amp", type=int, required=True)
    output.add_argument("--amp-code", type=int, required=True)
    output.add_argument("--amp-probes", default="")
    output.add_argument("--osc-start", type=int, required=True)
    output.add_argument("--kick-charge", type=float, required=True)
    output.add_argument("--kicks", type=int, required=True)
    output.add_argument("--kick-spacing", type=int, required=True)
    output.add_argument("--kick-settle", type=int, required=True)
    output.add_argument("--frequency", type=float, required=True)
    output.add_argument("--supply", type=float, required=True)
    output.add_argument("--output", required=True)
    hot = commands.add_parser("far-temperature")
    hot.add_argument("--corner-params", required=True)
    hot.add_argument("--osc-bench", required=True)
    hot.add_argument("--temperature", type=float, required=True)
    far = commands.add_parser("far-write")
    far.add_argument("--corner", required=True)
    far.add_argument("--corner-params", required=True)
    far.add_argument("--osc-bench", required=True)
    far.add_argument("--temperature", type=float, required=True)
    far.add_argument("--target-band", type=int, required=True)
    far.add_argument("--amp-code", type=int, required=True)
    far.add_argument("--output", required=True)
    arguments = parser.parse_args()
    if arguments.command == "far-temperature":
        far_temperature(arguments)
    elif arguments.command == "far-write":
        far_write(arguments)
    elif arguments.command == "bands":
        choose_bands(arguments)
    elif arguments.command == "bias-points":
        for row in bias_points(arguments.cycle, arguments.count):
            print(" ".join(f"{value:.6g}" for value in row))
    else:
        write(arguments)


if __name__ == "__main__":
    main()
