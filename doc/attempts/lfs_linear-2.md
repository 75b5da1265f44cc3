# lfs_linear, attempt 2

This attempt first checked the measurement and then widened the switches on the pump node.
Every figure comes from the pump bench or a deck built from it, run by hand on the schematic.

## The measurement

A deck of the bench at ss with vcp at 0.6 V followed single pulses of ±1.2 ns and ±50 ps with 20
cycles at zero offset each, and a second deck with the same rows and no pulses gave the
baseline. The charge of a pulse is the first deck's charge less the baseline's, cycle by cycle,
with the charge on the pump's own capacitance at vcp added as in the bench. The same was done
at vcp 0.85 V with ±1.2 ns and ±0.4 ns and 8 cycles after each pulse.

| vcp | pulse | its own cycle | next cycle | cycles 2 to 5 | later | all cycles |
|---|---|---|---|---|---|---|
| 0.6 V | +1.2 ns | -6.15 % | +0.73 fC | +1.60 fC | -0.03 fC | -3.62 % |
| 0.6 V | -1.2 ns | -4.64 % | -0.66 fC | -1.64 fC | +0.12 fC | -2.25 % |
| 0.6 V | +50 ps | -8.34 % | +0.02 fC | +0.05 fC | -0.04 fC | -7.44 % |
| 0.6 V | -50 ps | -11.34 % | +0.01 fC | -0.07 fC | -0.01 fC | -9.48 % |
| 0.85 V | +1.2 ns | -8.35 % | +0.40 fC | +2.11 fC | +0.89 fC | -4.73 % |
| 0.85 V | -1.2 ns | -6.57 % | -0.11 fC | -1.47 fC | -0.45 fC | -4.41 % |
| 0.85 V | +0.4 ns | -7.72 % | 0.00 fC | +0.45 fC | +0.13 fC | -5.87 % |
| 0.85 V | -0.4 ns | -7.18 % | -0.03 fC | -0.66 fC | -0.24 fC | -4.22 % |

The percentages are the charge less Icp times the offset, over Icp times the offset. At 0.6 V
about 2.5 % of a 1.2 ns pulse reaches vcp in the five cycles after its own, nearly all of it in
the first four, so the bench's one-cycle charge was not the charge that the loop sees. At
0.85 V charge kept arriving after the fifth cycle (0.9 fC), part of which may be the change of
the zero-offset charge with vcp while vcp is still displaced. The waveforms show where it comes
from:

- During a 1.2 ns UP pulse the idle DN current (76 uA) is drawn from vhold alone, and vcp rises
  by about 35 mV on C2. When the switch closes, vhold is 60 mV below vcp, and the pump node
  (an estimated 70 fF) brings that back to vcp as about 4 fC against the pulse.
- The hold buffer then overshoots by 14 mV over the next 30 ns. At each of the next overlaps the
  pump node is charged to vhold and returned to vcp, which gives back part of that charge.
- The pump node is 160 mV above vcp while one current flows, because of the switch's
  resistance. It is still 20 to 30 mV off when the switch opens, and that charge goes to vhold.
- The step of the UP source's drain kicks its gate (pbias) by 1 mV at 0.6 V and by 2.5 mV at
  0.85 V, which cuts the UP current by an estimated 1.3 % and 3 % for the rest of the pulse.

The bench now follows each slope row with four cycles at zero offset and adds their charge,
less the mean of the zero rows, to the slope row. The fine rows keep one cycle each, because
the late part of a 50 ps pulse was under 0.1 fC (1.3 ps of Icp). With the cells unchanged the
mended bench gives at ss:

| vcp | UP slope | DN slope | lines apart |
|---|---|---|---|
| 0.35 V | -3.74 % | -2.57 % | 3.0 ps |
| 0.6 V | -3.77 % | -1.37 % | 12.5 ps |
| 0.85 V | -6.02 % | -5.37 % | 1.0 ps |

The bench's figure was therefore partly wrong, but the circuit still misses the table by
itself.

## The circuit

The loop-filter switch and the hold switch were doubled to 8 um a side, so that the pump node
settles faster, and the replica's thirds of the switch grew with them. pbias got 6 pF instead of
2 pF and ibias got 2 pF, against the kicks of the sources' drains. Run at ss on the mended bench
(levels 0.6 and 0.85 V only):

| vcp | UP slope | DN slope | lines apart |
|---|---|---|---|
| 0.6 V | -3.49 % | -2.76 % | 0.5 ps |
| 0.85 V | -5.18 % | -5.68 % | 1.5 ps |

The static phase error at ss fell from 24.1 ps to 3.1 ps at these levels, and the two lines
came within 1.5 ps of each other. tt and ff were not run on this step. The slope at 0.85 V was
still 5.7 % short. vhold kept its 2 pF, so the drop of vhold during a long pulse was left as it
was in the first cut.

Next: make vhold's capacitance larger, so the dumped current moves it less.
