#!/usr/bin/env python3
# Oscillator tuning figures

import math
import sys

TARGET_GHZ = 4.2
BANDS = 32
WINDOW = (0.35, 0.85)
FLAT_RANGE = (0.4, 0.8)
RANGE_GHZ = (4.1, 4.3)
MIDDLE = 0.6
LOWEST_GAIN = 0.9


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_logs(paths):
    """Collect '@ tag key value' lines into {(band, vtune, amp): {key: value}}."""
    points = {}
    for path in paths:
        try:
            lines = open(path).read().splitlines()
        except OSError as error:
            fail(f"cannot read {path}: {error}")
        for line in lines:
            words = line.split()
            if len(words) < 3 or words[0] != "@" or words[1] == "done":
                continue
            tag, key = words[1], words[2]
            try:
                band_text, vtune_text, amp_text, *temperature_text = tag.split("_")
                band, vtune, amp = int(band_text[1:]), float(vtune_text[1:]), int(amp_text[1:])
                temperature = float(temperature_text[0][1:]) if temperature_text else None
                if len(temperature_text) > 1 or (temperature_text and temperature_text[0][0] != "t"):
                    raise ValueError
            except (ValueError, IndexError):
                fail(f"unreadable tag '{tag}' in {path}")
            if len(words) < 4:
                fail(f"measure {key} failed at band {band}, vtune {vtune} in {path}")
            try:
                value = float(words[3])
            except ValueError:
                fail(f"measure {key} gave '{words[3]}' at band {band}, vtune {vtune} in {path}")
            values = points.setdefault((band, vtune, amp), {"temperature": temperature})
            if values["temperature"] != temperature:
                fail(f"band {band}, vtune {vtune} was run at two temperatures in {' '.join(paths)}")
            values[key] = value
    if not points:
        fail("no measures in " + " ".join(paths))
    for (band, vtune, amp), values in points.items():
        for key in ("span", "f_ghz", "amp_v", "power_mw", "amp_hi_v", "startup_ns", "margin_v"):
            if key not in values:
                fail(f"measure {key} missing at band {band}, vtune {vtune}")
        if values["span"] < 0.999:
            fail(f"transient stopped early at band {band}, vtune {vtune}")
        if not 1.0 < values["f_ghz"] < 10.0:
            fail(f"frequency {values['f_ghz']} GHz out of range at band {band}, vtune {vtune}")
    return points


def frequency(points, band, vtune, amp):
    try:
        return points[(band, vtune, amp)]["f_ghz"]
    except KeyError:
        fail(f"no run at band {band}, vtune {vtune}, amp code {amp}")


def band_ends(points, amp):
    low = [frequency(points, band, WINDOW[0], amp) for band in range(BANDS)]
    high = [frequency(points, band, WINDOW[1], amp) for band in range(BANDS)]
    return low, high


def calibrate(points, band):
    """Amp code where the detector's margin crosses zero, from two codes by straight line."""
    runs = sorted((amp, values["margin_v"]) for (code, vtune, amp), values in points.items() if code == band)
    if len(runs) != 2 or runs[0][0] == runs[1][0]:
        fail(f"calibration at band {band} needs two runs at two codes")
    (low_code, low_margin), (high_code, high_margin) = runs
    if high_margin <= low_margin:
        fail(f"detector margin does not grow with the amp code at band {band}")
    crossing_code = low_code + (high_code - low_code) * (0 - low_margin) / (high_margin - low_margin)
    code = min(31, max(0, math.ceil(crossing_code - 1e-6)))
    print(f"osc: detector margin {low_margin * 1e3:.1f} mV at code {low_code}, "
          f"{high_margin * 1e3:.1f} mV at code {high_code}", file=sys.stderr)
    return code


def select_band(points, amp):
    """Band whose straight-line vtune for 4.2 GHz lies nearest the middle of the window."""
    low, high = band_ends(points, amp)
    best = None
    for band in range(BANDS):
        if low[band] <= TARGET_GHZ <= high[band] and high[band] > low[band]:
            vtune = WINDOW[0] + (WINDOW[1] - WINDOW[0]) * (TARGET_GHZ - low[band]) / (high[band] - low[band])
            distance = abs(vtune - 0.6)
            if best is None or distance < best[0]:
                best = (distance, band)
    if best is None:
        fail(f"no band reaches {TARGET_GHZ} GHz inside the window")
    return best[1]


def overlaps(points, amp):
    """Overlap of each band with the next one down, as a share of the local step."""
    low, high = band_ends(points, amp)
    shares = []
    for band in range(BANDS - 1):
        step = ((low[band] - low[band + 1]) + (high[band] - high[band + 1])) / 2
        overlap = high[band + 1] - low[band]
        if step <= 0:
            shares.append((float("-inf"), band))
        else:
            shares.append((100 * overlap / step, band))
    return shares


def curve(points, band, amp):
    vtunes = sorted(vtune for (code, vtune, level) in points if code == band and level == amp)
    return [(vtune, frequency(points, band, vtune, amp)) for vtune in vtunes]


def slopes(samples):
    return [((v0 + v1) / 2, v0, v1, 1e3 * (f1 - f0) / (v1 - v0))
            for (v0, f0), (v1, f1) in zip(samples, samples[1:])]


def crossing(samples, target):
    for (v0, f0), (v1, f1) in zip(samples, samples[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    return None


def middle_share(samples):
    """Where 0.6 V falls between the ends of the window, as a share of the band's span."""
    values = dict(samples)
    if any(vtune not in values for vtune in (WINDOW[0], MIDDLE, WINDOW[1])):
        fail("the measured band lacks a point at 0.35, 0.6 or 0.85 V")
    return (values[MIDDLE] - values[WINDOW[0]]) / (values[WINDOW[1]] - values[WINDOW[0]])


def reaches(points, amp, share):
    """Reach above and below each band's frequency at 0.6 V, with the gain 10 % low.

    The sweep runs every band at the ends of the window only. Its frequency at 0.6 V is put at
    the same share of its span as on the band that was measured at seven points."""
    low, high = band_ends(points, amp)
    middle = [low[band] + share * (high[band] - low[band]) for band in range(BANDS)]
    up = [LOWEST_GAIN * 1e3 * (high[band] - middle[band]) for band in range(BANDS)]
    down = [LOWEST_GAIN * 1e3 * (middle[band] - low[band]) for band in range(BANDS)]

    # bands that the search can land on for a target in the range, the nearest one past each end included
    inside = [band for band in range(BANDS) if RANGE_GHZ[0] <= middle[band] <= RANGE_GHZ[1]]
    if not inside:
        fail("no band has its middle frequency inside the range")
    landing = range(max(0, min(inside) - 1), min(BANDS, max(inside) + 2))
    return up, down, landing


def drift(paths, band, amp):
    """Frequency and swing of one band, vtune and amp code, one log a temperature."""
    runs = []
    for path in paths:
        points = read_logs([path])
        values = points.get((band, MIDDLE, amp))
        if values is None or values["temperature"] is None:
            fail(f"no run of band {band} at amp code {amp} with a temperature in {path}")
        used = set()
        for line in open(path):
            if line.startswith("Doing analysis at TEMP"):
                used.add(float(line.split("=")[1].split()[0]))
        if used != {values["temperature"]}:
            fail(f"{path} ran at {sorted(used)} C, not at {values['temperature']:g} C")
        runs.append((values["temperature"], values["f_ghz"], values["amp_v"]))
    return sorted(runs)


def write_table(points, path):
    with open(path, "w") as table:
        table.write("band,vtune_v,amp_code,f_ghz,amp_v\n")
        for (band, vtune, amp) in sorted(points):
            values = points[(band, vtune, amp)]
            table.write(f"{band},{vtune:.3f},{amp},{values['f_ghz']:.6f},{values['amp_v']:.4f}\n")


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def number(text, name):
    try:
        return int(text)
    except ValueError:
        fail(f"{name} '{text}' is not a number")


def main(arguments):
    usage = ("usage: tuning.py calibrate BAND LOGS | select CODE LOGS | band BAND CODE LOGS | "
             "full BAND CODE CODE LOGS | drift BAND CODE LOGS")
    if len(arguments) < 3:
        fail(usage)
    mode = arguments[0]

    # one band over temperature
    if mode == "drift":
        if len(arguments) < 5:
            fail(usage)
        band, amp = number(arguments[1], "band code"), number(arguments[2], "amp code")
        runs = drift(arguments[3:], band, amp)
        for temperature, value, swing in runs:
            name = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
            report(f"drift_f_{name}_ghz", value, 6)
            report(f"drift_amp_{name}_v", swing)
        frequencies = [value for _, value, _ in runs]
        report("drift_band", band)
        report("drift_amp_code", amp)
        report("drift_mhz", 1e3 * (max(frequencies) - min(frequencies)))
        return

    # amp code from the detector, and the band for 4.2 GHz
    if mode == "calibrate":
        print(calibrate(read_logs(arguments[2:]), number(arguments[1], "band code")))
        return
    if mode == "select":
        print(select_band(read_logs(arguments[2:]), number(arguments[1], "amp code")))
        return

    # one band at five points
    band = number(arguments[1], "band code")
    if mode == "band":
        amp = number(arguments[2], "amp code")
        points = read_logs(arguments[3:])
        samples = curve(points, band, amp)
        if [vtune for vtune, _ in samples] != [0.35, 0.45, 0.6, 0.75, 0.85]:
            fail(f"band {band} lacks one of its five points")
        for vtune, value in samples:
            report(f"f_band_v{round(vtune * 100):03d}_ghz", value, 6)
        middle = points[(band, 0.6, amp)]
        report("band_amp_code", amp)
        report("band_amp_diff_v", middle["amp_v"])
        report("vco_power_mw", middle["power_mw"])
        write_table(points, "band.csv")
        return
    if mode != "full" or len(arguments) < 5:
        fail(usage)
    sweep_amp = number(arguments[2], "amp code")
    amp = number(arguments[3], "amp code")
    points = read_logs(arguments[4:])

    # range and overlap over every band
    print("osc: checking the band set", file=sys.stderr)
    low, high = band_ends(points, sweep_amp)
    shares = overlaps(points, sweep_amp)
    worst_share, worst_band = min(shares)
    spans = [1e3 * (high[code] - low[code]) for code in range(BANDS)]
    print(f"osc: least overlap between bands {worst_band} and {worst_band + 1}", file=sys.stderr)

    # gain of the band at 4.2 GHz
    samples = curve(points, band, amp)
    if [vtune for vtune, _ in samples] != [0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85]:
        fail(f"band {band} lacks one of its seven points")
    gains = slopes(samples)
    flat = [gain for middle, v0, v1, gain in gains if FLAT_RANGE[0] - 1e-9 <= v0 and v1 <= FLAT_RANGE[1] + 1e-9]
    mean = sum(flat) / len(flat)
    vtune_target = crossing(samples, TARGET_GHZ)
    if vtune_target is None:
        fail(f"band {band} does not cross {TARGET_GHZ} GHz")
    local = next(gain for middle, v0, v1, gain in gains if v0 <= vtune_target <= v1)
    middle = points[(band, 0.6, amp)]

    report("f_low_ghz", min(low), 6)
    report("f_high_ghz", max(high), 6)
    report("overlap_min_pct", worst_share)
    report("kvco_mhz_per_v", local)
    report("kvco_mean_mhz_per_v", mean)
    report("kvco_flatness_pct", 100 * max(abs(gain - mean) for gain in flat) / mean)
    report("vco_power_mw", middle["power_mw"])
    report("band_42", band)
    report("vtune_42_v", vtune_target, 3)
    report("amp_code_42", amp)
    report("amp_diff_v", middle["amp_v"])
    report("amp_hi", 1 if middle["amp_hi_v"] > 0.6 else 0)
    report("startup_ns", middle["startup_ns"])
    report("band_span_42_mhz", 1e3 * (samples[-1][1] - samples[0][1]))
    report("band_span_min_mhz", min(spans))
    if 0 < band < BANDS - 1:
        report("band_step_42_mhz", 1e3 * ((low[band - 1] - low[band + 1]) + (high[band - 1] - high[band + 1])) / 4)

    # reach of each band at the lowest gain
    share = middle_share(samples)
    up, down, landing = reaches(points, sweep_amp, share)
    report("reach_middle_share", share)
    for code in range(BANDS):
        report(f"reach_up_b{code:02d}_mhz", up[code])
        report(f"reach_down_b{code:02d}_mhz", down[code])
    least = min(landing, key=lambda code: min(up[code], down[code]))
    report("reach_min_mhz", min(up[least], down[least]))
    report("reach_min_band", least)
    report("landing_band_first", landing[0])
    report("landing_band_last", landing[-1])
    write_table(points, "tuning.csv")


if __name__ == "__main__":
    main(sys.argv[1:])
