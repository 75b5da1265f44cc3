# Delay-line mismatch set the static phase error

Over 20 fixed-seed mismatch samples at tt, the static phase error of the schematic pump ranged
from 6.8 to 34.8 ps, with 2 samples over 30 ps and 5 over 24 ps. To find the pair behind it,
the pump bench prints for every sample how far the UP switch gate leads the DN switch gate at
zero offset (pump_drive_skew_ps), the same lead at the pump inputs (pump_input_skew_ps), the
idle offsets of the hold buffer and the replica amplifier, and the UP and DN currents.

Across the samples the lead at the switch gates moved by 8.9 ps (one standard deviation), and
the lead at the pump inputs by only 1 to 2.5 ps. The gate lead alone explained about 80 % of
the variance of the zero crossing at each vcp level, at 1.3 ps of phase error per ps of lead.
The UP/DN current mismatch explained about a third, and the replica amplifier's offset none.
The cause was therefore the pump's own delay lines. Their slow first stage is the smallest
device on the path (NMOS of 0.35 by 0.8 um and 0.3 by 0.8 um) and sets the slow edge that the
next stage samples, so its threshold, width and mobility mismatch turn straight into time.

Both slow NMOS devices are now twice as wide and twice as long, which keeps their W/L and
quarters their mismatch variance. The larger devices moved the UP/DN balance, so the DN stage
is 0.57 um wide against 0.7 um for UP, which puts the nominal zero crossings at tt at -2.0,
6.8 and -7.1 ps for vcp 0.35, 0.6 and 0.85 V (0.1, 7.8 and -6.2 ps before).

Over the same 20 seeds the gate lead now moves by 5.9 ps, and the static phase error ranges
from 7.5 to 27.7 ps (mean 14.4 ps, was 17.1 ps), with no sample over 30 ps and one over
24 ps. The UP/DN current mismatch (2.3 % standard deviation, from the source units against
their replica units) now explains about 40 % of the variance, as much as the remaining lead.
