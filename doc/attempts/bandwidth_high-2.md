# bandwidth_high and peaking, attempt 2

Run: the model bench by hand at tt, ss and ff, with the tuning curves at the calibrated amp
code, the pump's charge with each offset held and the oscillator's measured answer to a vtune
step (doc/failures/model-oscillator-lag-and-held-charge.md). First on the cell as it was, then
with 15 pF on each varactor ladder tap and the filter re-centred.

| run | bw_min_mhz tt | bw_max_mhz tt | peaking_db tt | bw_min_mhz ss | bw_max_mhz ss | peaking_db ss | bw_min_mhz ff | bw_max_mhz ff | peaking_db ff |
|---|---|---|---|---|---|---|---|---|---|
| cell as it was, R1 18.5 kOhm, C1 100 pF | 1.074 | 1.387 | 1.26 | 1.140 | 1.399 | 1.80 | 0.936 | 1.400 | 1.36 |
| ladder taps at 15 pF, R1 15.9 kOhm, C1 140 pF, C2 3.5 pF | 0.897 | 1.201 | 0.94 | 0.977 | 1.235 | 1.00 | 0.744 | 1.169 | 1.20 |

Before the filter was chosen, the parameter files of the first run were given the tap
capacitors' step response (73 to 76 % at once, the rest through 6.6 to 10 ns) and the filter's
parts were scaled in the file. R1 alone at 0.87 gave 0.767 to 1.280 MHz but 1.53 dB at ff's
lower landing end, and R1 at 0.86 with C1 and C2 at 1.4 gave 0.750 to 1.245 MHz and 1.19 dB,
which the block runs of the drawn change then confirmed.

Both rows are met at every corner. The lock time from reset rose to 34.7 us at tt and 37.4 us at
ss (32.8 and 32.8 us before), inside the row's 40 us, because the loop is slower and the
zero's time constant longer.
