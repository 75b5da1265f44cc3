# lock_sign, attempt 2

Change: the loop bench runs its transistor deck twice from the same start, once with the
100 ps reference step and once with the step set to zero, and takes the sign from the
difference (`nahir_meas sign --base`). UP's on-time less DN's and vtune's change from the
alignment to the end of the run are both the stepped run's less the other's, with vtune read as
its mean over the nanosecond before each end. The applied sign is the sign of the difference
of fdiv's mean phase against its nearest reference edge. The step now moves the reference from
its first edge after the alignment instead of its second.

Run: `LOOP_PARTS=ten CORNER=CORNER LOOP_PARAMS=FILE bash benches/loop/run.sh` on the present
cells, the two runs side by side.

| corner | fdiv against the reference, difference | UP less DN, difference | vtune change, difference | correction_sign |
|---|---|---|---|---|
| tt | -89.6 ps | -986 ps | -8.89 mV | 1 |
| ss | -89.8 ps | -990 ps | -6.84 mV | 1 |
| ff | -89.3 ps | -984 ps | -9.95 mV | 1 |

In attempt 1 the ss run alone gave -1064 ps and +3.4 mV, because vcp relaxed toward C1 after the
start and lifted vtune. The run without the step carries the start's own movement (at ss its
vtune lies 1.1 to 4.6 mV under its value at the alignment through the ten cycles), so the
difference holds the step's correction alone.
