#!/usr/bin/env python3
# Tests of the step response reader

import contextlib
import io
import math
import os
import sys
import tempfile

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
import step_response  # noqa: E402

failures = 0
frequency = 4.2e9
gain = 100e6
step = 0.05
step_time = 20e-9


def check(name, condition, detail=""):
    global failures
    print(f"test_step_response: {'pass' if condition else 'FAIL'} {name} {detail}".rstrip())
    if not condition:
        failures += 1


def load_current(time, step_size, load):
    """Current into vtune while it ramps by step_size over the nanosecond from step_time, into
    a capacitance at once and branches of (tau, capacitance), with the tank's ripple on top."""
    vtune = step_size * np.clip((time - step_time) / 1e-9, 0, 1)
    immediate, branches = load
    current = immediate * np.gradient(vtune, time)
    for tau, cap in branches:
        node = np.zeros_like(vtune)
        for k in range(1, len(time)):
            node[k] = vtune[k] + (node[k - 1] - vtune[k]) * math.exp(-(time[k] - time[k - 1]) / tau)
        current += cap * np.gradient(node, time)
    return current + 50e-6 * np.sin(4 * math.pi * frequency * time)


def write_run(path, stop_time, poles=(), immediate=1.0, step_size=0.0, rows=None, load=None):
    """A sine at 50 samples a cycle whose frequency steps at step_time by the gain times
    step_size, a share at once and the rest through the given (tau, share) poles, and where a
    load is given, the current into vtune."""
    time = np.arange(0, stop_time + 1e-15, 1 / frequency / 50)
    elapsed = np.maximum(time - step_time, 0)
    settled = elapsed.copy()
    for tau, share in poles:
        settled -= share * tau * (1 - np.exp(-elapsed / tau))
    phase = 2 * math.pi * (frequency * time + gain * step_size * settled)
    columns = [time, np.sin(phase - 0.3)]
    if load is not None:
        columns.append(load_current(time, step_size, load))
    if rows is not None:
        columns = [column[:rows] for column in columns]
    with open(path, "w") as output:
        output.write(f"# stop_time {stop_time:.6e}\n")
        output.write(" time                vd" + ("                  iv" if load is not None else "") + "\n")
        for values in zip(*columns):
            output.write(" " + " ".join(f"{value:.12e}" for value in values) + "\n")


def expected_gain(when, poles):
    return gain * (1 - sum(share * math.exp(-when / tau) for tau, share in poles))


def run_command(arguments):
    """Exit code and printed text of the command line."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
        code = step_response.main(arguments)
    return code, printed.getvalue()


def fails(function, *arguments):
    try:
        function(*arguments)
    except step_response.StepError:
        return True
    return False


with tempfile.TemporaryDirectory() as folder:
    os.chdir(folder)
    options = ["--step", str(step), "--gain", str(gain), "--from", str(step_time)]

    # Fit one pole of known share and time constant
    one = [(15e-9, 0.3)]
    write_run("one_step.txt", 220e-9, one, step_size=step)
    write_run("reference.txt", 220e-9)
    stepped, reference = step_response.read_run("one_step.txt"), step_response.read_run("reference.txt")
    figures = step_response.analyse(stepped, reference, step, gain, step_time)
    check("one pole is chosen", figures["poles"] == 1, f"({figures['poles']})")
    check("immediate share of one pole", abs(figures["immediate_share"] - 0.7) < 0.005,
          f"({figures['immediate_share']:.4f})")
    check("time constant of one pole", abs(figures["taus_s"][0] / 15e-9 - 1) < 0.02,
          f"({figures['taus_s'][0] * 1e9:.2f} ns)")
    worst = max(abs(figures[f"gain_{n}ns_hz_per_v"] - expected_gain(n * 1e-9, one)) for n in (20, 50, 100))
    check("gains at 20, 50 and 100 ns", worst < 0.5e6, f"(worst {worst / 1e6:.3f} MHz/V)")
    check("no slow share", figures["slow_share"] == 0)

    # Fit two poles, the slower beyond 30 ns
    two = [(14e-9, 0.18), (50e-9, 0.12)]
    write_run("two_step.txt", 320e-9, two, step_size=step)
    write_run("long_reference.txt", 320e-9)
    code, printed = run_command(["two_step.txt", "long_reference.txt"] + options)
    values = dict(line.split(" = ") for line in printed.splitlines())
    check("command line exits 0", code == 0, f"({code})")
    check("two poles are chosen", values.get("step_poles") == "2", f"({values.get('step_poles')})")
    if values.get("step_poles") == "2":
        taus = (float(values["step_tau1_ns"]), float(values["step_tau2_ns"]))
        check("time constants of two poles", abs(taus[0] / 14 - 1) < 0.05 and abs(taus[1] / 50 - 1) < 0.05,
              f"({taus[0]:.2f}, {taus[1]:.2f} ns)")
        check("slow share of two poles", abs(float(values["step_slow_share"]) - 0.12) < 0.01,
              f"({values['step_slow_share']})")

    # Fit the settled level too, from a first guess 3 % low
    figures = step_response.analyse(stepped, reference, step, 0.97 * gain, step_time, free_level=True)
    check("a fitted level gives the settled gain", abs(figures["static_gain_hz_per_v"] / gain - 1) < 0.005,
          f"({figures['static_gain_hz_per_v'] / 1e6:.2f} MHz/V)")
    check("a fitted level keeps the immediate share", abs(figures["immediate_share"] - 0.7) < 0.01,
          f"({figures['immediate_share']:.4f})")
    check("a level pinned 3 % low does not fit", fails(step_response.analyse, stepped, reference, step, 0.97 * gain,
                                                       step_time))

    # Swap the runs
    figures = step_response.analyse(reference, stepped, step, gain, step_time)
    check("a swapped pair gives a negative gain",
          all(figures[f"gain_{n}ns_hz_per_v"] < 0 for n in (20, 50, 100)) and figures["static_gain_hz_per_v"] < 0,
          f"({figures['gain_20ns_hz_per_v'] / 1e6:.2f} MHz/V at 20 ns)")

    # Garble a row, drop the stop time, cut a run short
    with open("one_step.txt") as source:
        lines = source.read().splitlines()
    lines[500] = " 2.3e-09 0.1x"
    with open("garbled.txt", "w") as output:
        output.write("\n".join(lines) + "\n")
    with open("no_stop.txt", "w") as output:
        output.write("\n".join(lines[1:400]) + "\n")
    write_run("short.txt", 220e-9, one, step_size=step, rows=30000)
    check("a garbled row fails", fails(step_response.read_run, "garbled.txt"))
    check("a file without its stop time fails", fails(step_response.read_run, "no_stop.txt"))
    check("a run that stops early fails", fails(step_response.read_run, "short.txt"))
    check("a missing file fails", fails(step_response.read_run, "missing.txt"))
    check("command line exits 1 on a garbled file", run_command(["garbled.txt", "reference.txt"] + options)[0] == 1)
    check("command line exits 1 on a missing file", run_command(["missing.txt", "reference.txt"] + options)[0] == 1)

    # Fit the load on vtune from the current: 0.58 pF at once and 0.29 pF through 8 ns
    load = (0.58e-12, [(8e-9, 0.29e-12)])
    write_run("load_step.txt", 220e-9, one, step_size=step, load=load)
    write_run("load_reference.txt", 220e-9, load=load)
    currents = step_response.read_current("load_step.txt"), step_response.read_current("load_reference.txt")
    check("the tank voltage still reads beside the current",
          np.allclose(step_response.read_run("load_step.txt")[1], stepped[1]))
    answer = step_response.load_answer(*currents, step, step_time - 2e-9, step_time + 0.5e-9,
                                         step_time + 2e-9)
    (tau, cap), = answer["branches"]
    check("load at once", abs(answer["immediate_f"] / 0.58e-12 - 1) < 0.02, f"({answer['immediate_f'] * 1e12:.4f} pF)")
    check("load branch", abs(cap / 0.29e-12 - 1) < 0.03 and abs(tau / 8e-9 - 1) < 0.03,
          f"({cap * 1e12:.4f} pF through {tau * 1e9:.2f} ns)")
    check("settled load", abs(answer["settled_f"] / 0.87e-12 - 1) < 0.005, f"({answer['settled_f'] * 1e12:.4f} pF)")
    check("a run without its current fails", fails(step_response.read_current, "one_step.txt"))
    check("currents that never differ give no load", fails(step_response.load_answer, currents[1], currents[1], step,
                                                           step_time - 2e-9, step_time + 0.5e-9, step_time + 2e-9))

    # Runs that never differ give no settled change to fit
    check("a fit without a response fails", fails(step_response.analyse, reference, reference, step, gain, step_time))

print(f"test_step_response: {failures} failures")
sys.exit(1 if failures else 0)
