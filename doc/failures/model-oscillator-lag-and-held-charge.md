# Loop bandwidth and peaking hidden by the model's oscillator and pump inputs

The model bench reported 0.836 to 1.201 MHz at tt, 1.056 to 1.337 MHz at ss and 0.714 to
1.127 MHz at ff, with at most 1.43 dB of peaking (CI's run of 77c400d). Three of its inputs did
not describe the loop at lock.

- The tuning curves were taken at amp code 16, while the amplitude calibration ends at code 11
  at tt and 9 at ff. The larger swing flattens the varactors, so band 15's chord from 0.575 to
  0.625 V read 94.5 MHz/V at code 16 against 105.6 MHz/V at code 11 (tt).
- The pump's charge table changed the offset's sign every cycle. Each cycle then started with
  the filter node carrying the last cycle's step of the other sign, and the charge at 0.2 ns
  read 13.8 fC at tt, where the same offset held settles at 14.6 fC after about six cycles.
- The model took the oscillator's gain as static. A 50 mV vtune step moved the frequency by
  67 to 74 % of its settled change at once, and the rest followed over 13 to 63 ns.

With the three inputs measured (the curves at the calibrated code, each offset held, the step
response fitted), the model bench by hand gave 1.074 to 1.387 MHz and 1.26 dB at tt, 1.140 to
1.399 MHz and 1.80 dB at ss, and 0.936 to 1.400 MHz and 1.36 dB at ff.

## Cause of the lag

The varactor sections' gates are AC-coupled to the tank and biased through 31 kOhm from the
vgate1 to vgate3 ladder, whose taps had no capacitor. A vtune step couples through each
varactor's gate-to-channel capacitance into its gate and on into the ladder tap. Only the share
that the coupling capacitor holds moves the frequency at once. The gates return through 31 kOhm
within about 10 ns, but the taps return through tens of kOhm with a pole of 46 to 64 ns, which
carried 30 to 45 % of the step.

## Fix

Each tap now has 15 pF of cap_cmim (0.030 mm2 for the three). The step runs then give 73 to
76 % at once and the rest through one pole of 6.6 to 10 ns at tt, ss and ff, with 2 to 3 % left
to a pole of a few hundred ns that the 175 ns step run takes as settled. The static gain and the
frequency at 0.6 V do not move.

The faster oscillator raised the loop gain at the crossover, and the spread of the gain over the
corners and the landing range (80 MHz/V at ff's lower landing ends to 123 MHz/V at ss) is wider
than the row's. The filter was re-centred: R1 from 18.5 to 15.9 kOhm, which lowers the gain, and
C1 from 100 to 140 pF with C2 at C1/40, which holds the zero and the upper pole where they were
against the crossover, so the peaking at the low-gain ends stays low. The model bench by hand
then gives 0.897 to 1.201 MHz and 0.94 dB at tt, 0.977 to 1.235 MHz and 1.00 dB at ss, and
0.744 to 1.169 MHz and 1.20 dB at ff. R1 alone at 0.87 of its value met the bandwidth but left
1.53 dB of peaking at ff's lower landing end, in a sweep of the parameter files with the
filter's parts scaled.

With C1 at 140 pF the hold follower left vtune 8.1 mV under holdref 2 us after hold at ss
(the pump bench by hand), against 3.24 mV with 100 pF, because it settles C1 with a time
constant of about 0.45 us. Its pair, mirror, tail resistor and enable switch are now 1.5 times
as wide at the same current density (about 225 uA at tt), and the pump bench's hold deck by hand
gives 1.45 mV (tt), 3.40 mV (ss) and 0.09 mV (ff), and 1.97 to 3.46 mV at three crossings.
