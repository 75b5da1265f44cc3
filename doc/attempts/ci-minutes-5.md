# ci-minutes, attempt 5

Change (commit fa86ada): the model's block runs keep four ngspice processes going instead of
two, with the PFD bench beside the band survey, and the pump bench runs a corner's decks three
at a time and a mismatch sample's four at once. The aim was to end the model bench well inside
its 50-minute time-out. In CI's run of 3fb66f8 the model bench had not finished at any corner
after 50 minutes, and the loop bench of the same corner, which waits for the same block runs,
then made them again, so the sign-off was still running when CI's 120 minutes ran out.

Run: .ci/run on a clean clone of fa86ada on 8 cores, with an empty HOME and nothing else on the
machine.

| stage | minutes | processor-minutes |
|---|---|---|
| installing packages, building and testing | 3.0 | 4.1 |
| signoff run signoff/nahir.toml (spec 52.9 minutes, faults 6.3) | 59.2 | 405.9 |
| total | 62.2 | 409.9 |

The benches' processor-minutes: osc 11.5 to 13.8 a corner, pump 16.1 to 16.9 a corner and 43 for
the 20 samples, model 32.1 (tt), 31.6 (ss) and 39.7 (ff, with its far end), loop 44.7, 41.6 and
52.0, pfd 2.0 to 2.5 and vtmon 2.0 to 2.6. The model bench took 26 to 29 minutes a corner, the
loop bench 28 to 31. Each job's start and end (its command.log.cmd and command.log) show the
order: signoff starts its jobs in the order of the specification's rows, eight at a time, so
the 20 samples and the osc and pump benches go first, and the loop bench started 16, 18.5 and
22 minutes into the sign-off at tt, ss and ff. Its ff run ended the spec check at 52.9 minutes.
The filter fault's rerun of the model bench then ran its three corners two at a time (signoff
gives each of the three [[fault]] entries two of the eight cores), each round about 3 minutes,
set by the pump's two charge decks.

Found along the way: the PFD bench under signoff did not take the run of itself that the model's
block runs had made, as attempt 2 meant it to, because the key of the shared folder read blank
lines and the kit's standard cells, which signoff puts in the model bench's netlist and not in
the PFD bench's. Both runs gave the same figures at every corner.

Why it is not enough: 62.2 minutes, past the 60. The sign-off keeps the eight cores busy (406
processor-minutes in 59 minutes, with a load of 20 to 22 for its first 40 minutes), so the
processor-minutes themselves must fall, and the loop bench, which starts last, must start
sooner.
