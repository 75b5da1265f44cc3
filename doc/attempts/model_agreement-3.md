# model_agreement, attempt 3

Runs: the loop bench at tt with only the transistor run and its comparison
(`LOOP_PARTS=ten signoff sim signoff/nahir.toml loop --corner tt`), on the schematics with the
pump and bias of commit ad7c4e1, and the comparison repeated by hand on the same waveforms as
each fault of the comparison was mended. The model's parameters came from the block runs of
the same bench.

The pump's current into vcp was split from the filter's nodes cycle by cycle (C2, R1 and R3)
and set against Icp times the PFD's net on-time. In attempts 1 and 2 the pump gave every cycle
about -15 fC whatever the pulse, and nothing for an UP-first pulse: its UP side was off for the
whole 100 ns, because the replica amplifier slews the UP gate down from the supply with its
5 uA tail (doc/failures/pump-start-after-enable.md). Three faults of the bench followed, each
seen in the waveforms:

| step | fault | mend |
|---|---|---|
| 1 | the pump's UP side off through the run | the pump, its bias and the filter's hold divider on their own pin vdda, which stands from the start with cp_en and the trim, so they begin at their operating point |
| 2 | a DN pulse of 8.4 ns in the first cycle, dumping 470 fC, because the reference followed a power-up glitch of fdiv and missed fdiv's next edge | the aligner copies fdiv's level until the alignment, so every edge of the start reaches the PFD in a pair |
| 3 | vtune read at single instants carries the oscillator's ripple through the varactors, 14 mV peak to peak | vtune at an edge is its mean over the nanosecond before |
| 4 | the run's oscillator sits 2.75 MHz under the model's curve at the same vtune and keeps falling by about 1 MHz over the run while its bias networks settle | the model takes the run's frequency at its lock point over the fdiv cycles before the step, and follows the drift of a run of the oscillator alone from the same start |

| figure | transistors | model, step 1 and 2 | model, step 3 | model, step 4 |
|---|---|---|---|---|
| proportional step of vtune (mV) | -4.41 (-10.09 before step 3) | -6.26 | -5.13 | -5.13 |
| integral slope of vtune (mV/us) | -61.8 (+60.2 before step 3) | -124.6 | -68.6 | -64.8 |
| frequency deviation (MHz) | -0.99 | -0.82 | -0.61 | -1.17 |
| agreement | | 307 % | 37.8 % | 18.1 % |

After the first two steps the pump gives what the PFD asks within 2 fC for DN-first pulses
and about 14 % less for UP-first ones, as the pump bench's Q(dt) says, and count and sign
hold (0 and 1).

The whole loop bench by hand at each corner, with the pump and bias of the jitter and
linearity work and every step above (the ff run without the pump's own operating point, which
the slow corner needed later):

| corner | proportional step | integral slope | frequency deviation | agreement |
|---|---|---|---|---|
| tt | -4.40 / -5.04 mV | -56.7 / -53.9 mV/us | -0.99 / -1.14 MHz | 15.2 % |
| ss | -3.68 / -4.07 mV | -43.4 / -45.3 mV/us | -0.86 / -0.91 MHz | 10.6 % |
| ff | -4.85 / -5.58 mV | -28.7 / -18.7 mV/us | -0.96 / -1.05 MHz | 34.8 % |

Each cell gives the transistor run's figure, then the model's. The row is met at tt and ss and
missed at ff, where the model's integral slope is a third short. That was not traced further.

Two other starts of the oscillator were tried and dropped: the node voltages at a peak of the
swing, and each node's mean over the last nanosecond, both taken from a 200 ns run of the
oscillator alone. The first left the tail's bipolar devices without a consistent first step,
and the second, with only the pair's bases from the settled run, stopped on a time reversal in
ngspice's Icarus bridge 1.2 to 1.7 ns into the run.
