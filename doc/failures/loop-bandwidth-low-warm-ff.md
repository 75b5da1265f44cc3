# Loop bandwidth under its row at ff's lower landing ends, once warmed

With the filter re-centred (R1 15.9 kOhm, C1 140 pF, C2 3.5 pF), the model bench gave a least
bandwidth of 0.744 MHz at ff (CI's run of a1d54e0), at band 18's lower landing end at vtune
0.406 V. Two of the bench's inputs hid that the loop is slower there.

- The tuning curves are read 5 to 10 ns after the oscillator starts, before the varactor gates
  and the ladder taps settle. Near 0.4 V the early reading is above the settled gain: at ff,
  band 24 and amp code 9, a vtune step from 0.375 to 0.425 V settles at 71.6 MHz/V where the
  curve's chord reads 78.2 MHz/V (ratio 0.916), while around 0.6 V the step settles 2 % above
  the chord.
- The landing ends were evaluated on the corner's own curves only, at -40 C for ff. The band
  search there ends with the codes held, and warming to 125 C raises the band (4.85 MHz at band
  24), so the loop relocks lower in vtune, where the varactors' curves, which move up in vtune
  as they warm, have even less gain.

The model bench with both inputs measured (the settled ratio at 0.4 and 0.6 V, and the lower
landing end of the three slowest bands run again at 125 C) gave 0.652 MHz at ff's own
temperature and 0.549 MHz at 125 C, at band 24 and vtune 0.395 V (59.9 MHz/V), against 0.7 MHz
(the model bench at ff by hand on the cell as it was, the far end's runs by hand on its block
runs).

## Cause

The varactor ladder hangs from vcc through a resistor, so its taps stand higher at ff's 2.625 V:
at -40 C band 18 read 77.6 MHz/V from 0.35 to 0.4 V at vcc 2.625 V and 89.4 MHz/V at 2.5 V, its
curve about 35 mV higher in vtune. Warming moves it another 25 mV or so (66.4 MHz/V there at
125 C). The lowest section's lower flank then falls inside the landing range, which reaches
down to 0.39 to 0.45 V at every corner.

## Fix

The ladder's bottom resistor went from 24.5 to 21.7 kOhm and its top one from 59.5 to 62.3
kOhm, which lowers every tap by about 55 mV at the same current (vgate1 0.92, vgate2 1.07,
vgate3 1.26 V at tt). At ff and 125 C band 18 then reads 82.0 MHz/V from 0.35 to 0.4 V and
98.0 MHz/V from 0.4 to 0.45 V (early readings, the oscillator decks of the model bench by
hand). The upper end gives up gain at ss, where the curve stands lowest: band 8 reads
83.0 MHz/V from 0.75 to 0.8 V against 100.8 before.

The model bench by hand on the changed cell gave 0.893 to 1.237 MHz at tt, 0.790 to 1.266 MHz
at ss and 0.807 to 1.221 MHz at ff, with 0.856 MHz at ff's far end at 125 C and at most
1.14 dB of peaking. Shifts of 25 and 40 mV were read the same way: at ff and 125 C they gave
88.0 and 93.4 MHz/V from 0.4 to 0.45 V, against 98.0 for 55 mV, and ss's band 8 from 0.75 to
0.8 V read 93.2 and 86.6 MHz/V.
