# lfs_blocked, attempt 2

The row holds the net charge that passes the loop-filter switch at zero offset, with the PFD's
own reset overlap, to 0.5 fC at the worst vcp level and zero row. Every figure here comes from
the pump bench's offset deck for one level, cut after the tenth row (the fine rows, with both
zero rows) and run by hand with ngspice on the schematic, the cell list carrying the change. The
window is the bench's own. The static phase error is taken from the same rows as the bench takes
it, with Icp and the pump's capacitance at vcp from the bench's static deck of the unchanged
cell, which none of the changes moves.

## Cause

At ff and vcp 0.6 V the first zero row passed -0.34 fC and the second -0.58 fC (the bench had
given -0.61 fC). Between them, vhold rang about vcp after each fine row with a period of about
14 ns. It was 0.9 mV above vcp when the switch closed in the first zero row and 1.8 mV below it
in the second. The pump node comes back from vhold when the switch closes and trades about 0.1
fC per mV with vcp, which accounts for the difference between the rows (the note on the hold
buffer ringing at the next zero row).

## Steps

Steps B, C, D and F start from attempt 1's cell, step E from step D.

| step | change | tt | ss | ff |
|---|---|---|---|---|
| A | none, attempt 1's cell | not run | not run | -0.58 fC (0.6 V) |
| B | a 2, 6 or 12 kOhm rppd in series with the hold buffer's Miller capacitor | not run | not run | -0.56, -0.52, -0.49 fC (0.6 V) |
| C | the Miller capacitor at 0.4 pF | not run | not run | -0.45 fC (0.6 V) |
| D | about 0.5 kOhm rppd in series with the 6 pF decap on vhold | not run | 0.56 fC (0.85 V only) | 0.44 fC (0.35 V) |
| E | D, and the switch control's slow NMOS 2.4 um long instead of 1.6 um | 0.22 fC (0.6 V) | 1.03 fC (0.85 V) | 0.36 fC (0.35 V) |
| F | the slow NMOS of E alone | not run | 1.00 fC (0.85 V only) | -0.63 fC (0.6 V) |

The charge of each zero row with steps D and E, in fC:

| step | process | row | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|---|---|
| D | ss | first, second | not run | not run | 0.52, 0.56 |
| D | ff | first, second | 0.44, 0.43 | -0.21, -0.25 | 0.11, 0.07 |
| E | tt | first, second | -0.01, 0.01 | -0.21, -0.22 | 0.14, 0.13 |
| E | ss | first, second | 0.57, 0.63 | 0.05, 0.08 | 0.96, 1.03 |
| E | ff | first, second | 0.36, 0.35 | -0.29, -0.33 | 0.03, -0.01 |

With step E the static phase error of the same rows is 2.9 ps at tt, 14.2 ps at ss and 5.8 ps at
ff (worst level), against 3.3, 6.7 and 5.0 ps before. Step D alone gives 9.0 ps at ss and 0.85
V.

## Result

No step meets the row at all three corners, so the cell is left as attempt 1 left it. The
resistor on the decap (step D) damps vhold and brings ff within the limit (0.44 fC at 0.35 V),
but it moves ss at 0.85 V from 0.44 fC (attempt 1's bench figure, not rerun here) to 0.56 fC.
With the longer slow NMOS as well (step E) the switch opens 0.96 ns after the later current at
ss and 0.85 V, just as the currents turn off, and ss reads 1.03 fC (1.00 fC with the longer NMOS
alone, step F).

Next: keep the resistor on the decap, or another way to damp vhold that does not put a resistor
in the path of the dumped current, and take the 0.06 fC that ss then needs at 0.85 V from the
halves' balance (attempt 1 found that each um of the switch's PMOS moves the charge by -0.4 to
-0.7 fC). Check ff at 0.35 V with it, which is then 0.44 fC.
