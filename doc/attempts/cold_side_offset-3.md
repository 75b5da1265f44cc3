# cold_side_offset, attempt 3

Two cells were run on the pump bench's cold decks (1.14 V, vcc 2.375 V, -40 C) at the slow
process, where the row was 12.18 ps at vcp 0.6 V.

| cell | ss, worst level | run |
|---|---|---|
| the switch opened from a short tap, four gates after the later drive | 23.67 ps (0.6 V) | cold decks by hand with ngspice, fitted as the bench fits them |
| about 0.5 kOhm of rppd in series with vhold's decap, and the switch's PMOS at 9.75 um (kept, the fourth attempt record for lfs_blocked) | 11.25 ps (0.6 V) | the whole bench, `signoff sim signoff/nahir.toml pump --corner ss --samples 0` |

The short tap opened the switch before the pump node had settled after a single-sided pulse, so
the charge still on the pump node went to vhold, as in the second attempt but twice as much
(the note on the switch opened from a short tap in the cold). The kept cell moved the distance
by about as much as the resistor alone did in the second attempt (11.54 ps).

With the kept cell the other levels at ss are 2.10 ps (0.35 V) and 6.57 ps (0.85 V), and tt and
ff give 5.96 ps and 6.64 ps at worst.

## Result

Not met at ss, 1.25 ps over the row. The opening can neither come sooner, which this attempt
shows, nor much later, which the second attempt showed at ss and 125 C. What is left is to
settle the pump node faster at 1.14 V and -40 C, with less junction and dummy capacitance on it
or more drive in the switch halves at mid-rail.
