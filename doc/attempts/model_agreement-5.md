# model_agreement, attempt 5

The fault: after vco_core's varactor ladder was lowered by 55 mV, the row went from 13.7 % at
ff (CI's run of a1d54e0) to 23.76 % (CI's run of d77ed41), by the frequency deviation (the
model's 0.450 MHz against the transistors' 0.364 MHz). The same change moved tt from 15.7 to
17.7 % and ss from 22.0 to 23.83 %.

## Trace at ff

Run: `LOOP_PARTS=ten CORNER=ff LOOP_PARAMS=model/params/ff.params bash benches/loop/run.sh`
on the cells of d77ed41, with the parameter file committed at fb02299, made by hand on the
same cells. It gave 23.76 % again. Lock point: band 24, amp code 9, vtune 0.537 V. The rest was
read from the pair's waveforms and from runs of the oscillator alone by hand.

Frequency per volt. Per fdiv cycle after the step, the frequency difference over the mean of
vtune's difference over the cycle is 67 to 99 MHz/V on transistors (cycles 3 to 9; in the
first two the edges move by under 0.1 ps, too little to read) and 88 to 100 MHz/V in the
model. Taken cumulatively, as the fdiv edge's time difference over the integral of vtune's
difference since the alignment, it rises from 45 to 86 MHz/V on transistors and from 83 to
97 MHz/V in the model over the second to the tenth fdiv edge. The /2's output gives the same
as fdiv on transistors.

The model's curve against the settled cell. osc_step.sp at band 24 and amp code 9, vtune
stepped by 20 mV from 0.526 V, and the same run without the step (205 ns each): the cell
settles at 101.1 MHz/V, 72.4 % at once and 27.6 % through 7.2 ns. The model's curve, scaled by
its settled ratios, gives 102.9 MHz/V at its own lock point of 0.530 V (kvco_mhz_per_v), and its
lag is 74.1 % at once and 25.9 % through 7.0 ns. The curve and its lag agree with the settled
cell within 2 %.

The oscillator alone driven by the pair's own vtune (each run's 1 ns means, through the step
deck's 110 Ohm) gains 80 to 92 MHz/V cumulatively over the same edges, 84 to 92 with 1 pF on
vtune as lf gives it, and 95 to 96 without the 2.5 pF on vco_tail's ibias (which the step deck
carries and the IP's top level lacks; those two runs part by 0.06 mcycles before the step, so
they read a few MHz/V loosely). So the oscillator in the loop gains 5 to 8 % less per volt
than alone. That part was not traced to a node.

Vtune. At the reference edges the difference of vcp agrees within 2 % between the model and
the transistors, that of C1 within 3 to 10 %, and that of vtune is 8 to 14 % larger in the
model. The charge through R3 (vcp's difference less vtune's, over the fitted 13.17 kOhm) over
vtune's difference gives 1.70 pF on vtune 13 ns after the alignment, rising to 1.88 pF at
63 ns, against the model's fixed 1.579 pF. The filter had been fitted to the AC impedance of lf
loaded by vco_core at an operating point at 0.6 V, where the core does not oscillate. The step
runs above, with the current into vtune recorded, give the oscillating varactors' load: 0.53 pF
at once and 0.35 pF more through 7.9 ns. lf alone fits to C3 = 0.922 pF and R3 = 13.81 kOhm, so
the idle core's fit had put 0.66 pF of the load on vtune, with no lag.

## Change

The model bench's vtune step decks write the current into vtune beside the tank voltage.
step_response.py fits a capacitance at once and one branch that settles through a pole to the
charge of the stepped run less the other, timed from the middle of the step's edge, and
params.py writes them as osc_vtune_load and osc_vtune_load_branch from the pair at 0.575 V. The
filter is fitted to lf alone. The model puts the load on its vtune node: the capacitance beside
C3, and each branch as a capacitor behind tau / C, a node of the filter's network, in the
transient engine, the linear loop and its step response.

## Runs

The model bench by hand at tt, ss and ff on the changed scripts (the parameter files now in
model/params), then the agreement of each corner's pair (the loop bench by hand, as above, the
pair's waveforms unchanged) against the model's pair on the new file. Each cell gives the
transistors' difference, then the model's before and after.

| corner | proportional step (mV) | integral slope (mV/us) | frequency deviation (MHz) | agreement before | after |
|---|---|---|---|---|---|
| tt | -0.621 / -0.731 / -0.707 | -113.1 / -124.6 / -118.2 | -0.311 / -0.359 / -0.341 | 17.70 % | 13.89 % |
| ss | -0.434 / -0.538 / -0.522 | -93.4 / -104.4 / -99.8 | -0.252 / -0.297 / -0.284 | 23.83 % | 20.28 % |
| ff | -0.875 / -0.989 / -0.949 | -135.8 / -147.5 / -138.7 | -0.364 / -0.450 / -0.424 | 23.76 % | 16.51 % |

The load, fitted from the pair at 0.575 V: 0.511 pF at once and 0.263 pF through 8.1 ns at tt,
0.518 and 0.197 pF through 8.9 ns at ss, 0.507 and 0.329 pF through 7.6 ns at ff. The model
bench's other figures on the new files: bandwidth 0.899 to 1.241 MHz (tt), 0.808 to 1.268 MHz
(ss) and 0.799 to 1.239 MHz (ff, with its far end at 125 C on bands 19, 24 and 22), peaking
0.95, 1.17 and 1.15 dB, jitter 0.896, 0.951 and 0.780 ps (estimates), lock time 33.3, 36.3 and
31.9 us, every one inside its limit.

ff agrees within 20 % again. ss is still 0.28 points over. There vcp's difference agrees within
1 % at the edges, and vtune's is 26 % larger in the model at the first edge after the step and
8 % at the last. The model's pump drives vcp from the PFD's input edges (its current while one
side leads, and the rest of Q(dt) at the reset), while on transistors vcp moves about 1.1 ns
later, after the PFD's delay to its outputs and the pump's delay lines: in the first cycle after
the step, vcp's difference reaches -1.7 mV at 38.9 ns in the model and at 39.9 ns on
transistors. Over the first cycles that keeps the model's vtune about 0.06 mV ahead, most of the
proportional step's 20 % at ss. It is not changed here.

Seen and not changed: the frequency's fit times its pole from the end of the step's edge, not
its middle, so the share at once reads about 2 points high; the 5 to 8 % less gain per volt of
the oscillator in the loop than alone is not traced.

CI's run of 89fe4bc, on a clean clone of the change, gave the same figures at every corner.
