# Pump node unsettled when the switch opens after a single-sided pulse

At the slow process, 1.14 V and -40 C a single-sided pulse leaves the pump node tens of mV off
vcp, and it comes back with a time constant of about 0.35 ns. The loop-filter switch opened 0.55
ns after the later current had turned on. At vcp 0.6 V the pump node was still 4.9 mV above vcp
at the opening after a 50 ps UP-first pulse, against 0.5 mV in a zero row, and the hold switch
handed that charge to vhold. Every single-sided pulse from 50 ps to 1.2 ns lost 0.2 to 0.7 fC
against the zero rows, at every length and not only the short ones, so each side's line was
shifted more than bent and the lines crossed zero 12.2 ps apart.

A slow-stage NMOS 2.4 um long instead of the lines' 1.6 um opened the switch 0.68 ns after the
later current at the slow process and -40 C, and the lines came within 8.8 ps of each other with
the resistor on the hold buffer's decap as well. The same stage is slower still at 125 C,
though. At ss and vcp 0.85 V the switch then opened 0.96 ns after the later current, as the
currents were turning off, and 1.03 fC passed it at zero offset. At ff it moved the second zero
row at 0.6 V from -0.58 to -0.63 fC.

The opening can't be delayed by much more than it is, so the pump node's settling at 1.14 V and
-40 C has to be made faster instead.
