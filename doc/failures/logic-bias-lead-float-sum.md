# Band-hold's bias lead read short by a rounding

On the parameter files of the lowered varactor ladder, the logic bench's case
pump_enables_band_hold failed with "bias_en 3.00 us ahead of the release (at least 3.00)". The
bench reads the lead between two of its 40 ns polls, so it is a whole number of polls, here 75.
Each poll's time is a sum of steps in floating point, and the difference came out a few parts in
10^16 under 3 us. The logic's bias wait (3.01 us) was met; the comparison was at fault.

Fix: the lead is compared with the bar less a thousandth of a poll (40 ps). The case passes on
the same files, with the lead still read as 3.00 us (logic_bench --case pump_enables_band_hold,
by hand).
