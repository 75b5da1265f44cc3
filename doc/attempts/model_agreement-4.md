# model_agreement, attempt 4

Change: the step's response is the difference of two runs from the same start, one with the
100 ps reference step and one without, on transistors and in the model alike (the design
review's R20). The model runs twice from the stepped run's state at the alignment, with each
transistor run's reference edges, and gets nothing from a separate run (the oscillator's start
run and its drift are gone). vtune is read in all four runs as its mean over the nanosecond
before the earlier edge of each pair. The step moves the reference from its first edge after
the alignment, so the ten cycles after the alignment hold nine after the step.

Run: `LOOP_PARTS=ten CORNER=CORNER LOOP_PARAMS=FILE bash benches/loop/run.sh` on the present
cells, the two transistor runs side by side, with the parameter files of the block runs in CI's
run of 5db0435 (the same cells). Each cell gives the transistors' difference, then the model's.

| corner | proportional step (mV) | integral slope (mV/us) | frequency deviation (MHz) | agreement |
|---|---|---|---|---|
| tt | -0.867 / -0.945 | -146.4 / -146.6 | -0.362 / -0.434 | 19.8 % |
| ss | -0.601 / -0.694 | -121.9 / -123.8 | -0.302 / -0.410 | 35.8 % |
| ff | -1.214 / -1.288 | -172.6 / -172.7 | -0.402 / -0.451 | 12.2 % |

Before the model's vtune was read over the same nanosecond as the transistors', it gave its
value at its own edge, and the stepped model run's edge lies 100 ps after the other's while
the model's vtune moves by up to 0.36 mV/ns after its start. That put 36 uV into the model's
first difference and read the proportional step at tt as -1.031 mV (18.9 %).

The waveforms of both runs at ss show where the rest lies. Cycle by cycle, UP less DN moves by
-90 to -102 ps between the runs, and the charge into the filter, taken from C2, R1 and R3 on the
difference of the nodes, is 1.01 to 1.11 times the difference of the measured Q(dt) at each
cycle's pair of errors. fdiv's error against the reference swings by -445 to +714 ps with the
MASH in both runs and moves by the step. The difference of vcp at the reference edges is 4 to 11 %
larger on transistors than in the model, and C1's agrees within 16 %. vtune's difference on
transistors trails the model's by 0.07 mV over the first cycle after the step and by 0.19 to
0.26 mV from the third on, and its slope agrees within 2 %. The largest gap is the oscillator:
per fdiv cycle the model's frequency difference is 113 MHz/V times its vtune difference (band
8's curve at the lock point, the same slope as the loop bench's own fit at amp code 16), while
on transistors the ratio is 66 to 91 MHz/V in the first three cycles and 84 to 95 MHz/V in the
last six. At tt the ratios are 96 MHz/V in the model and 60 to 69, then 81 to 89 MHz/V on
transistors. A pair of runs of the oscillator side alone at tt (band 15, amp code 11, vtune
0.5788 V, one with vtune raised by 10 mV at 40 ns) gives 78 MHz/V within 2 ns of the change and
89 MHz/V 30 to 40 ns later, so the oscillator's frequency lags vtune in part, which the model's
static curve leaves out, and its settled slope lies under the model's 96 MHz/V. The model's
curves are taken at amp code 16, while the runs use 11 at tt, 16 at ss and 9 at ff. At ff the
model's curve is flatter than the loop bench's own fit at the run's code (84 against 104 MHz/V
over 0.45 to 0.6 V), which offsets the lag there.

The agreement is met at tt (19.8 %) and ff (12.2 %) and missed at ss (35.8 %) by the frequency
deviation. The model was not changed: its oscillator is a static tuning curve at amp code 16,
and a lag in the tuning path, or curves at the calibrated code, would be a change of the
model's equations and of the block runs that measure them.
