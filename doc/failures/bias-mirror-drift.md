# Pump current drifted with the bias mirrors' drains

Icp times the filter's zero resistor moved from 0.87 of tt (ss, -40 C, 1.14 V) to 1.11 of tt
(fast transistors with slow passives, -40 C, 1.26 V), against the architecture's 3 %. The core's
own current times R stayed within 1 % everywhere. The drift came from two mirrors whose output
drains move with vdd and process while their diodes do not. In cpbias the NMOS sink drained into
the output diode, which sits one Vsg below vdd, while its own diode sat at one Vgs (up to 9 %).
In cpsw the DN units drain behind their switch and the loop-filter switch near vcp, while the
input diode sits at its gate voltage, so three units carried 3.14 to 3.22 times the diode's
current from 1.14 to 1.26 V at tt, and up to 8 % off that at the corners. The two errors had the
same sign at every corner, so no open mirror in cpbias could cancel the pump's.

cpbias now closes a loop around a replica of the DN path: one pump unit behind a DN switch
finger and a third of the loop-filter switch, with its top held at the hold level, carries a
copy of the core current, and its gate is set by a diode unit fed from the same output units as
the pump's diode. R2 was shortened from 38 to 34.4 um to make the product flat over temperature
once the drains matched. Icp times R is within 0.76 % of tt at every corner and crossing.
