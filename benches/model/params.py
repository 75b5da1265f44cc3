#!/usr/bin/env python3
# Loop model parameters from the block runs

import argparse
import glob
import math
import os
import subprocess
import sys

import numpy as np

REFERENCE_HZ = 150e6
SWEEP_HUNDREDTHS = (2733, 2867)
FRACTIONAL_N = 27.9
JUDGED_N = (27.33, 27.9, 27.998, 28.002, 28.67)
AMP_TRIM_CODES = 2  # rtl/amp_cal.sv steps amp by one code after the band search, twice at most
SEARCH_COUNT_HZ = 8 * REFERENCE_HZ / 2 ** 8
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"model: {message}", file=sys.stderr)


def read_table(path, columns):
    """Numbers of a wrdata file with vector names, as an array of rows."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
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
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    found = [line.split()[2:] for line in lines if line.split()[:2] == ["@", key]]
    if not found:
        fail(f"no '@ {key}' line in {path}")
    return found


def figures(path):
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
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


def phase_noise(arguments, tank_density):
    phases, sensitivity, cycle_phase, collector_p, collector_n, period = kick_response(
        "kicks.txt", arguments.frequency, arguments.kicks, arguments.kick_spacing, arguments.kick_settle,
        arguments.kick_charge)

    # sensitivity of outp at each sample of the cycle, and of outn half a cycle on
    def sensitivity_at(x):
        return np.interp(x % (2 * math.pi), phases, sensitivity, period=2 * math.pi)

    h_p = sensitivity_at(cycle_phase)
    h_n = sensitivity_at(cycle_phase + math.pi)
    weight = np.gradient(cycle_phase)
    weight /= weight.sum()
    shot_p = 2 * ELECTRON * np.abs(collector_p)
    shot_n = 2 * ELECTRON * np.abs(collector_n)
    white = np.sum(weight * (h_p ** 2 * (shot_p + tank_density) + h_n ** 2 * (shot_n + tank_density)))
    rows = []
    for offset in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8):
        phase_density = white / (2 * math.pi * offset) ** 2
        rows.append((offset, 10 * math.log10(phase_density / 2)))
    say(f"oscillator: kick sensitivity {sensitivity.min():.3g} to {sensitivity.max():.3g} rad/C, "
        f"rms {math.sqrt(np.mean(sensitivity ** 2)):.3g} rad/C, period {period * 1e12:.2f} ps")
    return rows, sensitivity


def mash_spread(ratio, reference, cycles=4096, skip=64):
    """Mean magnitude of the PFD time error of an undithered MASH 1-1-1 at one N."""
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
    return float(np.mean(np.abs(time_error)))


def reference_noise():
    """The assumed crystal: a 1/f^2 skirt through -130 dBc/Hz at 10 kHz on a -155 dBc/Hz floor."""
    rows = []
    for offset in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8):
        skirt = 10 ** (-13.0) * (1e4 / offset) ** 2
        rows.append((offset, 10 * math.log10(skirt + 10 ** (-15.5))))
    return rows


# Parameter file

def write(arguments):
    lines = []

    def row(key, *values):
        lines.append(" ".join([key] + [f"{value:.6g}" if isinstance(value, float) else str(value)
                                       for value in values]))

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
    lines.append(f"# Oscillator frequency before the /2 at amp code {arguments.osc_amp}: every band at vtune 0.6 V, "
                 f"and whole curves of bands {' '.join(map(str, curve_bands))}.")
    for band in range(32):
        curve = {0.6: frequencies[band]}
        for (code, vtune, amp), values in curve_points.items():
            if code == band:
                curve[vtune] = values["f_ghz"] * 1e9
        if band in curve_bands and (len(curve) < 6 or min(curve) > 0.35 or max(curve) < 0.85):
            fail(f"band {band} lacks its whole curve")
        for vtune in sorted(curve):
            row("osc", band, vtune, curve[vtune])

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

    # drift between the ends of the temperature range
    runs = drift_runs(arguments.osc_bench, arguments.target_band, threshold)
    if len(runs) != 2 or runs[0][0] >= runs[1][0]:
        fail("the drift runs need two temperatures")
    (cold, cold_ghz, _), (hot, hot_ghz, _) = runs
    lines.append(f"# osc_tempco is the frequency of band {arguments.target_band} at vtune 0.6 V and amp code "
                 f"{threshold} at {hot:g} C less that at {cold:g} C ({(hot_ghz - cold_ghz) * 1e3:.2f} MHz), "
                 f"over the {hot - cold:g} K between them. The drift between the ends is not linear.")
    row("osc_tempco", (hot_ghz - cold_ghz) * 1e9 / (hot - cold))

    # move after the band search: the drift at the searched amp code, and the amplitude trim's pull
    at_corner = residue_point(arguments, frequencies, threshold)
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

    # pump currents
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

    # pump charge against the offset, the last lead row taken as the zero
    charges = [(int(words[0]), float(words[1]), float(words[2])) for words in at_lines("pump_charge.log", "charge")]
    leads = [entry for entry in charges if entry[1] == 0]
    if len(leads) < 2:
        fail("pump_charge.log lacks its lead rows")
    kept = [leads[-1]] + [entry for entry in charges if entry[1] != 0]
    lines.append("# Charge into vcp in one reference cycle against dt, PFD, cpbias and cpsw on transistors.")
    for _, offset, charge in sorted(kept, key=lambda entry: entry[1]):
        row("pump_q", offset * 1e-9, charge)

    # pump noise, on only while a current flows into vcp
    pfd = figures("pfd/figures.txt")
    for key in ("pfd_reset_ps", "late_threshold_ns"):
        if key not in pfd:
            fail(f"pfd/figures.txt lacks {key}")
    overlap = pfd["pfd_reset_ps"] * 1e-12
    edges = [float(word) for word in at_lines("pump_charge.log", "lfs")[0]]
    if len(edges) != 6 or min(edges) <= 0:
        fail("pump_charge.log lacks an edge of the delayed drives or the switch")
    up_rise, dn_rise, open_rise, up_fall, dn_fall, open_fall = edges
    both = max(0.0, open_rise - max(up_rise, dn_rise)) + max(0.0, max(up_fall, dn_fall) - open_fall)
    spread = mash_spread(FRACTIONAL_N, REFERENCE_HZ)
    duty = (both + spread / 2) * REFERENCE_HZ
    noise_up = read_table("pump_noise_up.txt", 2)
    noise_dn = read_table("pump_noise_dn.txt", 2)
    if noise_up.shape != noise_dn.shape or np.any(noise_up[:, 0] != noise_dn[:, 0]):
        fail("the two pump noise runs differ in frequency")
    lines.append(f"# Pump noise, an estimate: .noise of cpbias and cpsw with UP, then DN, on into vcp at 0.6 V, "
                 f"each times the share of a cycle in which it reaches vcp ({duty:.4f}). That share is the "
                 f"{both * 1e12:.0f} ps in which both currents flow with the loop-filter switch closed, taken "
                 f"from the charge run's aligned cycle, plus half the mean MASH time error at N = 27.9 "
                 f"({spread * 1e12:.0f} ps), in which the earlier current flows alone.")
    for (frequency, up_density), (_, dn_density) in zip(noise_up, noise_dn):
        row("pump_noise", frequency, (up_density ** 2 + dn_density ** 2) * duty)

    # filter
    parts, rms = fit_filter("filter_ac.txt", 1 / 10e6)
    lines.append(f"# Filter parts fitted to the AC impedance of lf loaded by vco_core's vtune input, "
                 f"10 kHz to 300 MHz, {rms:.2f} % rms error.")
    row("filter", *[float(value) for value in parts])
    say(f"filter: R1 {parts[0]:.4g}, C1 {parts[1]:.4g}, C2 {parts[2]:.4g}, R3 {parts[3]:.4g}, "
        f"C3 {parts[4]:.4g}, {rms:.2f} % rms error")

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
    rows, _ = phase_noise(arguments, tank_density)
    lines.append(f"# Oscillator phase noise, an estimate: the sensitivity of outp's phase to {arguments.kicks} "
                 f"charge kicks of {arguments.kick_charge:.3g} C in one transient at band {arguments.target_band}, "
                 f"applied to the collector shot noise of the pair over the simulated cycle and the coil's "
                 f"thermal noise from .noise. Flicker upconversion and the noise of the base and tail "
                 f"networks are not included.")
    for offset, level in rows:
        row("osc_pn", offset, level)

    # reference
    lines.append("# Reference: an assumed 150 MHz crystal oscillator, -130 dBc/Hz at 10 kHz on a "
                 "-155 dBc/Hz floor, with a 1/f^2 skirt. It is not simulated.")
    for offset, level in reference_noise():
        row("ref_pn", offset, level)

    with open(arguments.output, "w") as output:
        output.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="loop model parameters from the block runs")
    commands = parser.add_subparsers(dest="command", required=True)
    bands = commands.add_parser("bands")
    bands.add_argument("osc_bench")
    bands.add_argument("logs", nargs="+")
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
    arguments = parser.parse_args()
    if arguments.command == "bands":
        choose_bands(arguments)
    else:
        write(arguments)


if __name__ == "__main__":
    main()
