# Oscillator drift followed the swing

The first tail reference took its current from vcc through rppd, so the tail current hardly
moved with temperature while the coil's series resistance rose by 58 % from -40 to 125 °C. At
a fixed amp code the swing of band 14 at tt fell from 1.38 to 0.77 V differential peak over
that range. The frequency rises with the swing, by about 12 MHz/V at 27 °C and 37 MHz/V at
125 °C, probably because a larger swing drives the inverted varactor sections out of inversion
for longer. With the band,
vtune and amp code held, the frequency therefore peaked near 27 °C. The residue at tt was
11.9 MHz with the amp code calibrated at -40 °C and 10.0 MHz with it calibrated at 125 °C. A
section with a temperature slope can't cancel a curve that falls at both ends, because it makes
one end worse.

The tail reference is now a PTAT cell (a 1:8 npn13G2 pair with kT/q ln 8 across rppd and an
sg13_hv_pmos mirror), so the tail current follows the coil's loss and the swing at a fixed code
moves by about 12 % over the range. The drift that is left mostly rises with temperature, and
the temperature section cancels it.
