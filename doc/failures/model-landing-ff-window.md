# Landing ends past vtmon's window at ff

With the band landing's residue taken from the block runs instead of the plan's 8 MHz, the
model's sweep at ff puts 81 of its 405 lock points below vtmon's low clear threshold
(0.3544 V at ff, from the vtmon runs of the model's block runs). The residue at ff is
8.48 MHz: 7.24 MHz of drift of band 24 over -40, 27 and 125 °C at amp code 9, found at
-40 °C, and 1.24 MHz for the two codes that the amplitude trim can add after the search. The
lower landing ends of bands 19, 20, 23, 24, 27 and 28 (N = 27.36 to 28.65) then need vtune
0.346 to 0.354 V. They stay above the low set threshold (0.3451 V, 0.89 mV at the nearest)
but inside the hysteresis, where a flag that an overshoot or a reference step sets does not
clear again. The logic bench shows it: its 0.2-cycle steps at ff from the lower end of band 24
(N = 27.9 and 28.01) lose lock, and step_flag_time and step_largest fail with them. Counting
those points, the least bandwidth at ff is 0.653 MHz and the peaking 1.513 dB.

The cause is the one of the design
review's R34: the drift must be cut in vco_core's temperature section. The amplitude trim's
share alone decides the case against the set threshold, because the same sweep with 7.24 MHz
of residue leaves every lock point inside the design window (least bandwidth 0.711 MHz,
peaking 1.43 dB); against the clear threshold the lowest end needs about 8.5 mV more.

The fix is the temperature slice of the oscillator guide (section Temperature), which band4
switches in for the upper bands. On the block runs of the cell with the slice the residue at ff
is 6.77 MHz, every lock point of the sweep lies inside vtmon's clear thresholds at tt, ss and
ff, and the least bandwidth at ff is 0.714 MHz with 1.43 dB of peaking (model bench by hand at
commit 46ff42d). The logic bench's step cases at ff keep lock.
