# Detector low at the calibrated code with fast transistors and slow passives

At ff_slow_passives (mos ff, res, cap and hbt wcs, -40 °C, 1.26 V and 2.625 V) the osc bench
sets the amp code of band 7 to 11 by interpolating the detector's margin (-20.1 mV at code 9,
+26.5 mV at code 13). In the bench's window (24 to 44 cycles of the oscillator after the start)
the margin at code 11 is +0.8 to +5.4 mV over vtune 0.35 to 0.85 V, and amp_hi averages only
0.51 V at vtune 0.6 V, so the bench reads amp_hi = 0. At the other crossings the margin at the
calibrated code is 3.0 to 13.2 mV and amp_hi averages 0.83 to 1.12 V.

A run of the same point to 40 ns (a copy of the bench's deck, by hand) shows that the window
is too early. The margin falls from +3.2 mV at 6 to 10 ns to -0.25 mV after 30 ns, while the
peak detector settles, and amp_hi then sits at 0.15 V. The detector is right that code 11 is
under its target at this crossing, and the calibration logic would step on to code 12, which
the bench does not run. The bench's code is one short because it reads the margin before the
detector has settled, so the calibrated codes at the other crossings and corners may also be
low by one. No fix has been made. The bench should read the margin after the detector's peak
hold has settled (about 30 ns here).
