# lfs_blocked, attempt 4

This attempt takes the cell of attempt 3 again: about 0.5 kOhm of rppd (2 by 3.6 um) in series
with the 6 pF decap on vhold, which damps the hold buffer's ringing between the zero rows, and
the loop-filter switch's PMOS at 9.75 um instead of 9.5 um. Attempt 3 met the row on the fine
rows but was not kept, because the cold deck at tt and vcp 0.35 V stopped at its operating
point. The pump bench now runs such a deck once more with the filter's nodes forced, so the
whole bench was run on the cell at tt, ss and ff with
`signoff sim signoff/nahir.toml pump --corner CORNER --samples 0 --out build/signoff/CORNER`.

The resistor is listed after the pump's other devices. Placed beside the decap, it shifted the
mismatch draws of every later device in the fixed-seed samples, so sample 20 read 25.4 ps
instead of 37.0 ps with the delay lines' skew changed by 5 ps, which was a new draw and not an
improvement. The run at tt was made with the resistor still listed beside the decap, which is
the same circuit, and the runs at ss and ff with it at the end.

## Figures

The charge of each zero row, first and second, in fC:

| corner | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| tt | 0.01, 0.03 | -0.31, -0.33 | -0.06, -0.08 |
| ss | 0.06, 0.09 | 0.04, 0.05 | 0.39, 0.43 |
| ff | 0.32, 0.30 | -0.36, -0.40 | -0.05, -0.09 |

| figure | tt | ss | ff |
|---|---|---|---|
| lfs_blocked_fc | 0.326 | 0.430 | 0.401 |
| lfs_closed_fc (switch held closed) | 1.531 | 1.651 | 1.427 |
| cold_lfs_blocked_fc (1.14 V, -40 C) | 0.548 | 0.893 | 0.222 |

At tt the cold deck at vcp 0.35 V again failed its operating point with the filter's nodes
guessed ("timestep too small" at cpbias's xq_a) and converged with them forced.

## Result

The row is met at tt, ss and ff, with 0.07 fC of margin at ss and 0.10 fC at ff, and the cell
is kept. The cold decks' figure, which no row judges, is 0.89 fC at the slow process and vcp
0.35 V (0.87 fC with the cell before, in the second attempt record for cold_side_offset).
