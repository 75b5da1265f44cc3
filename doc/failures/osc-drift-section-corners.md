# Temperature section tuned at tt alone

The first temperature section had its channel on a divider at 0.85 Vbe, with m = 24 and 250 fF
coupling capacitors. It left 4.0 to 4.3 MHz of residue at tt, but 9.8 MHz at ss and 14.5 MHz at
ff (the worse of the amp codes calibrated at -40 and 125 °C, band for 4.2 GHz, vtune 0.6 V).
Without the section the drift differs by corner (7.6 to 10.3 MHz at tt, 5.0 to 7.0 MHz at ss,
16.5 to 19.6 MHz at ff, all rising with temperature), while the section gave its largest
correction at ss and its smallest at ff, where its gate-to-channel voltage is highest, so it
probably sits near full inversion there.

The channel now sits 50 mV above Vbe, which moves the section down its capacitance curve, and
the section is smaller (m = 19, 200 fF). Its correction is then about the same at every corner
(+3.4 to +5.3 MHz at -40 °C and -7.6 to -10.1 MHz at 125 °C, measured with m = 24). With the
code calibrated at each corner's own temperature, the osc bench now gives 6.34, 4.60 and
6.68 MHz at tt, ss and ff. A code calibrated at the other end of the range still leaves more
than 8 MHz at tt and ff (the oscillator guide, section Limits).
