# CI's model bench timed out, and the loop bench made its block runs again

In CI's run of 3fb66f8 the model bench had not finished at tt, ss or ff after its 50 minutes.
The model bench and the loop bench share one set of block runs a corner, made by the first to
ask while it holds a lock. When signoff stopped the model bench, the loop bench of the same
corner took the lock and made the block runs again, so the sign-off was still running when
CI's 120 minutes ran out. The block runs kept two ngspice processes going, the amp search and
the drift runs holding one of them, while signoff ran eight benches of two to three processes
each on eight cores, so the runs went at about a third of their speed.

Fix: the block runs keep four processes going, with the PFD bench beside the band survey
(commit fa86ada). In CI's run of that commit the model bench took 26 to 29 minutes a corner.
CI's minutes as a whole are in the ci-minutes attempts.
