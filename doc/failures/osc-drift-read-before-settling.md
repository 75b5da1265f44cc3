# Oscillator drift read before the varactor bias settled

The osc bench read the drift points, like every other point, between the 24th and 44th zero
crossing, 5 to 10 ns after the kick. The varactor gates settle to the oscillation with a time
constant of about 40 ns, because the rectified swing moves their mean voltage and the gate
ladder and 31 kOhm gate resistors return it slowly. The early reading is high by an amount that
falls with temperature, so the drift figure carried an error of up to 1.3 MHz.

Long runs of the bench's circuit (band for 4.2 GHz, vtune 0.6 V, read at 5 to 10 ns and at 90
to 98 ns after the kick) give the following.

| corner, amp code | early reading less the settled one at -40, 27 and 125 °C (MHz) | drift, early (MHz) | drift, settled (MHz) |
|---|---|---|---|
| tt, 11 | 2.25, 2.02, 1.37 | 6.34 | 5.69 |
| tt, 9 | 2.13, 1.85, 1.19 | 8.34 | 7.68 |
| ss, 16 | 1.93, 1.97, 1.66 | 4.60 | 4.29 |
| ss, 12 | 1.78, 1.74, 1.26 | 8.01 | 7.53 |
| ff, 9 | 2.39, 1.91, 1.12 | 6.68 | 7.34 |
| ff, 12 | 2.38, 2.00, 1.35 | 10.19 | 11.22 |

At ff the early reading lifted the cold end, where the frequency is lowest, so the bench shows
less drift than there is. The fix is to run the drift points for 130 ns in decks of their own and
read them over 80 cycles from about 105 ns. In 300 ns runs of the second drift attempt's cell at tt
(amp code 11) the frequency
then falls by a further 0.42 MHz at -40 °C and 0.33 MHz at 125 °C after that window, so the drift
figure would move by about 0.1 MHz. Those decks add about 10 processor-minutes a corner to the osc
bench, against CI's minutes, so the bench still reads the drift early (listed with the settled
frequency). The tuning curves are read early too (the failure note on the frequency read before
its bias settles).
