# static_phase_error, attempt 3

The sign-off's sample 20 at tt (seed 20, the kit's mismatch libraries) gave the worst static
phase error of the second attempt, 36.99 ps at vcp 0.6 V. Its run folder was rebuilt by hand
with the header that signoff writes for that seed and the bench's own run.sh, which gave the
same 36.99 ps, and its offset deck at 0.6 V was run again with the pump's nodes written out. A
deck without mismatch (the tt header without the mismatch libraries) was run beside it.

## Where the charge enters

The charge of the zero row at 0.6 V, split by the integral of the current into vcp, in fC. The
turn-on ends 0.15 ns after the later switch gate crosses half of vdd, and the opening and the
closing run from 0.05 ns before the switch control crosses half of vdd to 0.3 and 0.35 ns after.

| run | turn-on | both on, switch closed | opening | open | closing | total |
|---|---|---|---|---|---|---|
| sample 20 | -2.38 | -0.42 | -1.20 | 0.45 | 1.00 | -2.61 |
| no mismatch | -0.24 | -0.45 | -1.04 | 0.37 | 1.19 | -0.13 |

Of the difference of -2.48 fC, -2.14 fC enters during the currents' turn-on. The both-on time
before the opening carries the same charge in both runs, although sample 20's UP source is
1.0 % stronger than its DN source, and the opening and closing differ by 0.35 fC together. The
turn-on charge is a timing skew:

| lead of UP over DN at zero offset | sample 20 | no mismatch | difference |
|---|---|---|---|
| at the pump's up and dn pins | -17.3 ps | -3.0 ps | -14.3 ps |
| at the switch gates (upd_b against dnd, half of vdd) | 37.8 ps | 63.9 ps | -26.1 ps |

About 14 ps of sample 20's error therefore comes from the PFD's own mismatch and about 12 ps
from the pump's delay lines, and the small-offset gain (about 70 uA against an Icp of 77 uA
between 0 and 50 ps) stretches the rest. The bench's measurement is sound. The premise that the
current mismatch passes for longer since the switch was retimed (P3 in the review of the
PFD-and-pump revision) does not hold for this sample. The regression from the 2.9 to 18.1 ps of
the first cut's samples coincides with the pump decks being driven by the PFD, which adds the
PFD's mismatch to each sample.

## Switch opened from a short tap

The switch control's middle stage was made a NAND of the slow stage's output and the NAND of
upd and dnd, so that the switch opens four gates after the later drive and still closes one
line delay after both stop. Run by hand on the schematic without mismatch:

| figure | before | short tap |
|---|---|---|
| opening after the later current, tt, 0.6 V | 0.48 ns | 0.24 ns |
| closing after the currents stop, tt, 0.6 V | 0.56 ns | 0.60 ns |
| lfs_blocked_fc at tt, 0.6 V (first, second zero row) | -0.24, -0.27 | -0.01, -0.05 |
| lfs_blocked_fc at ss, worst level and row | 0.549 | 0.34 (0.6 V) |
| lfs_blocked_fc at ff, worst level and row | 0.577 | 0.53 (0.6 V) |
| cold_pump_side_offset_ps at ss, 1.14 V and -40 C | 12.18 | 23.67 (0.6 V) |

The first mismatch runs of the tap put its two new devices inside the switch control, which gave
every later device (the switch drivers, the loop-filter switch and the hold switch) a new
mismatch draw, so they compared different samples. With the tap's devices listed last on the
kept cell (the fourth attempt record for lfs_blocked), every other device keeps its draw. The
zero crossing of the worst samples at their worst levels, in ps, each level's offset deck run by
hand with the sample's header:

| sample, vcp | kept cell | with the tap |
|---|---|---|
| 3, 0.35 V | 27.23 | 18.53 |
| 9, 0.35 V | 27.20 | 21.57 |
| 11, 0.35 V | -26.60 | -19.43 |
| 19, 0.85 V | -28.10 | -18.27 |
| 20, 0.35 V | 29.47 | 23.05 |
| 20, 0.6 V | 36.94 | 32.68 |
| 20, 0.85 V | 30.00 | 28.86 |

The other levels of samples 3, 9, 11 and 19 were not run with the tap. In sample 11 at 0.35 V the
both-on time before the opening carries 0.14 fC against -0.45 fC without mismatch, although its
UP source is 0.5 % weaker than its DN source in the static deck, so it is the currents' settling
after the turn-on, not their static mismatch, that reaches vcp there, and the tap cuts it. In
sample 20 the turn-on skew dominates, and the tap leaves it over 30 ps. At ss, 1.14 V and -40 C
the tap opened the switch before the pump node had settled after a single-sided pulse and
doubled the distance between the two sides' lines (the note on the switch opened from a short
tap in the cold). The tap was therefore not kept.

## Samples on the kept cell

The cell kept by the fourth attempt record for lfs_blocked, whose new resistor is listed last so
that the other devices keep their draws, gives 0.90 to 36.94 ps over the 20 samples, with
sample 20 over 30 ps and four more over 24 ps, as before (the section Mismatch of "Charge pump,
loop-filter switch, bias and filter"). Fitted over the samples, the PFD's lead at the pump's
pins alone explains 33 to 37 % of the variance of the zero crossing at each level and the delay
lines' lead 18 to 24 %, and the static current mismatch none.

## Result

Not met. Sample 20 stays over 30 ps with either switch control, because most of its charge is a
timing skew of the currents' turn-on, shared between the PFD and the pump's delay lines, and an
early current's charge must reach vcp. The samples over 24 ps whose charge enters while both
currents settle (3, 9, 11 and 19) come under 24 ps at their worst levels with the tap, but the
tap fails cold_side_offset at ss.

Next: open the switch sooner at tt and at the hot corners, but no sooner than now at the slow
process in the cold, where the pump node settles slowest, and run the 20 samples and the cold
decks with it. Take the PFD's UP and DN paths into the mismatch budget of the architecture's
static phase error table (its 10 ps share), and cut the delay lines' timing mismatch further.
The bench prints pump_input_skew_ps and pump_drive_skew_ps for every sample, which separate the
two.
