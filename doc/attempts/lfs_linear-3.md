# lfs_linear, attempt 3

This attempt worked on vhold, which the first cut let drift from vcp during a long
single-sided pulse, and then balanced the wider switches of attempt 2. Every figure comes from
the pump bench with the settle rows of attempt 2, run by hand on the schematic.

## Steps

Each step starts from the step that it names.

| step | change | corner, vcp | worst slope error | other figures |
|---|---|---|---|---|
| A | attempt 2 with 6 pF on vhold instead of 2 pF | ss, all levels | 4.60 % (0.35 V) | 0.85 V 3.81 %, 0.6 V 1.86 %, static phase error 2.8 ps |
| A | | tt, all levels | 3.26 % (0.35 V) | static phase error 11.7 ps |
| A | | ff, all levels | 3.53 % (0.35 V) | static phase error 16.2 ps |
| B | A with 12 pF on vhold | ss, 0.35 and 0.85 V | 8.75 % (0.35 V) | not kept |
| C | A with the loop-filter switch NMOS at 9 um (PMOS 8 um) | tt and ff, fine rows | | static phase error 3.5 ps (tt), 8.3 ps (ff) |
| D | C with the hold buffer's tail at 40 uA | ss, 0.35 V | 3.42 % | |
| E | C with the tail at 80 uA | ss, 0.35 V | 2.91 % | |
| F | D with the Miller capacitor at 0.2 pF | ss, 0.35 V | 1.92 % | rang at ff, not kept |
| G | F with a 200 uA sink | ss, 0.35 V | 3.12 % | vhold 4.7 mV low at 0.35 V |
| H | F with a 150 uA sink | ss 0.35 V, ff 0.85 V | 2.68 % (ss) | kept |
| I | D with a 200 uA sink | ss 0.35 V, ff 0.85 V | 3.87 % (ss) | not kept |

Step A cut the slope error at ss from 5.7 % to 3.8 % at vcp 0.85 V, and left vcp 0.35 V as
the worst level at every corner. The wider switches of attempt 2 had moved the zero-offset
charge negative at tt and ff (-0.9 fC and -1.4 fC at 0.6 V), which raised the static phase
error at tt from 8.3 to 11.7 ps, so step C widened the NMOS half of the loop-filter switch
alone. Each um of NMOS moved the zero-offset charge at 0.6 V by about +0.6 fC and each um of
PMOS by about -0.6 fC. A narrower hold switch moved it positive as well, but unevenly over
the levels (9.6 ps at tt with 6 um).

At vcp 0.35 V vhold's idle offset was largest, and the hold buffer, whose NMOS input pair
leaves its tail little headroom there, was the suspect. Steps D to H made it faster. With the
0.2 pF Miller capacitor and the first cut's 100 uA sink (step F), vhold rang about vcp for
30 ns after a 1.2 ns pulse at ff, longer than the bench's four settle cycles. A 150 uA sink
halved the swing of the ringing, and 200 uA (step G) damped it further but cost the offset at
0.35 V.

## Result

The cells of step H, with the pump bench run by hand at each corner:

| corner | UP slope, worst level | DN slope, worst level | slopes apart | lines apart | static phase error |
|---|---|---|---|---|---|
| tt | -4.20 % (0.35 V) | -2.95 % (0.35 V) | 1.29 % | 2.0 ps | 2.9 ps |
| ss | -4.59 % (0.85 V) | -4.49 % (0.85 V) | 1.09 % | 2.4 ps | 11.2 ps |
| ff | -3.26 % (0.35 V) | -1.72 % (0.85 V) | 1.72 % | 4.3 ps | 7.7 ps |

A deck at tt with vcp at 0.35 V followed pulses of ±1.2 and ±0.4 ns with 12 cycles at zero
offset each, against the same deck without the pulses. Cycles 5 to 12 after a pulse added at
most 0.07 fC, so the bench's four settle rows hold the late part with these cells too.

With the deliberate test bug tests/faults/lfs_undelayed.patch applied to a copy of these cells,
the bench at tt puts the two lines 190 to 222 ps apart over the levels and the slopes up to
9.2 % short, against 2.0 ps and 4.2 % without it, so the bug fails the row on its line rule
alone.

The row is still unmet, at 4.6 % against 3 %. The two lines now agree within 4.3 ps and their
slopes within 1.7 % at every corner, so what remains is a gain error common to both sides. At
ss, steps C to H together gained 1.9 points at 0.35 V and lost 0.8 at 0.85 V, where vhold now
idles 2.7 mV above vcp.

What remains follows from the pump node's capacitance (an estimated 80 fF with the wider
switches) against C2 (2.5 pF). vcp steps by about 35 mV during a 1.2 ns pulse, vhold can't
follow a step that fast, and the pump node brings the difference back when the switch closes,
an estimated 3 % of the pulse. Step A removed most of the part that came from vhold's own
drift.

Next: cut the pump node's capacitance (the dummies and the current switches are about 40 % of
the device width on it), or keep the pump node off vhold until vhold has caught up with vcp. A
larger C2 would also reduce the step, but it is part of the filter and moves the loop's poles.
