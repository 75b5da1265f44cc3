# Oscillator drift over 8 MHz at every crossing

The osc bench at the four crossings (`make crossings`) gives a drift over -40 to 125 °C above
the 8 MHz that the landing budget allows, at every one of them. As at tt, ss and ff, the band
for 4.2 GHz, vtune 0.6 V and the amp code calibrated at the crossing's own temperature are held.

| crossing | band, amp code | frequency at -40, 27 and 125 °C (GHz) | swing at -40, 27 and 125 °C (V differential peak) | drift_mhz |
|---|---|---|---|---|
| ss_cold | 7, 10 | 4.21334, 4.21486, 4.20455 | 0.98, 0.91, 0.82 | 10.31 |
| ff_hot_low | 24, 11 | 4.19467, 4.20260, 4.20389 | 1.16, 1.12, 1.06 | 9.22 |
| ss_fast_passives | 25, 11 | 4.18553, 4.19411, 4.19625 | 1.13, 1.09, 1.03 | 10.72 |
| ff_slow_passives | 7, 11 | 4.19967, 4.20046, 4.17798 | 1.07, 0.99, 0.88 | 22.48 |

The first two are the case that the oscillator guide lists under its limits, a code calibrated
at one end of the range and held at the other. ss_cold is ss with the code calibrated at -40 °C,
which had not been run before, and ff_hot_low is ff calibrated at 125 °C at the low supplies.
The passives crossings are worse than any corner. The temperature section and the PTAT tail
were balanced at tt, ss and ff, where the MOS varactors, the HBTs, rppd and cap_cmim move
together. With the passives at the other corner the section's correction probably no longer
matches the varactors' drift. The frequency then still rises by 10.7 MHz with slow transistors
and fast passives, and falls by 22.5 MHz toward 125 °C with fast transistors and slow
passives, where the swing also falls by 17 % over the range instead of about 12 %.

The band landing fails with these residues at every crossing. Half the band step at 4.2 GHz,
one count of the search (2.3 MHz) and the drift need more than the least reach of a landing
band at -10 % Kvco.

| crossing | half a band step (MHz) | needed (MHz) | least reach (MHz), band |
|---|---|---|---|
| ss_cold | 13.05 | 25.66 | 23.36, 12 |
| ff_hot_low | 9.62 | 21.13 | 20.81, 30 |
| ss_fast_passives | 9.04 | 22.06 | 20.60, 31 |
| ff_slow_passives | 13.23 | 38.01 | 21.84, 11 |

No fix has been made. The temperature section and the tail reference must hold the drift at
the passives crossings as well as at the corners, or the hold level needs the temperature slope
of the design review's R34 sized for the worst of these cases.
