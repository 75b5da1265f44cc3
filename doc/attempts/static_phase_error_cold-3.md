# static_phase_error_cold, attempt 3

This attempt kept the 8 um switches of attempt 2 and added the changes that the linearity row
needed: 6 pF on vhold, the loop-filter switch's NMOS at 9 um, and a hold buffer with a 40 uA
tail, a 0.2 pF Miller capacitor and a 150 uA sink (lfs_linear, attempt 3). Every figure comes
from the pump bench run by hand on the schematic, with the fine rows at each corner's process,
vdd at 1.14 V, vcc at 2.375 V and -40 C.

| process | current cells before attempt 2 | attempt 3 | worst level |
|---|---|---|---|
| tt | 16.7 ps | 8.0 ps | 0.35 V |
| ss | 34.9 ps | 14.3 ps | 0.6 V |
| ff | 9.3 ps | 3.6 ps | 0.35 V |

The row is met at every process, with 15.7 ps to spare at the slow one. With the 8 um switches
and the first cut's hold buffer the slow process gave 23.5 ps, with or without the 6 pF on
vhold. The 9 um NMOS and the faster hold buffer brought it to 14.3 ps.

At the slow process both amplifiers still hold their nodes within 3.2 mV of vcp over 0.35 to
0.85 V (cold_pump_hold_offset_mv and cold_pump_replica_offset_mv), and the UP and DN currents
agree within 0.43 %. The error left at 0.6 V comes from the zero-offset charge (-0.86 fC a
cycle), and from the slope between -50 and +50 ps, which is still 22 % short of Icp there.

Next: none for this row. The layout adds its own capacitance on the pump node, so the row must
be run again on the extracted pump.
