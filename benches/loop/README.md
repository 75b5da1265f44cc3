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

## What the comparison sees

The project's README gives the pair's figures at each corner with the run that made them. The
model's parameter file holds the oscillator's load on vtune as the model bench measures it on
the oscillating core (osc_vtune_load), beside lf's own parts. The filter fitted to lf loaded by
the idle core at 0.6 V carried a load without the lag of the varactors' gates and sized where
the idle core sits on the varactors' curve, and with it the model's vtune moved 8 to 14 % more
than the transistors' at ff (doc/failures/model-filter-idle-varactor-load.md).

Two differences remain, both read by hand at ff and ss (doc/attempts/model_agreement-5.md).
The oscillator in the loop gains 5 to 8 % less per volt of vtune than the same cell alone driven
by the pair's own vtune, which the model's curve and lag follow; that is not traced to a node.
The model's pump drives vcp from the PFD's input edges, while on transistors vcp moves about
1.1 ns later at ss, after the PFD's delay to its outputs and the pump's delay lines, so the
model's vtune runs about 0.06 mV ahead over the first cycles after the step, most of the
proportional step's difference at ss.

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
