# Oscillator drift slope set by the band

The temperature section and the tail's temperature law act on every band and corner alike, but
the slope of the drift that they must cancel depends on the band. At tt (amp code 11, vtune
0.6 V, the circuit of the first drift attempt) the frequency moved by -2.0 and -9.3 MHz at -40
and 125 °C against 27 °C on band 4, by about -3.0 and -5.9 MHz on band 14 and by -3.7 and
-3.0 MHz on band 24. The more bank capacitors are switched in, the more the frequency rises
with temperature, probably because the tank's loss in the switches rises with temperature and
the frequency rises with the tank's loss, as it does with the coil's.

The corners reach 4.2 GHz on bands 8 (ss), 14 (tt) and 23 (ff), so at fixed codes the drift at
ss is nearly flat while ff rises by about 7 MHz over the range. Sized for the middle, a section
leaves ss falling and ff rising, and each keeps about 4.5 MHz of curvature on top. With the
amp code calibrated at the other end of the range the swing sensitivity (about 35 MHz/V at
125 °C) adds 1 to 3 MHz, so no section size and tail slope brings ss and ff within their reaches
together (the oscillator guide, section Band landing).

Fix: a temperature slice that band4 switches in gives bands 16 to 31 a falling slope of their
own, which cuts the drift at ff (band 23) from 6.68 to 5.69 MHz and, with the code calibrated at
125 °C, from 10.19 to 7.84 MHz, while tt and ss stay within 0.1 MHz of their drift before. The
oscillator guide describes the slice under Temperature. Because it follows band4 only, the upper
bands at tt take the same slope, which they do not need.
