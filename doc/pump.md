# Charge pump, loop-filter switch, bias and filter

The pump (cpsw) delivers about 75 uA into vcp while UP is high and draws the same while DN is
high. Its UP and DN sources are steered between the pump node and a hold node (vhold), so they
never turn off. A replica branch with an amplifier sets the UP gate so that the UP current
equals the DN current with its output at vcp, and the replica includes a third of each switch
and of the loop-filter switch (LFS) so that their drops are matched too. UP and DN reach the
current switches about 0.3 ns after the PFD edges.

The LFS is a transmission gate between the pump node and vcp. Its drive is the AND of the
delayed UP and DN (upd and dnd) through a copy of the delay lines' slow and middle stages, so it
opens about one line delay after the later current has turned on and closes about one line delay
after both have stopped, and these delays follow the current switches over process, supply and
temperature (0.34 to 0.74 ns at the opening over tt, ss and ff). While it is open a second gate
of about the same size ties the pump node to vhold, which a unity-gain buffer holds at vcp.
vhold's 6 pF decoupling capacitor sits behind 0.5 kOhm of rppd, which damps the buffer's ringing
from one overlap to the next. While the switch is open, the reset overlap and the mismatch
current flow into the buffer. It does not stop what flows before it opens: the currents'
turn-on and the first part of the overlap reach vcp, so a skew of UP against DN at the current
switches still moves the static phase error (see Mismatch below). Because the switch opens
after the later current is on, the charge of an early UP or DN pulse reaches vcp, and the pump
has no dead zone. The charge still grows up to 5.0 % slower than Icp times the offset (see
Linearity below).

cpbias sets the pump current from VBE/R1 plus delta-VBE/R2 (npn13G2 and rppd). Every resistor
in it is rppd, so Icp times the filter's zero resistor stays constant over the res corners, and
R2 (about R1/6.7) sets the mix so that the product is also flat over temperature. A copy of the
core current drives a PMOS diode of 208 output units, and the output groups take their gates
from that diode through 2 MOhm and 5 pF (corner near 16 kHz), which removes the noise of the
core, its amplifier and the reference loop below. A transmission gate shorts the filter while en
is low and for about 1.2 us after en rises, so the output settles with the loop. The diode and
each output group drop 0.15 V in an rppd source resistor, which cuts the noise of the output
devices and of the filter resistor that reaches ibias.

The pump's current is three DN units against its input diode, and its DN units sit behind a
switch and the loop-filter switch at vcp while the diode sits at its own gate voltage. Their
ratio moves with process, temperature and supply, as do the drains of cpbias's own mirrors, so
an open mirror chain left Icp times R from 0.87 to 1.11 of tt over the corners and crossings.
cpbias therefore closes a loop around a replica of the DN path. A PMOS group of 33 output units
(the output at code 4) feeds one pump unit as a diode, and a second pump unit on that gate
carries a copy of the core current (25 uA) through one DN switch finger and a third of the
loop-filter switch, as in the pump's own replica branch. An NMOS pair compares the top of that
path with the hold level and steers part of the copy's current away from the output diode, so
the loop sets the diode until the replica unit carries its reference current at 0.6 V. The
output groups then copy the 33 units into the pump's diode, where the DN units carry three times
that reference. An 8 pF capacitor on the replica's top sets the loop's dominant pole below the
output diode's, which carries the 5 pF filter capacitor while the bypass is closed. The
reference loop adds 7 to 10 % to the pump's noise density at 1 to 10 kHz and under 1 % from 100
kHz up (the model bench's noise deck at tt, so 0.6 to 0.9 % integrated over 10 kHz to 75 MHz).

The hold level (holdref) is a third copy of the core current into an rppd, about 0.6 V. Its copy
drains at the same voltage as the replica's reference copy, so both see the same error against
the core's drains, and the core's mix takes it out. lf is the third-order filter of the
architecture. While hold is high, a follower from holdref holds C1 and vtune at that level.

![Current into vcp at zero phase error](pump_lfs.png)

![Charge into vcp against the offset of UP from DN](pump_charge.png)

Both figures are drawn by benches/pump/plot.py from a pump bench run at tt on the schematic
(`bash benches/pump/run.sh tt`, then `$PYTHON_EXE benches/pump/plot.py tt`, or the run folder of
`signoff sim` as its second argument). The first one comes from `signoff sim signoff/nahir.toml
pump --corner tt --samples 0 --out build/signoff/tt` on the present cell, and the second one
from a run before the damping resistor on vhold. The lower panel of the second one is the charge
less the zero-offset charge and Icp times the offset, in ps of Icp.

## Ports

| cell | port | direction | level | function |
|---|---|---|---|---|
| cpsw | en | in | 1.2 V CMOS | high enables the pump, low steers both currents into vhold and keeps the LFS closed |
| cpsw | up, dn | in | 1.2 V CMOS | UP sources current into vcp, DN sinks it |
| cpsw | upb, dnb | in | 1.2 V CMOS | not connected inside, see below |
| cpsw | ibias | in | about 0.36 V | 25 uA flowing into the pin, into an NMOS diode |
| cpsw | vcp | out | 0.35 to 0.85 V | pump output into lf |
| cpbias | en | in | 1.2 V CMOS | high enables, low sets ibias to zero |
| cpbias | trim2, trim1, trim0 | in | 1.2 V CMOS | pump trim, code 4 is nominal |
| cpbias | ibias | out | about 0.36 V | sources the bias current into cpsw |
| cpbias | holdref | out | 0.6 V | hold level into lf, zero while en is low, gate loads only |
| lf | vcp | in | 0.35 to 0.85 V | from cpsw |
| lf | vtune | out | 0.35 to 0.85 V | to the oscillator's varactors |
| lf | hold | in | 1.2 V CMOS | high holds vtune and C1 at holdref |
| lf | holdref | in | 0.6 V | from cpbias |

All three cells run from the IP's vdda pin (1.2 V, the cells' own port is named vdd) and gnd,
apart from the PFD, dividers and logic on vdd. upb and dnb are kept for the PFD's port list, but
both current switches are timed from up and dn through lines of the same structure, so the
pump does not depend on the skew between a PFD output and its complement. cpsw loads up and dn
with one small inverter each.

The pump current at trim code N is Icp x (29 + N) / 33, about 3 % a step from 0.89 to 1.08 of
its value at code 4 (66.6 to 81.3 uA at tt). cpbias must drive cpsw alone, because the pump's
NMOS diode sets the ibias voltage, and the reference loop assumes the pump's DN units and
switches as they are drawn in cpsw. A change to the pump's unit, its DN switch or the
loop-filter switch must be copied into the replica.

lf assumes the oscillator's varactor sections load vtune with about 1 pF. R3 (15.5 kOhm) with
C3 (1 pF) and that load puts the third pole at 5.1 MHz. The hold follower is powered only while
hold is high (about 225 uA at tt). Its load is capacitive, so its output sits within the pair's
offset of holdref. Its switches to C1 (24 um a side) are wide enough to settle C1 at mid-rail,
1.14 V and -40 C, within 2 us of hold, with cpbias enabled at the same moment. holdref is zero
while cpbias is disabled, and the follower then pulls vtune low, so cpbias's en must rise no later
than hold. The pump should be idle while hold is high (cp_en low), because the hold path then
fights the pump through R.

| cell | MOS | other devices | MIM area |
|---|---|---|---|
| cpsw | 71 | 1 rppd, 5 cap_cmim | 9,500 um2 |
| cpbias | 47 | 2 npn13G2, 17 rppd, 5 cap_cmim | 13,400 um2 |
| lf | 11 | 3 rppd, 3 cap_cmim (C1 as 28 tiles) | 96,200 um2 (C1 alone 93,200 um2) |

## Pump bench

You run benches/pump/run.sh with a corner name (tt, ss, ff, ss_cold or ff_hot_low). It works in
build/bench/pump/CORNER, runs six decks at a time (a mismatch sample its four at once) and
prints its figures on stdout, with the processor-minutes of its ngspice runs last. Every pulse deck drives the pump from the PFD
(blocks/pfd.sp), whose reference and divider inputs come from 50 Ohm sources through kit
buffers, so the pump sees the PFD's own edges and reset overlap (0.75 ns at tt). The bias comes
from cpbias at trim 4, and the pump drives lf held at 0.35, 0.6 or 0.85 V through 1 MOhm. A
first pair of edges resets the PFD, whose flops can settle with UP high in the operating point,
and the pump's en rises after it.

Each reference cycle carries one offset of the reference against the divider, and a positive
offset puts UP ahead. The fine rows put UP ahead by 0, +-10, +-25 and +-50 ps, and the slope
rows by +-0.1, +-0.4, +-0.7 and +-1.2 ns, alternating in sign so that vcp comes back after each
pair. Each slope row is followed by four settle rows at zero offset, and their charge, less the
mean charge of the zero rows, is added to the slope row. After a long pulse vhold is tens of mV
from vcp until the hold buffer has caught up, and the pump node moves charge between them at
each overlap until then. The loop, at about 1 MHz, counts that charge with the pulse, and in
the first cut it was 2.5 % of a 1.2 ns pulse at ss. The fine rows keep one cycle each, because a
50 ps pulse leaves under 0.1 fC for later cycles.

The charge of a cycle is the integral of the current into lf's vcp pin, plus the pump's own
capacitance at vcp times the change of vcp over the cycle. That capacitance (c_own, 90 fF at tt
and vcp 0.6 V, from an AC run at 1 MHz in the static deck) holds about 3 % of a long pulse at
the end of its cycle and gives it to the filter only over tens of ns, so a bench that
integrates the filter current alone reads every slope about 3 % low. The static deck also gives
the UP and DN currents, with the pump's inputs held through kit buffers and vcp forced at each
level. The pulse decks use a 10 ps maximum step, because the charges are resolved to about
0.05 fC (a 5 ps step moved the zero-offset charge by 0.05 fC at most).

The charge that passes the LFS (lfs_blocked_fc) is the net charge into vcp at each zero row,
from 0.1 ns before UP reaches the pump to 2.5 ns after it falls. The window follows the PFD's
overlap at each corner and holds the switch's closing, which comes up to 1.4 ns after UP falls
at ss, and the pump node's settling after it. The same window with tests/faults/lfs_held_closed.patch
applied to a copy of cpsw gives lfs_closed_fc.

pump_linear_ok is 1 when every vcp level meets both rules below.

- Every point lies within 10 % of Icp times its offset, plus Icp times 2 ps, of Q0 + Icp times
  the offset, where Q0 is the mean charge of the two zero rows, and the two zero rows agree
  within Icp times 2 ps.
- A least-squares line through the UP-first points from 0.05 to 1.2 ns, and another through
  the DN-first points, each have a slope within 3 % of Icp and within 3 % of each other, and
  cross zero at most 10 ps apart.

The cold decks run the fine rows and the slope rows of +-0.1, +-0.4 and +-1.2 ns, each with
its first settle row, at vdd 1.14 V, vcc 2.375 V and -40 C at the corner's process. That is
enough for each side's line, so the cold decks give the distance between the lines
(cold_pump_side_offset_ps) as well as the static phase error. Their figures carry the prefix
cold_.

The start deck runs the PFD, cpbias, cpsw and lf alone in the order of the band search and
release. cpbias's en rises at 0.1 us with the pump's en low and lf holding, and the UP gate
(pbias) starts at the supply, where the supply's ramp leaves it. The pump's en rises and hold
falls 16 us later, the time that the band search gives the bias, and the PFD then runs at zero
offset for 12 reference cycles. The deck steps freely while the bias settles and at 10 ps from
one cycle before release. bias_settle_us is the time from cpbias's en until pbias stays within
1 mV of its level at release, and start_charge_fc is the charge of the first four cycles after
release less four times the mean of the last four.

The bias and filter decks take cpbias's current into cpsw and its hold level into lf, as the
loop does. The Icp*R deck holds UP and then DN on at trim code 4 into vcp at 0.6 V, and measures
the filter's zero resistor in the same deck: hold is high, and vcp and vtune are forced together
50 mV above the hold level, so that only the zero resistor carries the current from vcp. It runs
on the corner's header, on a tt header that the bench writes from the kit, and, at a corner
with slow or fast resistors and capacitors, on the corner's header with those of the other end.
The hold deck enables cpbias and raises hold at the same moment, as at the start of the band
search.

| figure | meaning |
|---|---|
| pump_up_ua_VVV, pump_dn_ua_VVV | static UP and DN currents with vcp forced to VVV/100 V |
| pump_mismatch_pct_VVV | magnitude of their difference over their mean |
| pump_slope_up_pct_VVV, pump_slope_dn_pct_VVV | slope of each side's line against Icp, in % |
| pump_slope_match_pct_VVV | difference of the two slopes over their mean |
| pump_side_offset_ps_VVV | distance between the two lines' zero crossings |
| pump_slope_error_pct, pump_slope_match_pct, pump_side_offset_ps | the worst of the three levels |
| pump_offset_ps | net charge per cycle at zero offset over Icp, worst of the three levels |
| static_phase_error_ps | offset at which the net charge of the fine rows crosses zero, worst level |
| pump_linear_ok | 1 when both rules hold at every level |
| pump_hold_offset_mv_VVV, pump_replica_offset_mv_VVV | vhold and the replica node less vcp, idle, before the first zero row |
| pump_drive_skew_ps_VVV | how far the UP switch gate (upd_b) leads the DN switch gate (dnd) at zero offset, at half of vdd |
| pump_input_skew_ps_VVV | the same lead at the pump's up and dn pins |
| cold_static_phase_error_ps and the other cold_ figures | the fine rows at 1.14 V and -40 C |
| cold_pump_side_offset_ps, cold_pump_slope_error_pct | the lines of the cold decks, worst level |
| lfs_blocked_fc | net charge into vcp around the overlap of each zero row (window above), worst level |
| lfs_closed_fc | the same with tests/faults/lfs_held_closed.patch applied to a copy of cpsw |
| bias_settle_us | time from cpbias's en until pbias stays within 1 mV of its level at release |
| bias_drift_mv | change of pbias over the last 2 us before release |
| start_first_fc, start_charge_fc | charge of the first cycle, and of the first four, after release less the settled cycles' |
| processor_minutes | processor time of all the bench's ngspice runs |
| cpbias_icp_ua_N | Icp with cpbias at trim code N, UP held on, vcp at 0.6 V |
| cpbias_icp_ua, lf_r_zero_kohm | Icp at code 4 (the mean of UP and DN) and the filter's zero resistor, both in the Icp*R deck |
| icp_r_v, icp_r_tt_v | their product at the corner and in the same run at tt |
| icp_r_drift_pct_corner, icp_r_drift_pct_crossed | the product against tt, at the corner and at the corner's transistors with the other end's resistors and capacitors |
| icp_r_drift_pct | the larger of those two |
| hold_ok | 1 when vtune is within 5 mV of 0.6 V 2 us after hold rises, from 0.35 and from 0.85 V, with cpbias enabled at the same moment |
| hold_error_mv | the larger of those two errors |
| cpbias_holdref_v | the hold level at the same moment |
| lf_leak_125c_na | current drawn from vcp by lf with hold low, at 125 C, worst of 0.35 and 0.85 V |

The skew and offset figures are printed to find the pair behind the static phase error in a
mismatch run, and no row judges them. Note that the trapezoidal rule rings on the current into
vcp by about 2 uA from step to step. The ringing integrates to nothing, which is why the LFS
figures are net charges.

## Run time

The bench keeps six ngspice processes going, the longest decks first, so that its wall time is
about that of an offset deck, and a mismatch sample runs its four decks at once, because
signoff starts the 20 samples and the pump's corners ahead of the model and loop benches. A run at tt through signoff with two processes took 16.2 minutes and 32.0
processor-minutes, with the machine's other load near 7.
Each deck's time is kept in DECK.cpu in the run folder.

| decks | reference cycles | processor-seconds each |
|---|---|---|
| offset, three levels | 50 | 365 to 378 |
| cold, three levels | 22 | 173 to 199 |
| start | 12 after 16 us of bias | 98 |
| switch held closed, three levels | 3 | 28 to 30 |
| static, cold static, trim, hold | | 11 to 12 |
| Icp*R, leakage | | 2 to 4 |

A mismatch sample runs the static deck and the fine rows at the three levels, about 4
processor-minutes under load (sample 3 at tt by hand, alone on the machine but for one model
bench: 37 seconds and 1.9 processor-minutes). A reference cycle costs about 7 processor-seconds, so the cycle tables set
the cost, and these were kept after a check at tt:

- The settle rows after a 1.2 ns pulse carry 2.8, 0.0, -0.4 and 1.4 fC at 0.6 V (of 85 fC), and
  0.3, 1.2, -0.2 and -0.5 fC at 0.35 V. Each of the four holds charge that the slopes need.
- Without the rows at +-0.7 ns, the same run's slopes move by up to 0.05 points and the lines'
  distance by 0.12 ps (0.56 to 0.44 ps at 0.35 V).
- A sample with one lead cycle instead of two runs 7.5 % shorter, and its static phase error
  moves from 3.30 to 3.34 ps.

The 10 ps step must stay, because 50 ps moved the zero rows' charge by 0.3 fC.

## Results

The pump bench's figures at each corner stand in README's table of results, with the run that
made them. The bias and filter rows of the bench (Icp at each trim code, Icp times R against
tt, the hold level and its error, and the filter's leakage) are judged there too.

On the cells before the switch was retimed, the pump's output current noise, from the model
bench's static .noise deck at tt with vcp at 0.6 V (an estimate, as in the jitter budget), was
1.5 to 2 % higher below 1 MHz than with the first cut's switches and hold buffer, in proportion to Icp, which rose by 1.4 % (74.0 to 75.0 uA
at trim code 4). Integrated over 10 kHz to 75 MHz it is 13 to 14 % lower, mostly above 10 MHz,
where the capacitance on pbias and ibias filters the bias noise. The UP side has 16 % more noise
near 10 MHz.

## Linearity in fractional mode

pump_linear_ok is 0 at every corner. The slopes fall up to 3.22 % (tt, UP first at vcp 0.35 V)
and 4.95 % (ss, DN first at 0.85 V) short of Icp against the architecture's 3 %, and at ff,
where every slope is within 2.95 %, the two sides' lines cross zero 10.66 ps apart at 0.85 V
against 10 ps. The sides' slopes agree within 1.9 %. The slopes at each level, in % of Icp (the
pump bench, `signoff sim` at each corner on the present cell):

| corner | 0.35 V, UP / DN | 0.6 V, UP / DN | 0.85 V, UP / DN | lines apart, worst level |
|---|---|---|---|---|
| tt | -3.22 / -2.05 | -1.48 / -0.77 | -1.95 / -1.83 | 4.19 ps (0.85 V) |
| ss | -3.04 / -1.98 | -1.74 / -1.70 | -3.12 / -4.95 | 5.74 ps (0.85 V) |
| ff | -2.95 / -1.53 | -0.52 / -0.31 | 0.41 / 0.02 | 10.66 ps (0.85 V) |

Before the damping resistor on vhold the worst slopes were 3.9 % (tt), 4.78 % (ss) and 2.88 %
(ff) short, so the resistor moved tt closer to the limit, ss 0.2 % further from it and ff about
as it was, and the miss is still mostly a gain error common to both sides, which the loop-gain
budget would also feel.

The loss comes from the pump node (an estimated 80 fF). During a single-sided pulse vcp steps on
C2 and the idle current of the other source is dumped into vhold, so vhold ends the pulse away
from vcp. When the switch closes, the pump node comes back from vhold and takes part of the
pulse's charge with it. The 6 pF on vhold and the faster hold buffer removed most of vhold's
own drift. What remains is vcp's step itself, about 35 mV for a 1.2 ns pulse, which vhold can't
follow within the pulse. The retimed switch control grew the loop-filter switch to 10 um (NMOS)
and 9.5 um (PMOS) and cut the hold switch's NMOS to 7 um, which leaves the junction area on the
pump node about where it was. The attempt records for lfs_linear give the steps and the
waveforms. Until the row is met, take the slopes and Q(dt) for the model from this bench and
not from Icp.

## Charge through the switch

The charge that passes the LFS at zero offset is mostly the switch's own channel charge. The
opening puts about -2 fC on vcp and the closing takes back most of it, so the net charge depends
on how the switch's edges fall against the currents, and on the balance of the NMOS and PMOS
halves at each vcp level. Between cycles vhold must be back at vcp, because the pump node comes
back from vhold when the switch closes and trades about 0.1 fC per mV with vcp. The resistor
behind vhold's decap damps the hold buffer's ringing for that reason (the note on the hold
buffer still ringing at the next zero row), and the switch's PMOS is 9.75 um to take back the
charge that the resistor added at ss and 0.85 V. Note that the resistor is listed after the
pump's other devices, because the fixed-seed samples draw mismatch in the netlist's order.

README's table of results gives lfs_blocked_fc at tt, ss and ff beside lfs_closed_fc, the same
charge with the switch held closed. The bench also prints cold_lfs_blocked_fc, the charge at
1.14 V and -40 C, which no row judges. It is over the 0.5 fC of the architecture's pump table at
tt and at the slow process, and runs/crossings.md gives it at the crossings.

With tests/faults/lfs_undelayed.patch (a deliberate test bug that opens the switch on the
undelayed overlap through its gates alone) applied to a copy of the project, the bench at tt on
the present cell, with the filter before its re-centring (R1 18.5 kOhm, C1 100 pF), gave 1.061
fC for lfs_blocked_fc and 187.74 ps for cold_pump_side_offset_ps (0.326 fC and 5.96 ps without
it), and the lines of the nominal decks come 203.41 ps apart (a
dead zone). The fault therefore fails lfs_blocked and cold_side_offset at tt, where both rows
are met without it, and lfs_blocked is now met at tt, ss and ff without it. The ff_hot_low
crossing has not been run on the bench.

## Start after enable

cpbias is enabled at the start of the band search and the pump's en at release, about 16 us
later. The start deck gives the time from cpbias's en until the UP gate stays within 1 mV of
its level at release (bias_settle_us, in README's table of results), the gate's drift over the
last 2 us before release (bias_drift_mv), and the charge of the first four cycles after release
less the settled cycles' (start_charge_fc). That charge is a fraction of a fC at every corner,
against about 56 fC a cycle while the UP side is still off (the design review's R18), so the
loop sees no DN-only pulses at release.

## Low supply and cold

The cold decks run at 1.14 V and -40 C. README's table of results gives their static phase
error and the distance of the two sides' lines (cold_side_offset), which is met at tt and ff and
missed at ss, at vcp 0.6 V, where the design review found 26.8 ps. On the cell before the damping resistor a 50 ps pulse there delivered 85 % of Icp times
the offset with UP first and 92 % with DN first, against 99 to 100 % at 1.2 ns (the first
attempt record for cold_side_offset). The pump node has not settled after a single-sided pulse
when the switch opens, and the switch can't open much later either, because its slow stage is
slower still at 125 C (the second and third attempt records for cold_side_offset). Both switches
are weakest at mid-rail with 1.14 V on their gates at -40 C, which is why they are 8 to 10 um a
side (see the note on the loop-filter switch at 1.14 V and -40 C). With the first cut's 4 um
switches the pump node had not settled when the switch opened, and the static phase error was
34.9 ps.

## Mismatch

The sign-off judges the static phase error over 20 fixed-seed mismatch samples at tt, each the
fine rows at the three levels with the kit's mismatch libraries on the PFD, cpbias, cpsw and lf
together. README's table of results gives their range. Each sample below was run by hand on the
present cell with the header that signoff writes for its seed and the bench's own decks and
analysis (mean 14.9 ps), which reproduced the sign-off's 36.99 ps for sample 20 on the cell
before. Sample 20 is over the 30 ps limit, and samples 3, 9, 11 and 19 are over the 24 ps that
the design review's R16 leaves the schematic before the layout.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| static phase error (ps) | 4.01 | 19.27 | 27.23 | 13.82 | 5.98 | 17.54 | 14.98 | 14.74 | 27.20 | 13.93 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| static phase error (ps) | 27.23 | 8.89 | 3.98 | 9.73 | 5.11 | 0.90 | 12.45 | 6.73 | 28.10 | 36.94 |

In sample 20 the charge enters during the currents' turn-on, as a skew of UP against DN, and not
while both currents flow before the switch opens (the third attempt record for
static_phase_error). The lead of UP over DN at the pump's pins (pump_input_skew_ps, the PFD's
own mismatch) moves by 7.2 ps from sample to sample (one standard deviation), and the change of
that lead through the delay lines (pump_drive_skew_ps less pump_input_skew_ps) by 5.2 ps. Each
ps of either moves the zero crossing by 1.3 to 1.5 ps. Fitted over the 20 samples at each level,
the PFD's lead alone explains 33 to 37 % of the variance of the crossing, the lines' lead 18 to
24 %, and the UP/DN current mismatch (2.1 % standard deviation) none. Together they explain 52
to 61 %. Samples 11 and 19 (-27 ps at 0.35 and 0.85 V) have neither lead nor current mismatch
out of the ordinary. In sample 11 the charge enters while both currents settle after the
turn-on, before the switch opens. A switch opened sooner cut the worst levels of samples 3, 9,
11 and 19 by 6 to 10 ps and sample 20 by 4 ps, but it opened too soon at the slow process in the
cold (the third attempt record for static_phase_error).

Note that the samples draw mismatch in the order of the devices in the netlist. A device added
ahead of others gives those a new draw, so a change must be compared over the samples as a set,
or its new devices listed last.

Before the pump decks were driven by the PFD and biased by cpbias (kit buffers, a fixed 0.6 ns
overlap and an ideal bias), 20 samples of the pump alone gave 2.9 to 18.1 ps. The slow NMOS of
each delay line was the pair that dominated in the first cut, and it is now four times its first
area, with the DN stage narrower than the UP stage to keep the nominal balance (see the note on
delay-line mismatch).
