# ci-minutes, attempt 1

Change: the loop bench's copy of the model's block runs took the amp code that the oscillator
bench calibrated at the run's band and left out the amp search and the drift runs, and the loop
bench started tt, ss and ff at the band that lands there, so that each corner costs one
oscillator fit (commits e6275ce and 62155c3). Every bench printed its processor-minutes, and
CI printed each stage's.

Run: .ci/run on a clean clone of e78b39b on 8 cores, with an empty HOME.

| stage | minutes | processor-minutes |
|---|---|---|
| building and testing | 2.0 | 3.3 |
| signoff run signoff/nahir.toml | 86.2 | 584.5 |
| total | 88.3 | 587.9 |

The run before these cuts (after commit bdd666e) took 98.6 minutes. Measured in the run of
e78b39b, the loop bench cost 77 to 82 processor-minutes a corner (settling run about 28, ten-cycle
run 23 to 27, the model's block runs 19 to 21), the pump bench 32 to 34 a corner and about 4 a
sample, the model bench 25.5 to 34.2 and the osc bench 19.9 to 24.0.

Why it was not enough: signoff starts its jobs in the order of the specification's rows, eight
at a time, so the loop bench, whose ten-cycle run alone takes about 25 minutes on one processor,
starts after the osc, pump and model benches. Its third corner started 46 minutes into the
sign-off and ran almost alone for about 40. With 588 processor-minutes on 8 processors, even a
perfect packing would take 73 minutes.
