# Hold follower's offset and its switches at low supply and cold

The first follower in lf, with 10 um by 1 um devices throughout, held vtune 6 mV under its input
at tt and up to 15 mV under at ff, 125 C, 1.14 V. Its PMOS diode dropped 0.74 V against the 0.6 V
across the load device, and the input pair's drains differed by as much. The PMOS devices are
now 60 um by 2 um and the pair 40 um by 4 um, so the diode drops about vdd less 0.6 V at tt, and
the offset is within 2.6 mV over the corners.

With the 8 um switches of the divider that it replaced, C1 lagged the follower by up to 40 mV at
ss, -40 C, 1.14 V, where a transmission gate at mid-rail is weakest. The 1 um vtune switch left
vtune between the follower and vcp, 13 mV short of 0.6 V 2 us after hold. The C1 switch is now
24 um a side and the vtune switch 4 um, and vtune is within 3.3 mV of 0.6 V 2 us after hold at
every corner, with cpbias enabled at the same moment. The filter's leakage at 125 C is now 2.5 to
3.0 nA over the corners (0.9 to 5.2 nA with the divider).
