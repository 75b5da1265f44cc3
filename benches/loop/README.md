# Loop bench

The loop bench judges the closed loop at one corner by the settling run, a pair of ten-cycle runs
on transistors and the model's comparison with that pair. The project's README describes each
run. You run it with `CORNER=tt bash benches/loop/run.sh`, or through signoff with
`signoff sim signoff/nahir.toml loop --corner tt`.

`LOOP_PARTS=ten` runs the ten-cycle pair and its comparison alone, and `LOOP_PARTS=settling` the
settling run alone. Run by hand, the bench makes the model's block runs itself unless
`LOOP_PARAMS` names a parameter file of the same cells and corner, for example the
`nahir.params` of a sign-off run's shared block runs. The bench checks the file's corner and
that it holds a whole curve of the run's band.

## Step response from a pair of runs

The ten-cycle runs are a pair. Both start from the same operating point (the oscillator side
at the fitted vtune, the pump and its bias in lock with vcp held at that vtune), and in both the
reference follows fdiv until fdiv's sixth edge and then runs at its own period. In the stepped
run (ten_step) the reference moves by 100 ps from its first edge after the alignment, the
earliest edge after the MASH's start-up. In the other run (ten_base) the same deck has the step
set to zero, so the two runs are the same up to that edge. The alignment comes 28 to 33 ns into
the run, so the 100 ns runs hold ten reference cycles after it.

A single run cannot show the step's response over ten cycles, because the start moves vtune
more than the step does: vcp relaxes toward C1 after the start, the oscillator's bias networks
settle, and vtmon's start-up charge kicks holdref and vtune. At tt the run without the step
moves vtune by -1.1 to -6.2 mV from its value at the alignment over the ten cycles, in steps of
up to 3 mV a cycle, while the step moves it by -0.5 mV after one cycle and -8.1 mV after nine.
The bench therefore takes every step figure from the stepped run less the other, on transistors
and in the model alike:

| figure | taken from |
|---|---|
| count_errors | the stepped run |
| power_mw, power_logic_mw | the stepped run, from 30 ns on |
| correction_sign | UP's on-time less DN's and vtune's change from the alignment to the end, stepped run less the other (`nahir_meas sign --base`) |
| agreement_pct | the model's pair against the transistors' pair (`nahir_meas agreement`) |

The applied sign comes from the pair as well: the mean phase of fdiv against its nearest
reference edge from the alignment on, stepped run less the other, which the 100 ps delay of the
reference makes negative (about -90 ps, since the loop starts to pull fdiv back). The
correction must then lower vtune and give DN the longer pulses.

The model runs twice from the stepped run's state at the alignment (`nahir_meas align`), once
with the stepped run's reference edges and once with the other run's. Both states are taken
and must agree within 1 ps, 0.1 mV and 100 kHz, which checks that the pair is alike up to the
step. The oscillator's frequency in the state is taken over the fdiv cycle that ends nearest
the stepped edge, which at ff ends after it, and there the two runs gave 4.182847 and
4.182836 GHz (0.02 ps over the cycle). The model's curve is moved to the run's own frequency over the cycle before the step and
nothing else is added to it. The measure reads vtune in all four runs as its mean over the
nanosecond before the earlier edge of each pair, because the transistor runs carry the
oscillator's ripple and because the model's vtune moves by up to 0.36 mV/ns after its start,
which at the stepped run's 100 ps later edge would be 4 % of the proportional step.

Earlier, the bench compared one stepped run with the model, whose oscillator followed the
drift of a separate run of the oscillator alone. The figures then judged the start: integral
slopes of -63, -48 and -40 mV/us at tt, ss and ff against the -11 mV/us that the step's charge
gives over the whole filter, and the sign at ss came out -1 (doc/attempts/lock_sign-1.md).

## Figures of the pair

Run by hand with `LOOP_PARTS=ten CORNER=CORNER LOOP_PARAMS=FILE bash benches/loop/run.sh` on
the present cells, with the parameter files of the block runs in CI's run of 5db0435, whose
cells are the same. Each cell gives the transistors' difference, then the model's.

| figure | tt | ss | ff |
|---|---|---|---|
| proportional step (mV) | -0.867 / -0.945 | -0.601 / -0.694 | -1.214 / -1.288 |
| integral slope (mV/us) | -146.4 / -146.6 | -121.9 / -123.8 | -172.6 / -172.7 |
| frequency deviation (MHz) | -0.362 / -0.434 | -0.302 / -0.410 | -0.402 / -0.451 |
| agreement_pct | 19.76 | 35.77 | 12.23 |
| correction_sign (UP less DN, vtune change) | 1 (-986 ps, -8.89 mV) | 1 (-990 ps, -6.84 mV) | 1 (-984 ps, -9.95 mV) |
| count_errors | 0 | 0 | 0 |

The integral slope of the difference is the slope over edges 3 to 11, while the proportional
part still rises through R1 and C2 (46 ns) and through R3 and C3 (24 ns). It is therefore
steeper than the step's final slope of about -11 mV/us, and the model's and the transistors'
agree within 0.2 % at tt. The frequency deviation is the measure that the model misses by most.
Per fdiv cycle, the model's frequency difference is 95.9 MHz/V times its vtune difference,
the slope of band 15's curve at the lock point. On transistors the same ratio is 60 to 69 MHz/V
in the first three cycles after the step and 81 to 89 MHz/V in the last six. A pair of runs of
the oscillator side alone at tt (band 15, amp code 11, vtune 0.5788 V, one of them with vtune
raised by 10 mV at 40 ns, 1.4 and 1.3 processor-minutes) shows why. The step moves the
frequency by 0.78 MHz within 2 ns and by 0.89 MHz 30 to 40 ns later, so the oscillator follows
a change of vtune by 78 MHz/V at once and by 89 MHz/V when settled. The slow part was not traced
to a node. The varactors' gates, which sit on 31 kOhm to the bias ladder and couple to the tank
through 250 fF (vco_core), are one path with a time constant of that order. The model's curve
is static, and at tt its slope at the lock point is 96 MHz/V, so its frequency deviation reads
high by about 8 % from the slope and by more early in the window from the lag.

The static slope differs as well. The model's curves are measured at amp code 16, while the runs
use the code that the oscillator bench calibrates (11 at tt, 16 at ss, 9 at ff). Over 0.45 to
0.6 V the loop bench's own fit at the run's code rises by 108, 113 and 104 MHz/V at tt, ss and
ff, and the model's curve by 95, 113 and 84 MHz/V. Both are read 5 to 10 ns after the
oscillator's kick, before its bias settles. At ff the lower slope of the model's curve offsets
the lag, and the ratios on transistors (51 to 82 MHz/V) straddle the model's 80 MHz/V. At ss the
codes are the same and so are the two slopes, while the ratios on transistors (66 to 95 MHz/V)
stay under the model's 113 MHz/V, and the frequency deviation misses by 36 %. The oscillator
alone was not run at ss.

## Run time

The bench runs the oscillator fit and the operating points first, then the settling probe and
the two ten-cycle runs side by side, the settling run once the probe is done, and last the
model's comparison. It holds up to three ngspice processes at once, one thread each. Each run's
processor time is kept in RUN.cpu in the run folder, the log lists them at the end, and the
bench prints its total as processor_minutes. The pair replaces the single ten-cycle run and the
oscillator's start run, so the bench costs about 20 processor-minutes more a corner than in CI's
run of 5db0435 (46.7, 42.3 and 49.6 processor-minutes at tt, ss and ff there).

| run | processes | processor-minutes at tt |
|---|---|---|
| oscillator fit, one band (the osc bench with --band) | 2 | 2.1 (CI, 5db0435), 1.7 (by hand) |
| operating points of the oscillator side and the pump side | 1 | 0.1 (CI), under 0.1 (by hand) |
| settling probe, 200 ns with the pump's switches idle | 1 | 1.4 (CI) |
| settling run, 3 us | 1 | 21.1 (CI) |
| ten-cycle run with the step, 100 ns | 1 | 20.4 (by hand) |
| ten-cycle run without the step, 100 ns | 1 | 22.2 (by hand) |

The pair's figures by hand come from runs with the two of them side by side and two to four
other ngspice runs on the machine. At ss the pair took 19.3 and 19.7 processor-minutes and at ff
24.4 and 24.6, and the fit 2.3 and 2.4.

A run's processor time grows with the machine's load, by up to about 1.7 times with every
core busy. The single ten-cycle run at tt took 20.3 processor-minutes in CI's run of 5db0435,
14.8 by hand with a few other runs beside it and 25.6 in CI's earlier run of e78b39b.

The settling probe and the settling run follow each other, so they and the pair set the bench's
wall time. The settling deck keeps the truncation-error control that ngspice sets when XSPICE
devices are present (trtol 1). The same deck at tt with xtrtol = 7 took 16.6 processor-minutes
instead of 30.8 (both under load), with 42,992 time points instead of 89,283, but
settled_error_ps moved from 2.94 to 7.35 ps, so the tolerance stays. Most time points fall in
the 3 ns after each reference edge, where the PFD, pump and filter switch, so a settling deck
whose solver sees events at fdiv's rate only costs the same (the third attempt record for
ci-minutes). Every band that the fit tries costs one fit, so the bench starts tt, ss and ff at
the band that lands there (presets.sh). A band that is wrong for the present cells costs one
more fit, and the search still moves to the right band.

The comparison takes the model's parameter file at the corner from the model bench's block
runs. Under signoff the model bench and the loop bench share one set of block runs a corner in
a sign-off run (benches/lib/share.sh): the model bench, which signoff starts first, makes them,
and the loop bench reads them once its pair is done, so it spends no processor time on them.
Run by hand, the bench makes them itself after the pair (about 12 processor-minutes at tt),
unless LOOP_PARAMS names a parameter file.
