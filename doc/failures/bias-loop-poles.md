# Reference loop in cpbias oscillated, then ran out of range

The first reference loop drove the output diode's gate from a five-transistor amplifier, with
the replica's top as its inverting input. The amplifier's output and the replica's top were both
high-impedance nodes, and the 0.5 pF between them did not split their poles, because the path
from the gate to the replica is not inverting. The loop oscillated rail to rail at about 1 MHz
from the moment en rose, at tt.

The loop now works in current: an NMOS pair takes part of the copy's current away from the NMOS
diode that feeds the output diode, so every node but the replica's top is a diode. 8 pF on the
replica's top is the dominant pole. In the first run of that form the pair's right side drained
into ndiode, only 18 mV above the pair's tail at ff and 125 C, so it sat in triode and the loop
ended 190 mV off the hold level with Icp times R 5 % high. ndiode and the sink now each drop
0.2 V in an rppd source resistor, and the pair's tail is a copy of the core current, so the pair
is balanced when the loop is. The replica's top then stays within 30 mV of the hold level.

The bypass of the output filter opened 0.5 us after en, before the loop had settled at ss and at
ff, 125 C, 1.14 V, which left the filter up to 33 mV off the output diode to decay over 10 us.
The bypass now stays closed for about 1.2 us, and ibias is within 2 mV of its final value 0.25
to 0.75 us after en at tt, ss, ff, ss_cold and ff_hot_low.
