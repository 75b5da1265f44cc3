# Loop bandwidth under the window at tt

With the filter's zero resistor at 15 kOhm, the model's sweep at tt gave a closed-loop
bandwidth of 0.64 to 0.85 MHz and 1.55 dB of peaking (model bench, model parameters from the
schematics at tt). The lowest point was the landing extreme at vtune 0.36 V of band 11, where
the pump's current is 7 % under its value at 0.6 V. The filter was sized for Kvco of 110 MHz/V
and Icp of 75 uA. The oscillator measures 86 to 101 MHz/V over the bands of the sweep, and the
pump's charge gain in pulses (the slope of Q(dt)) is 66 uA against 74 uA static.

The default pump trim can add at most 8 % and has to leave two codes either way for the
logic's step against N, so the filter was changed instead. R1 is now 18.5 kOhm (rppd
72.7 um), which raises the loop gain by 25 % and moves the zero down by the same factor. The
model's sweep then gives 0.88 to 1.16 MHz and 1.09 dB at tt, 0.97 to 1.25 MHz and 0.97 dB at ss,
and 0.75 to 1.15 MHz and 1.39 dB at ff (the oscillator with its temperature section). At tt
the searched lock points near N = 28.0 lie between 0.98 and 1.11 MHz.
