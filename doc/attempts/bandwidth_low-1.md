# bandwidth_low, attempt 1

Run: the model bench's block runs on the schematics at tt, ss and ff with the filter's zero
resistor at 15 kOhm, then the model's N sweep (`nahir_model --sweep`) on each parameter file.
The oscillator points settled for 16 cycles and counted 12.

| corner | bw_min_mhz | bw_max_mhz | peaking_db | note |
|---|---|---|---|---|
| tt | 0.644 | 0.845 | 1.54 | lowest at the landing extreme, vtune 0.36 V of band 11 |
| ss | not run | not run | not run | the model rejected the file: the charge run held vcp at 1.13 V (doc/failures/model-charge-held-node.md) |
| ff | 0.507 | 0.673 | 2.14 | 30 landing points out of the bands' reach, so the sweep exits with an error |

The filter was sized for Kvco of 110 MHz/V and Icp of 75 uA. At tt the bands of the sweep
measure 86 to 101 MHz/V and the pump's charge gain in pulses is 66 uA. At ff the same bands
measure 59 to 79 MHz/V, so ff stays about 30 % under tt whatever the filter does.

Next step: R1 raised to 18.5 kOhm to centre tt (doc/failures/loop-bandwidth-low.md), and the
oscillator's Kvco and reach at ff.
