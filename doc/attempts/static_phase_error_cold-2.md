# static_phase_error_cold, attempt 2

The row runs the pump bench's fine rows at each corner's process with vdd at 1.14 V, vcc at
2.375 V and -40 C. Every figure comes from the pump bench or a deck built from it, run by hand
on the schematic.

## What the waveforms showed

A deck of the fine rows at the slow process, 1.14 V and -40 C with vcp at 0.6 V followed single
pulses of ±25, ±50 and ±200 ps with 12 cycles at zero offset each, against a deck with the same
rows and no pulses.

| pulse | its own cycle | all 12 cycles after it |
|---|---|---|
| +25 ps | -33.7 % | +0.00 fC |
| -25 ps | -37.7 % | -0.00 fC |
| +50 ps | -31.7 % | -0.01 fC |
| -50 ps | -40.2 % | -0.02 fC |
| +200 ps | -21.4 % | -0.01 fC |
| -200 ps | -17.4 % | -0.03 fC |

Nothing of a short pulse arrives after its own cycle here, so the bench's figure is the charge
that the loop sees, and the circuit is the fault. The charge that is missing grows to about
3 fC and then stays, which points at the pump node. After a 200 ps UP pulse the pump node was
still 64 mV above vcp when the switch opened (about 4 fC on an estimated 70 fF, handed to
vhold), because both halves of the 4 um switch have less than 0.6 V of gate drive at mid-rail.
The hold switch of the same size did not hold the pump node either. In every cycle, pulse or
not, the turn-off of the two current switches pulled the pump node 41 mV below vhold while the
hold switch was on, and the node came back to vcp 44 mV low when the loop-filter switch closed.
That gives the zero-offset charge of -1.7 fC a cycle.

## The change

The loop-filter switch and the hold switch were doubled to 8 um a side (the replica's thirds of
the switch with them), pbias got 6 pF instead of 2 pF, and ibias got 2 pF. At the slow process,
1.14 V and -40 C, levels 0.6 and 0.85 V only:

| design | static phase error |
|---|---|
| current cells | 34.9 ps (0.6 V) |
| switches at 8 um | 23.5 ps (worst of 0.6 and 0.85 V) |

The row's limit of 30 ps is met at the slow process on this step. vcp 0.35 V and the tt and ff
processes were not run on it.

Next: check the other levels and processes, and whether the larger switch costs the static
phase error at tt, which the mismatch samples add to.
