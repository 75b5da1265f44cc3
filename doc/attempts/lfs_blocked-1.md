# lfs_blocked, attempt 1

The row holds the net charge that passes the loop-filter switch at zero offset, with the PFD's
own reset overlap, to 0.5 fC at the worst vcp level and zero row. Every figure comes from the
pump bench run by hand on the schematic, or from a deck of its first zero row alone (marked
"zero row"), with the window given in the note on the overlap charge read before the switch
had closed.

## Steps

Each step starts from the one before it.

| step | change | tt | ss | ff |
|---|---|---|---|---|
| A | first cut's control, 9 um NMOS, zero row at 0.6 V | not run | -0.25 fC | -0.97 fC |
| B | switch timed by copies of the lines' stages, zero row at 0.6 V | -0.63 fC | -0.25 fC | -0.83 fC |
| C | NMOS at 10 um, bench at tt, zero rows at ss and ff | 0.49 fC (0.85 V) | 0.71 fC (0.85 V) | 0.51 fC (0.85 V) |
| D | hold switch turned on before, and off after, the loop-filter switch, 8 um NMOS, zero row | 0.30 to 1.75 fC | 0.50 to 2.21 fC | 0.56 to 1.61 fC |
| E | C with the PMOS at 8.5 um, zero row | -0.39 to 0.17 fC | -0.13 to 0.42 fC | -0.56 to 0.18 fC |
| F | C with the PMOS at 9.4 um and the hold switch NMOS at 7 um, zero row | -0.18 to 0.15 fC | 0.11 to 0.42 fC | -0.30 to 0.40 fC |
| G | C with the PMOS at 9.5 um and the hold switch NMOS at 7 um, bench | 0.26 fC (0.6 V) | 0.44 fC (0.85 V) | 0.61 fC (0.6 V) |

Step D was not kept. Each um of the switch's NMOS moved the charge by about +0.6 fC, each um of
its PMOS by -0.4 to -0.7 fC and each um of the hold switch's NMOS by -0.5 to -0.8 fC, the largest
at ff and 0.6 V, while the 0.85 V level rises with the PMOS halves' share of the charge.

## Result

With step G the row is met at tt (0.26 fC) and ss (0.44 fC) and missed at ff, where the
second zero row at vcp 0.6 V passes -0.61 fC (its first zero row -0.36 fC, the other levels
within 0.35 fC). The switch held closed passes 1.37 to 1.54 fC at the three corners. At 1.14 V
and -40 C the same window gives 0.52 (tt), 0.78 (ss, the ss_cold crossing) and 0.23 fC (ff).

The charge is the difference between the switch's own channel charge at its opening (about
-2 fC on vcp) and at its closing, so what is left depends on the halves' balance at each level
and on the edges' timing. Widths alone move every corner and level together, and the spread
over corners, levels and rows is now about 1 fC.

Next: give each level the same balance of the halves, for example dummy halves on vcp driven
in antiphase to take back the channel charge at each edge, or edges of the two halves placed
so that each injects at the same vcp.
