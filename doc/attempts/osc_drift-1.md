# osc_drift, attempt 1

Change: the tail reference takes a resistor of 16.7 kOhm (rppd) from ibias to ground, which
draws a current that falls with temperature, and the PTAT resistor is 258 Ohm instead of
340 Ohm, so the tail current at a fixed code rises by 96 % from -40 to 125 °C at tt instead of
64 %, with the same current at 27 °C. The temperature section has 27 fingers and 285 fF
coupling capacitors instead of 19 and 200 fF. The fixed tank capacitors were left at 0.99 pF,
so every band ran about 21 MHz low.

Run: long transients of the osc bench's circuit at the band for 4.2 GHz and vtune 0.6 V, read
36 to 45 ns after the kick, where the frequency is still 0.4 to 0.8 MHz above the settled one
(the failure note on the drift read before the varactor bias settled). Two amp codes a corner
at -40, 27 and 125 °C. The calibrated code is where the detector's margin crosses zero.

| corner, amp code | frequency at -40, 27 and 125 °C (GHz) | swing (V differential peak) | detector margin (mV) | drift (MHz) |
|---|---|---|---|---|
| tt, 10 | 4.18317, 4.18566, 4.17879 | 0.936, 0.990, 1.001 | -16.5, -8.9, -12.6 | 6.87 |
| tt, 12 | 4.18329, 4.18686, 4.18200 | 1.029, 1.088, 1.099 | 4.7, 13.0, 8.9 | 4.86 |
| ss, 12 | 4.16846, 4.16917, 4.16103 | 0.938, 0.974, 0.958 | -4.3, -1.2, -11.4 | 8.14 |
| ss, 15 | 4.16778, 4.16986, 4.16444 | 1.064, 1.102, 1.081 | 24.3, 27.6, 15.5 | 5.42 |
| ff, 9 | 4.18052, 4.18693, 4.18780 | 0.956, 1.024, 1.060 | -23.7, -12.9, -10.8 | 7.28 |
| ff, 11 | 4.18164, 4.18924, 4.19182 | 1.057, 1.132, 1.170 | -0.9, 11.1, 13.2 | 10.18 |

The swing at a fixed code now rises a little with temperature, so the codes calibrated at the
two ends come together at tt (12 and 12) and ss (13 and 14). At ff they cross over (12 at
-40 °C, 10 at 125 °C). tt then lands with about 4.6 MHz of residue at either end. ss with the
code from -40 °C leaves about 7.2 MHz against the 6.5 MHz that fit its reach, and ff leaves
about 9 MHz with the code from 125 °C and more than 10 MHz with the code from -40 °C, so the drift row
itself would fail at ff.

The larger section pulls the hot end down at every corner by about the same amount, and the
steeper tail lifts the hot end through the swing, again at every corner. Neither separates ss
from ff, whose fixed-code drift differs in slope by about 7.5 MHz over the range. The change
was not kept.
