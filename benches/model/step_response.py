#!/usr/bin/env python3
# Oscillator step response

import argparse
import math
import sys

import numpy as np

# Poles slower than this count as the slow part of the response.
slow_pole = 30e-9

# Two poles are kept only where their curve departs from the one-pole curve by more than this
# share of the settled change.
two_pole_departure = 0.01
report_times = (20e-9, 50e-9, 100e-9)

# Two poles lie at least this ratio apart.
pole_ratio = 1.5


class StepError(Exception):
    pass


def read_columns(path):
    """Time and the named columns of one run of osc_step.sp, checked against the stop time that
    the deck wrote ahead of its data. The deck writes the differential tank voltage vd and the
    current into vtune iv; a file of vd alone reads too."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise StepError(f"cannot read {path}: {error.strerror}") from None

    # read the planned stop and the column names
    stop_time = None
    rows = []
    names = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] == "stop_time":
                try:
                    stop_time = float(fields[2])
                except ValueError:
                    raise StepError(f"{path}:{number}: stop time '{fields[2]}' is not a number") from None
            continue
        if names is None:
            names = fields
            if names not in (["time", "vd"], ["time", "vd", "iv"]):
                raise StepError(f"{path}:{number}: expected the columns time and vd, and iv after them, "
                                f"found {' '.join(names)}")
            continue
        if len(fields) != len(names):
            raise StepError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise StepError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if stop_time is None or not stop_time > 0:
        raise StepError(f"{path}: no stop time ahead of the data")
    if len(rows) < 100:
        raise StepError(f"{path}: only {len(rows)} rows")

    # check the rows
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise StepError(f"{path}: the data hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise StepError(f"{path}: time does not rise on every row")
    if time[-1] < stop_time * (1 - 1e-6):
        raise StepError(f"{path}: the run stops at {time[-1]:.4g} s, short of its stop time {stop_time:.4g} s")
    return time, {name: data[:, k] for k, name in enumerate(names) if k > 0}


def read_run(path):
    """Time and differential tank voltage of one run of osc_step.sp."""
    time, columns = read_columns(path)
    return time, columns["vd"]


def read_current(path):
    """Time and the current into vtune of one run of osc_step.sp."""
    time, columns = read_columns(path)
    if "iv" not in columns:
        raise StepError(f"{path} holds no current into vtune (column iv)")
    return time, columns["iv"]


def rising_crossings(time, voltage):
    """Times of the rising zero crossings, each interpolated linearly between its two samples."""
    index = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    before, after = voltage[index], voltage[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def group_frequency(crossings, start, cycles):
    """Mean frequency over consecutive groups of cycles that begin at or after start, each at the
    middle of its group."""
    crossings = crossings[crossings >= start]
    count = (len(crossings) - 1) // cycles
    if count < 1:
        return np.empty(0), np.empty(0)
    edges = crossings[: count * cycles + 1 : cycles]
    return (edges[:-1] + edges[1:]) / 2, cycles / np.diff(edges)


def gain_difference(stepped, reference, start, step, cycles=4):
    """Frequency of the stepped run less that of the reference run, per volt of step, over
    groups of cycles after start. The reference is interpolated to the stepped run's groups."""
    step_times, step_frequency = group_frequency(rising_crossings(*stepped), start, cycles)
    reference_times, reference_frequency = group_frequency(rising_crossings(*reference), start, cycles)
    if len(step_times) < 20 or len(reference_times) < 20:
        raise StepError(f"too few cycles after {start:.4g} s to fit ({len(step_times)} groups of {cycles})")
    if step_times[-1] > reference_times[-1] + cycles / reference_frequency[-1]:
        raise StepError("the reference run ends before the stepped run")
    keep = step_times <= reference_times[-1]
    difference = step_frequency[keep] - np.interp(step_times[keep], reference_times, reference_frequency)
    return step_times[keep] - start, difference / step


def response(t, taus, shares):
    """Normalized response, 1 - sum b exp(-t / tau), which settles at 1."""
    t = np.asarray(t, dtype=float)
    total = np.ones_like(t)
    for tau, share in zip(taus, shares):
        total -= share * np.exp(-t / tau)
    return total


def solve_shares(t, y, taus, free_level=False):
    """Shares of given poles by least squares, with the residual's sum of squares and the
    settled level, which is 1 unless it is fitted too."""
    basis = np.exp(-np.outer(t, 1 / np.asarray(taus)))
    if not free_level:
        shares, *_ = np.linalg.lstsq(basis, 1 - y, rcond=None)
        residual = 1 - y - basis @ shares
        return shares, float(residual @ residual), 1.0
    columns = np.column_stack([np.ones_like(t), -basis])
    solution, *_ = np.linalg.lstsq(columns, y, rcond=None)
    residual = y - columns @ solution
    level = solution[0]
    return solution[1:] / level, float(residual @ residual), float(level)


def nelder_mead(cost, start, scale, tolerance=1e-7, limit=4000):
    """Minimize cost from start by the downhill simplex. Returns the point and its cost, and
    raises when the simplex has not shrunk within limit evaluations."""
    size = len(start)
    simplex = [np.array(start, dtype=float)]
    for k in range(size):
        point = np.array(start, dtype=float)
        point[k] += scale
        simplex.append(point)
    values = [cost(point) for point in simplex]
    evaluations = size + 1
    while evaluations < limit:
        order = np.argsort(values)
        simplex = [simplex[k] for k in order]
        values = [values[k] for k in order]
        spread = max(np.max(np.abs(point - simplex[0])) for point in simplex[1:])
        if spread < tolerance and values[-1] - values[0] <= 1e-12 * (1 + abs(values[0])):
            return simplex[0], values[0]
        centroid = np.mean(simplex[:-1], axis=0)

        # reflect, expand or contract the worst point
        reflected = centroid + (centroid - simplex[-1])
        reflected_value = cost(reflected)
        evaluations += 1
        if reflected_value < values[0]:
            expanded = centroid + 2 * (centroid - simplex[-1])
            expanded_value = cost(expanded)
            evaluations += 1
            if expanded_value < reflected_value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, reflected_value
            continue
        if reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
            continue
        contracted = centroid + 0.5 * (simplex[-1] - centroid)
        contracted_value = cost(contracted)
        evaluations += 1
        if contracted_value < values[-1]:
            simplex[-1], values[-1] = contracted, contracted_value
            continue

        # shrink toward the best point
        for k in range(1, size + 1):
            simplex[k] = simplex[0] + 0.5 * (simplex[k] - simplex[0])
            values[k] = cost(simplex[k])
        evaluations += size
    raise StepError(f"the fit did not converge within {limit} evaluations")


def fit_poles(t, y, poles, free_level=False):
    """Fit poles to the normalized response y(t), searched in log tau between a tenth of a
    nanosecond and a hundred times the window. Returns the taus, their shares, the rms error,
    whether a tau lies on a bound of the search, and the settled level. Where the level is pinned
    by the static gain, a pole slower than the window still gives its share, though its tau is
    loose. Where it is fitted, the poles must settle inside the window, so they are searched up
    to half of it."""
    lowest, highest = 0.1e-9, (0.5 if free_level else 100) * t[-1]
    grid = np.geomspace(lowest * 3, highest / 3, 40)

    # Two poles closer than the ratio fit a bend with huge shares of opposite sign, so the
    # search keeps them apart and every share within one settled change.
    def cost(logs):
        taus = np.sort(np.exp(logs))
        if np.any(taus < lowest) or np.any(taus > highest) or np.any(taus[1:] < pole_ratio * taus[:-1]):
            return math.inf
        shares, squares, _ = solve_shares(t, y, taus, free_level)
        if np.any(np.abs(shares) > 1):
            return math.inf
        return squares

    # seed from a grid of taus, then refine
    if poles == 1:
        seeds = [(math.log(tau),) for tau in grid]
    else:
        seeds = [(math.log(fast), math.log(slow)) for fast in grid for slow in grid if slow > 1.2 * pole_ratio * fast]
    start = min(seeds, key=cost)
    logs, _ = nelder_mead(cost, start, 0.3)
    taus = np.sort(np.exp(logs))
    bounded = bool(np.any(taus < lowest * 1.01) or np.any(taus > highest / 1.01))
    shares, squares, level = solve_shares(t, y, taus, free_level)
    return taus, shares, math.sqrt(squares / len(t)) / level, bounded, level


def analyse(stepped, reference, step, gain, start, cycles=4, free_level=False):
    """Fit the step response of two runs. gain is the static gain in Hz/V, signed as the
    tuning curve gives it, or only a first guess of it where free_level fits the settled level
    too. The fit's settled level takes the sign of the measured change, so a swapped pair gives
    a negative gain."""
    if step == 0 or gain == 0:
        raise StepError("the step and the static gain must not be zero")
    t, measured = gain_difference(stepped, reference, start, step, cycles)

    # sign of the settled change from the last tenth of the window
    late = measured[t >= 0.9 * t[-1]]
    sign = 1.0 if np.mean(late) * gain > 0 else -1.0
    y = measured / (sign * gain)

    # One pole, and two where they fit clearly better. The simulator's own noise sets the rms
    # of either fit, so two poles must also move the curve by more than the accuracy sought.
    one = fit_poles(t, y, 1, free_level)
    two = fit_poles(t, y, 2, free_level)
    departure = np.max(np.abs(response(t, *two[:2]) - response(t, *one[:2])))
    better = two[2] < 0.95 * one[2] and departure > two_pole_departure
    taus, shares, rms, bounded, level = two if better else one
    gain = gain * level
    print(f"step_response: {len(t)} groups of {cycles} cycles over {t[-1] * 1e9:.0f} ns, rms of one pole "
          f"{one[2] * abs(gain) / 1e6:.2f} and of two {two[2] * abs(gain) / 1e6:.2f} MHz/V, "
          f"{len(taus)} kept", file=sys.stderr)
    if bounded:
        raise StepError(f"the fit runs to the bound of its search (taus {np.round(taus * 1e9, 2)} ns), "
                        f"so the {t[-1] * 1e9:.0f} ns after the step are too short or the static gain is off")

    figures = {
        "poles": len(taus),
        "immediate_share": 1 - float(np.sum(shares)),
        "taus_s": [float(tau) for tau in taus],
        "shares": [float(share) for share in shares],
        "slow_share": float(np.sum(shares[taus > slow_pole])),
        "rms_hz_per_v": rms * abs(gain),
        "static_gain_hz_per_v": sign * gain,
        "last_gain_hz_per_v": float(np.mean(measured[t >= t[-1] - 10e-9])),
        "window_s": float(t[-1]),
        "groups": len(t),
    }
    for when in report_times:
        figures[f"gain_{when * 1e9:.0f}ns_hz_per_v"] = float(sign * gain * response(when, taus, shares))
    return figures


def charge_difference(stepped, reference, begin, start, step, spacing=0.25e-9, window=1e-9, grid=1e-12):
    """Charge into vtune of the stepped run less that of the reference run, per volt of step,
    from begin, while both runs are alike, every spacing from start on, with the times taken
    from begin. Each point is the mean over the window about it, which takes out the ripple that
    the tank puts on vtune."""
    end = min(stepped[0][-1], reference[0][-1])
    time = np.arange(begin, end, grid)
    difference = np.interp(time, *stepped) - np.interp(time, *reference)
    charge = np.concatenate(([0.0], np.cumsum((difference[1:] + difference[:-1]) / 2 * grid)))
    width = int(round(window / grid))
    mean = np.convolve(charge, np.ones(width) / width, mode="valid")
    samples = np.arange(start, end, spacing)
    if len(samples) < 40 or start - window < begin:
        raise StepError(f"too little of the runs after {start:.4g} s to fit the load")
    return samples - begin, np.interp(samples, time[width - 1:] - window / 2, mean) / step


def load_answer(stepped, reference, step, begin, middle, start):
    """Fit the load on vtune from the currents of two runs: a capacitance at once and the rest
    through one pole to its settled value, as the varactors' gates return to their bias through
    their resistors. The charge is taken from begin, before the step, and fitted from start on,
    after its edge, with the pole's time counted from the edge's middle. A part slower than the
    run is taken as settled."""
    if step == 0:
        raise StepError("the step must not be zero")
    if not begin < middle < start:
        raise StepError("the charge must be taken before the step's middle and fitted after it")
    t, capacitance = charge_difference(stepped, reference, begin, start, step)
    t = t - (middle - begin)
    late = float(np.mean(capacitance[t >= t[-1] - 10e-9]))
    if not late > 0:
        raise StepError("the runs' charge into vtune does not follow the step")
    taus, shares, rms, bounded, level = fit_poles(t, capacitance / late, 1, free_level=True)
    if bounded:
        raise StepError(f"the load's fit runs to the bound of its search (tau {taus[0] * 1e9:.2f} ns)")
    settled = late * level
    branches = [(float(tau), float(share * settled)) for tau, share in zip(taus, shares)]
    immediate = settled - sum(cap for _, cap in branches)
    if immediate <= 0 or any(cap <= 0 for _, cap in branches):
        raise StepError(f"the load's fit gives a capacitance that is not positive ({immediate:.4g} F at once, "
                        f"branches {branches})")
    return {"immediate_f": immediate, "branches": branches, "settled_f": settled, "rms_f": rms * late,
            "window_s": float(t[-1])}


def print_figures(figures):
    print(f"step_poles = {figures['poles']}")
    print(f"step_immediate_share = {figures['immediate_share']:.4f}")
    for k, (tau, share) in enumerate(zip(figures["taus_s"], figures["shares"]), 1):
        print(f"step_tau{k}_ns = {tau * 1e9:.2f}")
        print(f"step_share{k} = {share:.4f}")
    print(f"step_slow_share = {figures['slow_share']:.4f}")
    print(f"step_fit_rms_mhz_per_v = {figures['rms_hz_per_v'] / 1e6:.3f}")
    for when in report_times:
        name = f"gain_{when * 1e9:.0f}ns"
        print(f"step_{name}_mhz_per_v = {figures[name + '_hz_per_v'] / 1e6:.2f}")
    print(f"step_static_gain_mhz_per_v = {figures['static_gain_hz_per_v'] / 1e6:.2f}")
    print(f"step_last_gain_mhz_per_v = {figures['last_gain_hz_per_v'] / 1e6:.2f}")
    print(f"step_window_ns = {figures['window_s'] * 1e9:.1f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the oscillator's answer to a vtune step.")
    parser.add_argument("stepped", help="tank voltage of the stepped run")
    parser.add_argument("reference", help="tank voltage of the reference run")
    parser.add_argument("--step", type=float, required=True, help="vtune step in volts")
    parser.add_argument("--gain", type=float, required=True, help="static gain in Hz/V")
    parser.add_argument("--from", dest="start", type=float, required=True,
                        help="time in seconds from which the response is taken, the end of the step's edge")
    parser.add_argument("--cycles", type=int, default=4, help="cycles in each frequency group")
    parser.add_argument("--free-level", action="store_true",
                        help="fit the settled gain too, taking --gain as a first guess")
    options = parser.parse_args(arguments)
    try:
        if options.cycles < 1:
            raise StepError("--cycles must be at least 1")
        stepped = read_run(options.stepped)
        reference = read_run(options.reference)
        print(f"step_response: read {len(stepped[0])} and {len(reference[0])} rows", file=sys.stderr)
        figures = analyse(stepped, reference, options.step, options.gain, options.start, options.cycles,
                          options.free_level)
    except StepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
