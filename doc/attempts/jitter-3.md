# jitter, attempt 3

Change: cpbias now filters the gates of its output groups. A copy of the core current (13 units,
about 10 uA) is mirrored 1:14 into a PMOS diode of 208 output units, and the output groups take
their gates from that diode through 2 MOhm of rppd with 5 pF of cap_cmim to vdd (corner near
16 kHz). A transmission gate shorts the resistor while en is low and for 0.5 us after en rises
at tt (0.4 to 0.65 us over the corners), timed by 500 kOhm and 2 pF driven from en and two
inverters. A second start-up kick pulls the diode down while node_a is low. The diode and every
output group have an rppd source resistor that drops 0.15 V, and their units are 1 um by 1 um
instead of 2 um by 2 um. The core, its amplifier and the trim switches are as before, and the
base stays at 29 units, so code 4 still gives 33 units.

Run: the model bench at each corner (`signoff sim signoff/nahir.toml model --corner CORNER`) on
a copy of the tree at commit ad7c4e1 with this cpbias. The block runs are on the schematics and
the figures are estimates.

| corner | jitter_ps | pump | MASH (folded part) | filter | oscillator | reference |
|---|---|---|---|---|---|---|
| tt | 0.85 | 0.79 | 0.27 (0.24) | 0.14 | 0.07 | 0.06 |
| ss | 1.09 | 0.93 | 0.51 (0.51) | 0.19 | 0.11 | 0.06 |
| ff | 0.72 | 0.67 | 0.23 (0.14) | 0.11 | 0.05 | 0.06 |

Before this change CI's run (commit 517e6fa) gave 1.59 ps at tt with 1.56 ps from the pump,
2.25 ps at ss with 2.17 ps from the pump, and 1.25 ps at ff with 1.22 ps from the pump.

| figure | tt | ss | ff | before (tt, ss, ff) |
|---|---|---|---|---|
| bw_min_mhz | 0.875 | 0.943 | 0.779 | 0.881, 0.975, 0.749 |
| bw_max_mhz | 1.152 | 1.226 | 1.197 | 1.158, 1.261, 1.153 |
| peaking_db | 1.10 | 0.94 | 1.35 | 1.09, 0.97, 1.39 |
| lock_time_us | 30.7 | 32.6 | 29.8 | 30.7, 32.6, 29.8 |
| frac_spur_dbc | -60.1 | -55.8 | -66.2 | -60.0, -55.8, -66.3 |

The pump's noise density into vcp fell as follows (A/rtHz, from the model bench's pump noise
deck, UP on and DN on).

| corner | UP, 100 kHz | UP, 1 MHz | DN, 100 kHz | DN, 1 MHz |
|---|---|---|---|---|
| tt | 3.05e-11 (5.60e-11) | 1.50e-11 (3.35e-11) | 2.12e-11 (5.17e-11) | 0.94e-11 (3.14e-11) |
| ss | 2.66e-11 (5.80e-11) | 1.41e-11 (3.50e-11) | 1.80e-11 (5.47e-11) | 0.86e-11 (3.31e-11) |
| ff | 3.47e-11 (5.61e-11) | 1.59e-11 (3.28e-11) | 2.47e-11 (5.09e-11) | 1.01e-11 (3.05e-11) |

The figures in parentheses are CI's run before the change. At 1 MHz the UP figure at tt equals
the 1.5e-11 A/rtHz that cpsw gave with an ideal bias current in the first attempt. The rest is
mostly cpsw's own noise. At tt cpsw gives 87 % of the noise power at 100 kHz and 92 % at 1 MHz,
about 80 % from its replica branch and its NMOS diode. cpbias gives 13 % at 100 kHz, led by its
filter resistor (5 %) and the output base with its source resistor (3 %), and 8 % at 1 MHz,
nearly all from the output base. Below the filter's corner cpbias still gives about two thirds
of the power at 10 kHz, mostly from its amplifier and the copy stage. ss shows the same split.

ibias was measured from en on a deck of cpbias into cpsw with DN on into vcp held at 0.6 V,
against the current at the operating point with en high. A cold start ramps vdd and en together
in 1 ns, as the loop bench's transistor run does, and a warm start raises en at 100 ns with vdd
already on, as the settling run does.

| corner | Icp (DN, code 4), before | after | 1 % settling, cold, before | after | warm, before | after |
|---|---|---|---|---|---|---|
| tt | 74.3 uA | 73.8 uA | 125 ns | 129 ns | 163 ns | 117 ns |
| ss | 64.3 uA | 62.3 uA | 214 ns | 204 ns | 179 ns | 191 ns |
| ff | 86.2 uA | 89.3 uA | 88 ns | 101 ns | not within 1 % by 4 us | 81 ns |
| ss, 1.14 V, -40 C | 63.9 uA | 58.8 uA | 102 ns | 127 ns | not within 1 % by 4 us | 110 ns |
| ff, 1.14 V, 125 C | 82.7 uA | 84.5 uA | 184 ns | 131 ns | 163 ns | 120 ns |

The old bias reached its operating point after a cold start at every corner, but after a warm
start it stayed 2.7 to 4.7 % above it at ff and 3.7 to 4.3 % below it at ss with -40 C for the
whole 4 us. The new bias reaches its operating point after both starts at every corner run. Icp
at ss with -40 C is 8 % lower than before, so the spread of Icp over the corners grows. From
80 ns after a cold start on, the new pump current differs from the old one by at most 3.8 % at
tt, 6.6 % at ss and 1.3 % at ff. Before that the new bias is slower at ss. It reaches 69 % of
its final current 60 ns after a cold start, where the old one reached 92 %, and it is 3 % high
at 120 ns, where the old one was 3 % low. Both starts run into the loop bench's 100 ns
transistor run, which was not run with this cpbias.

The bypass opens 515 ns after en at tt, 642 ns at ss and 405 ns at ff. Its charge moves ibias by
less than 0.1 % at tt and ss. cpbias now draws 206 uA from vdd at tt (52 uA before), about
140 uA of it in the output diode.

The pump bench at tt and ss (`signoff sim signoff/nahir.toml pump --corner CORNER`, on the same
copy, and on a second copy with the old cpbias) gives the same static phase error as before,
8.31 ps at tt and 24.08 ps at ss, with 16.68 ps and 34.93 ps at 1.14 V and -40 C. Note that the
bench's static decks bias cpsw from a fixed 25 uA source, so these figures do not depend on
cpbias. Its trim deck does use cpbias.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Icp at tt (uA) | 65.32 | 67.38 | 69.44 | 71.49 | 73.53 | 75.58 | 77.62 | 79.65 |
| before | 65.78 | 67.83 | 69.88 | 71.92 | 73.96 | 76.00 | 78.03 | 80.05 |
| Icp at ss (uA) | 55.09 | 56.82 | 58.54 | 60.26 | 61.97 | 63.69 | 65.40 | 67.11 |
| before | 56.90 | 58.67 | 60.44 | 62.20 | 63.96 | 65.71 | 67.47 | 69.22 |

The steps stay at 2.8 % of the code-4 current. The model's balance in fractional mode, which
comes from the charge run with cpbias in place, is 13.3 ps at tt, 12.0 ps at ss and 9.2 ps at
ff, against 13.4, 11.6 and 9.6 ps in CI's run.

The row is met at every corner in these runs, with cpsw as at commit ad7c4e1. Icp moved by
-0.6 % at tt, -3.1 % at ss and +3.6 % at ff, so Icp times R tracks a little less well than
before, and the bandwidth rows keep their margins. The next step is the loop bench at each
corner with this bias, for the transistor run's count, sign and agreement and for the settling
run, none of which was run.
