# static_phase_error, attempt 2

Run: `signoff sim signoff/nahir.toml pump --corner tt --samples 20 -j 3`, the sign-off's own 20
fixed-seed samples at tt on the schematic, after the loop-filter switch was retimed from copies
of the delay lines' stages (the design review's R19), the pump decks were driven by the PFD and
biased by cpbias (R32), and cpbias closed its loop around a replica of the DN path (R28). Each
sample runs the fine rows at vcp 0.35, 0.6 and 0.85 V.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| static phase error (ps) | 3.58 | 20.14 | 28.49 | 13.78 | 6.08 | 20.06 | 16.00 | 13.98 | 28.32 | 16.51 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| static phase error (ps) | 29.39 | 8.84 | 6.37 | 8.32 | 7.10 | 2.07 | 12.14 | 9.90 | 30.00 | 36.99 |

Sample 20 is over the 30 ps row, and five samples are over the 24 ps that the design review's
R16 leaves the schematic before the layout. With the first cut's switch control, a fixed
0.6 ns overlap and an ideal bias, the same kind of run gave 2.9 to 18.1 ps.

The switch now opens one line delay after the later current is on (0.48 ns at tt, 0.34 to
0.74 ns over the corners) instead of about 0.25 ns, and until it opens both currents reach vcp,
so the samples' UP/DN current mismatch passes for about twice as long. The review of the
PFD-and-pump revision (P3) worked the same case: 1 % of mismatch passes about 0.56 fC (7 ps at
75 uA) at ss. The PFD in the decks adds its own mismatch too, which this run does not separate.

Next: open the switch from a short tap after the AND of the delayed drives (about 0.25 ns) and
keep the full line delay for the closing only, so that the closing still tracks the currents'
turn-off, then run the samples again and read which pair moves sample 20.
