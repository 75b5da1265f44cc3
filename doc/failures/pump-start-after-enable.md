# Pump's UP side off for 0.3 us after the supply or enable

In the ten-cycle transistor run the filter lost about 15 fC a cycle more than the PFD's pulses
gave through the measured Q(dt), and the model could not be held to the run. Splitting the
run's filter current cycle by cycle (the pump's current into vcp from C2, R1 and R3, against
Icp times the PFD's net on-time) showed that UP-first pulses delivered nothing: every cycle
gave about -15 fC, the DN current of the reset overlap before the loop-filter switch opens, and
DN-first pulses gave their full charge. The UP source was off.

A run of cpbias, cpsw and lf alone from the same 1 ns supply ramp showed why. The UP gate
(pbias) carries 2 pF to vdd, so the ramp leaves it at vdd, and the replica amplifier pulls it
down with its 5 uA tail only: pbias falls from 1.16 V at 20 ns to its 0.70 V at about 320 ns,
and the replica node stays at ground until then. In the pump bench the operating point hides
this, because the pump starts settled.

The transistor run's start was fixed first: the pump, its bias and the filter's hold divider
now run from their own 1.2 V pin, vdda, which stands from the start of the run with cp_en and
the trim, so that they begin at their operating point while vdd ramps for the dividers.

The pump's own start is still open. In the product the logic raises cp_en at release, so the
loop sees DN-only pulses until the UP side is up: 0.3 us at tt with the first cut's 2 pF on
pbias, and 0.75 us with the 6 pF that the linearity work put there, in a run of cpbias, cpsw
and lf with en rising on a standing supply (vcp falls by about 55 mV meanwhile). At ss the
settling run's transient then lasts so long that its last microsecond still moves by 13 ps
(doc/attempts/lock-1.md). A replica amplifier of four units (20 uA of tail) brought the UP side
up 0.24 us after en at tt and 0.3 us at ss, but it rang at ss and moved the pump's charge
slopes by 2 to 11 points, with its Miller capacitor at 0.2 or 0.8 pF, so it was not kept.
The bias is now started before release. The logic raises bias_en with the bias wait, cp_en
releases only the pump's switches, and while they are idle both currents run into vhold, so the
UP gate has settled by release (the design review's R18 and the second attempt at lock).
