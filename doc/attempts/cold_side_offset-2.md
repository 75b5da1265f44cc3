# cold_side_offset, attempt 2

The row holds the distance between the UP-first and DN-first lines of Q(dt) at vdd 1.14 V, vcc
2.375 V and -40 C, at the process of each corner. Every figure here comes from the pump bench's
cold deck for one level, run by hand with ngspice on the schematic, the cell list carrying the
change. The lines are fitted as the bench fits them, with Icp and the pump's capacitance at vcp
from the bench's cold static deck of the unchanged cell.

## Cause

Counted from the zero rows, every single-sided pulse at the slow process and vcp 0.6 V lost
charge, the long ones as well as the short: 0.31, 0.19, 0.68 and 0.67 fC with UP first at 50,
100, 400 and 1200 ps, and 0.51, 0.54, 0.57 and 0.53 fC with DN first. The lines were therefore
shifted apart more than bent. The waveforms of the 50 ps rows show the pump node still 4.9 mV
above vcp when the switch opened after the UP-first pulse, against 0.5 mV in a zero row. It
settles with a time constant of about 0.35 ns, and the switch opened 0.55 ns after the later
current had turned on, so the hold switch handed the rest of that charge to vhold (the note on
the pump node unsettled when the switch opens). The ringing of vhold (the note on the hold
buffer ringing at the next zero row) added a smaller part.

## Steps

| step | change | ss, 0.6 V |
|---|---|---|
| A | none, attempt 1's cell | 12.18 ps |
| B | about 0.5 kOhm rppd in series with the 6 pF decap on vhold | 11.54 ps |
| F | the switch control's slow NMOS 2.4 um long instead of 1.6 um | 9.39 ps |
| E | B and F together | 8.81 ps |

Step F alone moved the charge of the second zero row at ff and 0.6 V from -0.58 to -0.63 fC (the
second attempt record for lfs_blocked), so it was tried with B, as step E.

The distance between the lines with step E, in ps:

| process | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | 5.65 | 3.20 | 6.33 |
| ss | 2.47 | 8.81 | 5.09 |
| ff | 3.52 | 4.43 | 4.62 |

The other figures of the same decks with step E:

| figure | tt | ss | ff |
|---|---|---|---|
| cold_static_phase_error_ps, worst level | 8.9 (0.35 V) | 14.9 (0.35 V) | 2.7 (0.35 V) |
| slope of the worse line, worst level | -3.9 % (0.35 V) | -4.7 % (0.35 V) | -4.0 % (0.85 V) |
| cold_lfs_blocked_fc, worst level and row | 0.56 (0.35 V) | 0.93 (0.35 V) | 0.36 (0.35 V) |

Attempt 1's cell, rerun at ss, gave slopes of -5.4 and -6.3 % at 0.35 V and -0.5 and 0.0 % at
0.6 V (step E: -4.7 and -4.5 %, -1.5 and -1.2 %), a static phase error of 14.4 ps at 0.35 V and
0.87 fC through the switch at 0.35 V. The other levels and processes were not rerun on attempt
1's cell.

## Result

With step E the row is met at tt (6.3 ps), ss (8.8 ps) and ff (4.6 ps), and
cold_static_phase_error_ps stays within 30 ps at every process. The charge of a 50 ps pulse at
ss, 1.14 V, -40 C and 0.6 V is then 94 % of Icp times the offset with UP first and 89 % with DN
first, counted from the zero rows' charge. Step E was not kept, because at ss (1.14 V, 125 C)
and vcp 0.85 V it lets 1.03 fC through the switch at zero offset, against 0.44 fC before and the
0.5 fC of lfs_blocked (the second attempt record for lfs_blocked). There the longer slow NMOS
opens the switch 0.96 ns after the later current, as the currents turn off, while at ss and -40
C it opens 0.68 ns after. The cell is left as attempt 1 left it.

Next: shorten the pump node's settling at 1.14 V and -40 C instead of opening later, because the
slow stage is slower at 125 C than at -40 C while the switch is weakest in the cold. Less
junction area on the pump node, or switch halves with more drive at mid-rail, would do it
without moving the opening.
