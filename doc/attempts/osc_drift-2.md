# osc_drift, attempt 2

Change: the tail reference takes a 34 kOhm resistor (rppd) from ibias to ground, and the PTAT
resistor is 294 Ohm instead of 340 Ohm, so the tail current at a fixed code rises by 79 % from
-40 to 125 °C at tt instead of 64 %, with the same current at 27 °C within 1 %. The temperature
section has 26 fingers and 275 fF coupling capacitors instead of 19 and 200 fF, and the fixed
tank capacitors are 0.97 pF instead of 0.99 pF to give back the section's mean capacitance. The
sizes come from a straight-line model of the earlier runs (frequency and swing at two amp codes
a corner, the section's share and the detector's margin at -40, 27 and 125 °C), scanned for the
least excess over the reaches at tt, ss and ff with the code calibrated at either end.

Run: long transients of the osc bench's circuit at the band for 4.2 GHz and vtune 0.6 V, two amp
codes a corner, read 36 to 45 ns after the kick. The settled figures take off the difference
between that window and 90 to 98 ns that the same runs of the previous cell showed (0.40 to
0.80 MHz, least at 125 °C). The calibrated code is where the detector's margin crosses zero.

| corner, amp code | frequency at -40, 27 and 125 °C, 36 to 45 ns (GHz) | swing (V differential peak) | detector margin (mV) | drift, settled (MHz) |
|---|---|---|---|---|
| tt, 11 | 4.20410, 4.20735, 4.20042 | 1.047, 1.052, 1.020 | 8.9, 5.0, -8.4 | 6.68 |
| tt, 12 | 4.20424, 4.20782, 4.20198 | 1.097, 1.101, 1.068 | 20.2, 16.1, 2.0 | 5.59 |
| ss, 12 | 4.19039, 4.19155, 4.18261 | 0.994, 0.983, 0.928 | 8.6, 0.8, -17.9 | 8.78 |
| ss, 15 | 4.18973, 4.19220, 4.18603 | 1.127, 1.112, 1.047 | 38.9, 29.7, 8.1 | 6.12 |
| ff, 10 | 4.20084, 4.20762, 4.20801 | 1.080, 1.097, 1.087 | 4.5, 3.4, -4.8 | 7.53 |
| ff, 11 | 4.20138, 4.20855, 4.20996 | 1.134, 1.152, 1.141 | 16.8, 15.6, 6.9 | 8.94 |

The codes calibrated at -40 and 125 °C are 11 and 12 at tt, 12 and 15 at ss, and 10 and 11 at
ff. Against the previous cell (settled: 6.7 and 5.3 MHz at tt, 8.3 and 4.3 MHz at ss, 7.3 and
11.2 MHz at ff, the code from -40 °C first, with the codes that were not run interpolated
between those that were), the ff residue with the code from 125 °C falls by 2.3 MHz and the ss
residue with the code from -40 °C grows by 0.4 MHz.

The osc bench on this cell (`signoff sim signoff/nahir.toml osc --corner CORNER`, with its drift
points run in decks of their own and read from about 105 ns) gives the following, with the code
calibrated at the corner's own temperature.

| corner | amp code | frequency at -40, 27 and 125 °C (GHz) | drift_mhz | half step + count + hold error + drift (MHz) | least reach (MHz) |
|---|---|---|---|---|---|
| tt | 11 | 4.20309, 4.20630, 4.19967 | 6.63 | 20.6 | 21.5 |
| ss | 15 | 4.18868, 4.19111, 4.18509 | 6.02 | 21.5 | 22.0 |
| ff | 10 | 4.19981, 4.20676, 4.20745 | 7.64 | 20.63 | 20.66 |

With the code from the other end (12 at tt from 125 °C, where the code from -40 °C is the
bench's own 11, 12 at ss and 11 at ff, residues 5.6, 8.8 and 8.9 MHz
from the runs above) the landing needs 19.5 MHz at tt against 21.5, 24.3 MHz at ss against 22.0
and 21.9 MHz at ff against 20.66. tt fits at both ends. ss misses by 2.3 MHz and ff by
1.3 MHz. The worst miss comes down from 3.4 MHz (ff with the code from 125 °C, previous cell,
settled) to 2.3 MHz (ss with the code from -40 °C), and the drift row and the other osc rows stay
met at tt, ss and ff. The cell was not taken into the product. It trades ss for ff rather than
landing both, it moves the frequency at 27 °C by +3.0 MHz at ss and -3.3 MHz at ff, on which the
model and loop benches were not rerun, and its drift decks add about 10 processor-minutes a
corner to the osc bench. The limit stays missed for the reason in the failure note on the drift
slope set by the band.
