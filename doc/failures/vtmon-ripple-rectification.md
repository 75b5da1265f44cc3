# vtmon's pairs rectify the oscillator's ripple

With vtune on the comparators' gates directly (the input resistor cut to 4 um by 0.5 um), 0.3 V
of ripple at 4.2 GHz set high with vtune at 0.82 V and low with vtune at 0.38 V, 30 mV inside
each threshold, at tt. The pairs' common sources can't follow 4.2 GHz, so the device on vtune
conducts in bursts at the ripple's peaks, and its mean current grows far past what the mean
of vtune gives. Hysteresis of a few mV can't hold against that.

A 150 kOhm rppd now feeds both pairs' gates. With its body capacitance and the gates it is a
low-pass with its corner near 50 MHz, so 0.6 V peak to peak on vtune leaves 7 mV at the gates,
and no ripple case sets a flag at tt, ss, ff, ss_cold or ff_hot_low. vtune still sees
capacitance only (about 39 fF).
