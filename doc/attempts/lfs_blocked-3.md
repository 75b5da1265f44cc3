# lfs_blocked, attempt 3

This attempt starts from step D of attempt 2 (about 0.5 kOhm rppd in series with the 6 pF decap
on vhold, which damps the ringing of vhold between the zero rows) and takes back the charge that
step D added at ss and vcp 0.85 V with the loop-filter switch's PMOS, 9.75 um instead of 9.5 um
(junction areas scaled with it). The replica's third of the switch was not changed with it.
Every figure comes from the pump bench's offset deck for one level, cut after the tenth row and
run by hand with ngspice on the schematic, as in attempt 2.

## Figures

The charge of each zero row, first and second, in fC:

| process | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | 0.01, 0.03 | -0.31, -0.33 | -0.06, -0.08 |
| ss | 0.09, 0.12 | 0.02, 0.04 | 0.38, 0.41 |
| ff | 0.32, 0.31 | -0.36, -0.40 | -0.05, -0.09 |

The static phase error of the same rows is 4.1 ps at tt, 6.6 ps at ss and 4.3 ps at ff (worst
level), against 3.3, 6.7 and 5.0 ps for attempt 1's cell.

The cold decks (1.14 V, -40 C) with the same cell, run to check cold_static_phase_error_ps:

| process | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | stopped at its operating point | 0.8 ps (3.8 ps between the lines) | 2.9 ps (5.8 ps) |
| ss | 14.5 ps (2.1 ps) | 6.5 ps (11.3 ps) | 8.0 ps (6.5 ps) |
| ff | 0.8 ps (2.7 ps) | 1.2 ps (2.8 ps) | 2.6 ps (6.6 ps) |

## Result

On the fine rows the row is met at tt (0.33 fC, 0.6 V), ss (0.41 fC, 0.85 V) and ff (0.40 fC,
0.6 V), and the static phase error stays well within 30 ps. The cold deck at tt and vcp 0.35 V
stopped at its operating point ("timestep too small" at an npn13G2 of cpbias), which passed in
the bench's run of attempt 1's cell and by hand with step E of attempt 2. The check therefore
failed, and the cell is left as attempt 1 left it (the note on the cold deck that stopped at its
operating point).

Next: find why the operating point of that deck fails with this cell, then run that deck and the
whole bench with it. The margins are 0.09 fC at ss and 0.10 fC at ff, and the replica's third of
the switch has to follow the PMOS if it is kept.
