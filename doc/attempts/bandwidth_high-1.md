# bandwidth_high, attempt 1

Run: the model bench by hand at ss and ff on the schematics, with cpbias setting the pump current
through its replica of the DN path, so that Icp times the filter's zero resistor is within
0.4 % of tt at ss. Then the model's N sweep (`nahir_model --sweep`) on the parameter files of
CI's run at tt, ss and ff, with the pump's currents and charges scaled to the new cpbias (1.007,
1.060 and 0.937 of the old values) and the zero resistor scaled by 1, 0.98 and 0.97.

| run | zero resistor | bw_min_mhz, tt | bw_max_mhz, tt | bw_min_mhz, ss | bw_max_mhz, ss | bw_min_mhz, ff | bw_max_mhz, ff |
|---|---|---|---|---|---|---|---|
| model bench | 18.5 kOhm | | | 1.041 | 1.338 | 0.719 | 1.099 |
| CI's parameters, pump scaled | 1 | 0.898 | 1.173 | 1.040 | 1.339 | 0.720 | 1.096 |
| CI's parameters, pump scaled | 0.98 | 0.879 | 1.150 | 1.021 | 1.319 | 0.705 | 1.072 |
| CI's parameters, pump scaled | 0.97 | 0.869 | 1.139 | 1.011 | 1.309 | 0.698 | 1.060 |

With the old cpbias, Icp times R was 0.95 of tt at ss and 1.08 at ff, and bw_max_mhz at ss read
1.273. Its highest point is N = 27.45 in band 11 at vtune 0.644 V, where the model measures the
oscillator's gain at 115.7 MHz/V against 92 to 99 MHz/V at the ends of the landing range. The
spread of the bandwidth over the corners at a fixed Icp times R (0.720 MHz at ff to 1.339 MHz at
ss) is wider than the row's 0.7 to 1.3 MHz, so no value of the zero resistor meets both ends. The model bench at ff gives 1.42 dB of
peaking, under the row's 1.5 dB.

Next step: the oscillator's gain at the sweep's lock points at ss, which is outside the pump
and the filter.
