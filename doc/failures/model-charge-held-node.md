# Pump charge run started with UP on

The model bench's charge run drives the pump from the PFD on transistors into the filter, held
at 0.6 V through a resistor. At ss the operating point settles with the PFD's UP output high,
so the pump's full 64 uA flows into the held node before the first edge. Held through 1 MOhm,
vcp started at 1.13 V, the UP source had no headroom, and the run reported -22 fC at zero
offset and an UP-side slope of 26 uA, which the model rejected as a charge of the wrong sign.
Held through 10 kOhm, vcp started at 1.24 V and was still at 0.89 V after 20 ns, and the run
reported +19 fC at zero offset. The waveforms showed both. The filter's nodes are now set to
0.6 V for the operating point (.ic), the hold is 10 kOhm, and five aligned cycles lead the
offsets. At ss the charge at zero offset is then 2.4 fC and the two slopes are 58 and 60 uA.
