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
gives 35 fF over the corners, against the filter's C3 of 1 pF and the varactor load of about 1
pF, so the filter's third pole moves by under 2 %. There is no DC path, and the bench reads at
most 4.3 pA into vtune at 0.2, 0.6 and 1.0 V (gate leakage, highest at 125 C). When a flag
switches after a step, the comparator puts at most 0.22 fC into vtune over the next 1.9 us (the
charge after the step's first 30 ns). On the 2 pF of vtune that is 0.1 mV, so the comparator
does not kick the loop.

vref takes under 0.6 pA. Behind cpbias's 60 kOhm and 1 pF it moves by under 0.03 mV while the
flags switch.

While vdd rises with the filter and cpbias already settled, as at the start of the loop bench's
transistor deck, the pairs' channels change their charge as their sources rise. With vdd ramped
in 1 ns at tt, holdref moves by up to 2.6 mV (0.7 mV after 100 ns), vtune by up to 1.7 mV with 1
pF on it, vcp by 0.5 mV and cp_ibias by 4 uV. On the chip vdd rises long before the loop closes.

## Figures

The thresholds come from vtune ramped at 2.5 mV/us through each threshold and back (a ramp at
half that rate moves them by under 1 mV at tt). The delays run from a 0.2 V step of vtune (from
0.1 V on one side of the threshold to 0.1 V on the other, 1 ns edge) to the flag at half the
supply. The figures below are from `signoff sim signoff/nahir.toml vtmon --corner CORNER` on the
present cell for tt, ss and ff, and from `CORNER=CORNER bash benches/vtmon/run.sh` for the two
crossings.

| figure | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| low rising threshold (V) | 0.3553 | 0.3564 | 0.3544 | 0.3562 | 0.3549 |
| low falling threshold (V) | 0.3441 | 0.3428 | 0.3451 | 0.3432 | 0.3436 |
| high rising threshold (V) | 0.8550 | 0.8554 | 0.8553 | 0.8536 | 0.8569 |
| high falling threshold (V) | 0.8447 | 0.8442 | 0.8447 | 0.8452 | 0.8440 |
| low hysteresis (mV) | 11.21 | 13.51 | 9.35 | 12.90 | 11.24 |
| high hysteresis (mV) | 10.25 | 11.16 | 10.60 | 8.38 | 12.86 |
| delay, low sets (ns) | 126.3 | 178.5 | 87.2 | 160.1 | 113.4 |
| delay, low clears (ns) | 80.3 | 106.8 | 56.2 | 123.4 | 56.3 |
| delay, high sets (ns) | 103.1 | 121.5 | 88.0 | 118.6 | 80.2 |
| delay, high clears (ns) | 102.5 | 128.0 | 76.9 | 162.4 | 68.2 |
| largest charge into vtune after a step (fC) | 0.2052 | 0.1975 | 0.2181 | 0.2075 | 0.2001 |
| vtune load (fF) | 35.2 | 35.3 | 34.5 | 35.5 | 34.7 |
| ripple cases that set a flag | 0 | 0 | 0 | 0 | 0 |
| supply current (uA) | 9.31 | 8.05 | 11.11 | 7.25 | 10.77 |
| DC current into vtune (pA) | 0.77 | 0.38 | 2.18 | 0.21 | 4.31 |
| DC current into vref (pA) | 0.17 | 0.07 | 0.35 | 0.07 | 0.56 |

The logic and the loop model should take low as set below 0.3428 to 0.3451 V and clear above
0.3544 to 0.3564 V, and high as set above 0.8536 to 0.8569 V and clear below 0.8440 to 0.8452 V
(the spread over the five runs), and a delay of up to 0.18 us from a step of 0.2 V. A smaller
step, or a slow drift past a threshold, takes longer, because the pair's output then charges
with only part of its tail current.

Every ripple case left both flags clear at every corner and crossing run: 0.3 V amplitude at 4.2
GHz and 20 mV amplitude at 150 MHz, each around 0.6 V and 30 mV inside each threshold (0.38 and
0.82 V), for 1 us.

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
