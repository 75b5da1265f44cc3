# Landing ends past vtmon's window at ff

With the band landing's residue taken from the block runs instead of the plan's 8 MHz, the
model's sweep at ff puts 27 of its 405 lock points below vtmon's window. The residue at ff is
8.48 MHz: 7.24 MHz of drift of band 24 between -40 and 125 °C at amp code 9, found at -40 °C,
and 1.24 MHz for the two codes that the amplitude trim can add after the search. The lower
landing end of band 24 (N = 27.86 to 27.99) then needs vtune 0.347 V, and that of band 23 (N =
28.00 to 28.12) 0.346 V, where the window flag would hold lock off. The logic bench sees the
same ends: its 0.2-cycle steps at ff from the lower end of band 24 (N = 27.9 and 28.01) lose
lock while the lock point is moved there, and so step_flag_time and step_largest fail with them.
The least bandwidth at ff falls to 0.665 MHz at the lower end of band 28 (N = 27.48, vtune 0.352
V), where the curve's gain is 66.9 MHz/V, and the peaking there is 1.495 dB.

No fix has been made. The oscillator is unchanged, and the cause is the one of the design
review's R34: the drift must be cut in vco_core's temperature section. The amplitude trim's
share alone decides the case, because the same sweep with 7.24 MHz of residue leaves every lock
point inside the window (least bandwidth 0.711 MHz, peaking 1.43 dB).
