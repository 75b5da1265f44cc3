# ci-minutes, attempt 2

Change: runs that two benches made at the same corner are made once in a sign-off run
(benches/lib/share.sh). The loop bench's comparison reads the model bench's parameter file
instead of making its own copy of the block runs, and the PFD bench reads the run of itself
that the model's block runs make. The shared runs lie beside the benches' own folders, which
every sign-off run empties, and are keyed by the corner's header and the cells that they
simulate. Each bench still makes them itself when run alone or by hand.

Run: .ci/run on a clean clone of 5556ba6 on 8 cores, with an empty HOME. That commit also adds
the vtmon cell and its bench (about 10 processor-minutes in all) and tuning curves measured at
three more points (about 2 to 3 processor-minutes a corner). During its first 20 minutes one
other ngspice run shared the machine.

| stage | minutes | processor-minutes |
|---|---|---|
| building and testing | 1.8 | 2.9 |
| signoff run signoff/nahir.toml | 63.7 | 415.9 |
| total | 65.5 | 418.8 |

| bench | processor-minutes (tt, ss, ff) | in CI's run of e78b39b |
|---|---|---|
| osc | 15.1, 16.7, 19.0 | 24.0, 20.7, 19.9 |
| pump, 20 samples at tt | 61.9 in all | about 75 |
| pump | 26.2, 26.9, 25.4 | 32.4 to 34.2 |
| model, with the shared block runs | 21.8, 21.8, 28.9 | 25.5, 26.3, 34.2 |
| loop | 47.1, 43.5, 46.6 | 80.2, 77.0, 81.8 |
| pfd | 0.0 at each corner, read from the model's block runs | 4.5 to 4.9 |
| vtmon | 3.2, 3.2, 3.5 | not built |

A second clean-clone run, of 5db0435 (the same benches, with the logic bench's code shared
between cases and the settling run's check of rejected steps mended), took 65.2 minutes and 408
processor-minutes with no other run on the machine, and gave the same figures in every row.

The loop bench at ff started 36.5 minutes into the sign-off of 5556ba6 (34 minutes in the run of
5db0435) (46 minutes before) and its
ten-cycle run ended the sign-off 25 minutes later. The figures of every row equal those of the
run before, apart from the rows that the new curves and vtmon moved (bandwidth, peaking and
the model's agreement at ff, 25.1 %).

Why it is not enough: most benches cost less than before partly because less ran at once.
A deck run by hand with few other runs on the machine takes about 0.6 of its processor time
with every core busy, so the machine does about five processors' worth of work with eight
runs. The sign-off's work by hand is about 300 processor-minutes, of which the pump bench
(samples and corners) is about 100 and the loop's settling and ten-cycle runs about 80, and
signoff starts the loop bench after the osc, pump and model benches, in the order of the
specification's rows. Without a cheaper pump bench or transistor run, the sign-off does not fit
in 60 minutes on this machine, and the second transistor run of the design review's R20 adds
about 20 processor-minutes a corner.
