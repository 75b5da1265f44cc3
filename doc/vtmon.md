# Vtune window comparator

vtmon raises low while vtune is below 0.35 V and high while vtune is above 0.85 V. The logic's
lock detect needs both flags clear to declare lock, and drops lock only when a flag stays set
longer than a 0.2-cycle phase step's excursion (the design review's R21 and R33). The cell runs
from vdd and takes its thresholds from cpbias's holdref, the bandgap-derived 0.6 V that also
sets the filter's hold level.

A small loop holds the middle tap of an rppd ladder at vref. An NMOS pair compares the tap with
vref and drives a PMOS pass device into the top of the ladder, and a Miller capacitor from the
pass gate to the top tap keeps the loop overdamped. The ladder has 17 units of about 20 kOhm
(2.5 uA), with 5 units from the top tap (0.85 V) to the middle tap (0.6 V), 5 units to the low
tap (0.35 V) and 7 units to ground. The two thresholds are therefore 17/12 and 7/12 of vref, and
they follow the bandgap level and no absolute resistance. vref sees one gate.

vtune reaches both comparators through 150 kOhm of rppd. A differential pair fed 4.2 GHz ripple
on its gate rectifies it, because its common source can't follow, and the flag then trips 30 mV
or more early (doc/failures/vtmon-ripple-rectification.md). The resistor, its body capacitance
and the two gates form a low-pass with its corner near 50 MHz, so 0.6 V peak to peak at 4.2 GHz
on vtune leaves 7 mV at the gates and their mean follows vtune.

The high comparator is an NMOS pair (the 0.85 V level leaves room under it) and the low
comparator a PMOS pair with its well at its source (0.35 V is too low for an NMOS pair). Each
pair runs on 1 uA into a current mirror. vtune drives the diode side of the mirror, whose node
moves by under 0.2 V, and the tap drives the output side, which swings rail to rail. The output
node carries 0.2 pF, which the pair charges at 1 uA, so the pump's per-cycle ripple is averaged
out and a 0.2 V step reaches the flag in 56 to 179 ns. A second stage, a copy of the mirror's
diode against half the tail current, trips where the pair balances, and one or two inverters
give CMOS levels. The flag steers a small current from a long device between the two sides of
each mirror, which gives 8 to 14 mV of hysteresis.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, gnd | supply | 1.14 to 1.26 V | the cell's only supply, the logic's vdd |
| vtune | in | 0 to vdd | the loop filter's output, gate load only (see below) |
| vref | in | 0.6 V | cpbias's holdref, one gate |
| low | out | 1.2 V CMOS | high while vtune is below 0.35 V |
| high | out | 1.2 V CMOS | high while vtune is above 0.85 V |

In the top (blocks/top/nahir.sp) vref is holdref, and the flags are the IP's ports vtune_low and
vtune_high, which go to the logic's synchronisers. holdref is zero while cpbias is disabled, so
both thresholds are then zero and high is set. When holdref steps to 0.6 V, the middle tap
follows within 1 mV about 0.4 us later, so the flags are valid once cpbias has settled, which
the bias wait before the band search already covers.

## Loads on vtune and vref

vtune sees the input resistor's body and, through it, the two gates. The charge of a 0.2 V step
gives 39 fF over the corners, against the filter's C3 of 1 pF and the varactor load of about 1
pF, so the filter's third pole moves by about 2 %. There is no DC path, and the bench reads at
most 6.3 pA into vtune at 0.2, 0.6 and 1.0 V (gate leakage, highest at 125 C). When a flag
switches after a step, the comparator puts at most 0.38 fC into vtune over the next 1.9 us (the
charge after the step's first 30 ns). On the 2 pF of vtune that is under 0.2 mV, so the
comparator does not kick the loop.

vref takes under 1.9 pA. Behind cpbias's 60 kOhm and 1 pF it moves by under 0.15 mV while the
flags switch.

While vdd rises with the filter and cpbias already settled, as at the start of the loop bench's
transistor deck, the pairs' channels give up charge as their sources rise from ground. With vdd
ramped in 1 ns at tt, holdref moves by up to 9.9 mV (2.8 mV after 100 ns), vtune by up to 4.9 mV
with 1 pF on it (0.9 mV after 100 ns), vcp by 1.4 mV and cp_ibias by 15 uV. On the chip holdref
is zero while vdd rises, because the sequencer enables cpbias later, so this appears only in
such a deck. Smaller pairs cut it by three to four times but nearly double the high threshold's
spread from mismatch (doc/failures/vtmon-power-up-charge.md).

## Figures

The thresholds come from vtune ramped at 2.5 mV/us through each threshold and back (a ramp at
half that rate moves them by under 1 mV at tt). The delays run from a 0.2 V step of vtune (from
0.1 V on one side of the threshold to 0.1 V on the other, 1 ns edge) to the flag at half the
supply. The figures below are from `signoff sim signoff/nahir.toml vtmon --corner CORNER` on the
present cell for tt, ss and ff, and from `CORNER=CORNER bash benches/vtmon/run.sh` for the two
crossings.

| figure | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| low rising threshold (V) | 0.3553 | 0.3564 | 0.3544 | 0.3562 | 0.3548 |
| low falling threshold (V) | 0.3441 | 0.3428 | 0.3451 | 0.3433 | 0.3431 |
| high rising threshold (V) | 0.8549 | 0.8555 | 0.8551 | 0.8536 | 0.8569 |
| high falling threshold (V) | 0.8449 | 0.8444 | 0.8450 | 0.8455 | 0.8441 |
| low hysteresis (mV) | 11.20 | 13.56 | 9.35 | 12.95 | 11.77 |
| high hysteresis (mV) | 10.01 | 11.11 | 10.10 | 8.15 | 12.76 |
| delay, low sets (ns) | 126.5 | 179.0 | 87.3 | 160.8 | 114.1 |
| delay, low clears (ns) | 81.2 | 107.4 | 56.3 | 124.2 | 57.0 |
| delay, high sets (ns) | 92.6 | 106.3 | 81.1 | 101.6 | 73.4 |
| delay, high clears (ns) | 101.7 | 127.6 | 76.4 | 159.6 | 68.7 |
| largest charge into vtune after a step (fC) | 0.3296 | 0.3244 | 0.3294 | 0.2504 | 0.3764 |
| vtune load (fF) | 39.3 | 39.3 | 38.7 | 39.5 | 39.3 |
| ripple cases that set a flag | 0 | 0 | 0 | 0 | 0 |
| supply current (uA) | 9.34 | 8.08 | 11.14 | 7.29 | 10.79 |
| DC current into vtune (pA) | 1.15 | 0.57 | 2.31 | 0.32 | 6.30 |
| DC current into vref (pA) | 0.44 | 0.18 | 0.94 | 0.13 | 1.87 |
| vref disturbance during the steps (mV) | 0.126 | 0.098 | 0.106 | 0.058 | 0.140 |

At the other two crossings, run by hand, the worst threshold is 6.84 mV from its level
(ss_fast_passives) and 5.29 mV (ff_slow_passives), the longest delay 0.134 and 0.117 us, the
largest charge after a step 0.33 fC, and the supply current 9.64 and 9.29 uA.

The logic and the loop model should take low as set below 0.3428 to 0.3451 V and clear above
0.3544 to 0.3564 V, and high as set above 0.8536 to 0.8569 V and clear below 0.8441 to 0.8455 V
(the spread over the seven runs), and a delay of up to 0.18 us from a step of 0.2 V. A smaller
step, or a slow drift past a threshold, takes longer, because the pair's output then charges
with only part of its tail current. The loop model takes the four thresholds of its corner from
this bench's deck, which the model bench runs without the ripple cases, and a first-order time
constant fitted to the slowest of the four steps (the keys vtmon_low_set to vtmon_response).

Every ripple case left both flags clear at every corner and crossing run: 0.3 V amplitude at 4.2
GHz and 20 mV amplitude at 150 MHz, each around 0.6 V and 30 mV inside each threshold (0.38 and
0.82 V), for 1 us.

Mismatch is not in the rows. In 20 samples at tt (the kit's mos_tt_mismatch and res_typ_mismatch
sections in the header, seeds 1 to 20, the ramps of the deck alone) the standard deviation of
each threshold was 4.5 to 4.6 mV for low and 7.2 mV for high. The high threshold spread from
0.834 to 0.873 V over the samples, so a part can miss 0.85 V by a little more than 20 mV. Its
two pairs set it, the loop's pair through the ratio 17/12.

The cell draws 7.3 to 11.1 uA from vdd. The bias is a 900 kOhm rppd into an NMOS diode, so the
current follows vdd and the res corner.

## vtmon bench

You run benches/vtmon/run.sh with CORNER set (tt, ss, ff, ss_cold or ff_hot_low), or through
`signoff sim`. It works in build/bench/vtmon/CORNER, copies benches/vtmon/vtmon.sp there and
runs it once. The deck includes header.spice and cells.spice from its folder, so once the bench
has written them you can also run it by hand there with `ngspice -b vtmon.sp`. Its thresholds,
step, ramp rate and ripple are .param lines at its top. vtune is driven as a DC level, a PWL
move and a sine in series, and vref through 60 kOhm and 1 pF as cpbias gives it. The script
fails on any ngspice error or failed measure, and on any value missing or printed twice.

| figure | meaning |
|---|---|
| low_rise_threshold_v, low_fall_threshold_v | vtune where low clears on the way up and sets on the way down |
| high_rise_threshold_v, high_fall_threshold_v | vtune where high sets on the way up and clears on the way down |
| low_hysteresis_mv, high_hysteresis_mv | rising less falling threshold |
| threshold_error_mv | worst distance of the four from 0.35 and 0.85 V |
| low_set_delay_ns and the three others | delay from the step's crossing of the threshold to the flag at half the supply |
| delay_max_us | the longest of the four |
| low_set_kick_fc and the three others | charge into vtune from 30 ns to 1.9 us after each step |
| kick_max_fc | the largest magnitude of the four |
| vtune_load_ff | largest charge of the first 30 ns of a step, over 0.2 V |
| ripple_SPEED_PLACE_flag | 1 if a flag crossed half the supply from 20 ns to 1 us of that ripple case |
| ripple_flags | number of ripple cases that set a flag |
| ripple_fast_swing_v, ripple_slow_swing_v | peak-to-peak swing of vtune in the ripple cases, a check of the stimulus |
| supply_current_ua | largest supply current at vtune 0.2, 0.6 and 1.0 V |
| vtune_dc_current_na, vref_dc_current_na | largest magnitude of the DC current into each pin at the same levels |
| vref_disturbance_mv | peak-to-peak vref during the steps |

The ripple cases take most of the run's 2.5 processor-minutes, because the 4.2 GHz cases step at
12 ps.
