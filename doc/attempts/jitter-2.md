# jitter, attempt 2

Change: every PMOS mirror group in cpbias (both core branches and the four output groups) got an
rppd source resistor that drops 0.15 V, about 16 kOhm for a core branch and 6.8 kOhm for the
31-unit output base. The base grew from 29 to 31 units, because the degeneration moved the core
gate from 0.745 V to 0.58 V, which unbalanced the amplifier's mirror and lowered Icp by 6.6 %.
Nothing else changed.

Run: the model bench at tt and ss (`signoff sim signoff/nahir.toml model --corner CORNER`) on a
copy of the tree at commit ad7c4e1 with this cpbias. ff was not run. The block runs are on the
schematics and the figures are estimates.

| corner | jitter_ps | pump | MASH (folded part) | filter | oscillator | reference |
|---|---|---|---|---|---|---|
| tt | 1.39 | 1.35 | 0.26 (0.24) | 0.14 | 0.07 | 0.06 |
| ss | 1.95 | 1.87 | 0.52 (0.51) | 0.19 | 0.11 | 0.06 |

The loop figures were bw_min 0.864 MHz, bw_max 1.136 MHz and peaking 1.10 dB at tt, and
0.959 MHz, 1.238 MHz and 0.95 dB at ss. Icp at code 4 was 73.0 uA at tt (74.3 uA before).

The pump's noise density with UP on (the model bench's pump noise deck, with each device's share
read from the same .noise run) fell from 5.60e-11 to 5.04e-11 A/rtHz at 100 kHz and from
3.35e-11 to 2.68e-11 A/rtHz at 1 MHz at tt, and from 5.80e-11 to 5.31e-11 and from 3.50e-11 to
2.67e-11 A/rtHz at ss. At tt the core PMOS branch that was the largest share (32 % of the noise
power at 1 MHz) fell to 4 %, although its new source resistor adds 8 %. cpbias still gave 72 %
of the power at 1 MHz and 68 % at 100 kHz, and its amplifier alone 43 % and 58 %. Degeneration
cannot reach the amplifier, because its input noise moves the core current through R2 whatever
the mirrors do. At tt ibias settled to within 1 % of its operating point 137 ns after a cold
start and 136 ns after en rose, against 125 ns and 163 ns before.

Two ways to quiet the amplifier were tried on that noise deck alone and dropped. Wider input
pairs, longer loads and a larger tail moved Icp to between 1.6 and 2.7 times nominal through the
amplifier's systematic offset. Source resistors in the amplifier's own mirror removed the
mirror's noise but slowed the start at ss to 616 ns. A low-pass between the core gate and the
output gates stalled the start-up (failure note "Bias filter charged by the core amplifier").

The row is met at tt and missed at ss, where the pump still gives 1.87 ps of 1.95 ps.
Degeneration lowers the noise density by a fifth to a quarter at 1 MHz and by less than a tenth
at 100 kHz, which is not enough there. The next step is a low-pass on the output gates that is
charged by its own diode stage.
