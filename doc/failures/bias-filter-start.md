# Bias filter charged by the core amplifier

The first low-pass on the pump's bias put 500 kOhm of rppd between the core gate (pgate) and the
output gates, with 10 pF from the output gates to vdd, and a transmission gate that shorted the
resistor for about half a microsecond after en rose. While the gate was closed the core
amplifier had to move 11 pF instead of its own 1 pF. After the start-up kick the core sat near
node_a = 0.38 V, where the amplifier's inputs are almost balanced and it gives little current,
and it was still there when the bypass opened. ibias was 13.7 uA of 23.5 uA at tt 3.9 us after
en. A stronger kick and a larger amplifier tail brought the core up, but the filter capacitor
still lagged pgate by 17 mV when the bypass opened.

The filter is now fed by its own stage. A copy of the core current is mirrored 1:14 into a PMOS
diode of 208 output units (about 140 uA at tt), and that diode charges the filter capacitor
through the bypass. A second kick device pulls the diode and the capacitor down together while
node_a is low. The core keeps only its 1 pF, so it starts as fast as before. The diode and
output units are 1 um by 1 um, because units of 2 um by 2 um put so much gate charge on the
diode that the pump current reached only 58 % of its final value 80 ns after a cold start at ss.
ibias is now within 1 % of its operating point 117 ns after en at tt and 191 ns at ss.
