# vtmon's start-up moved holdref and vtune

With a 4 um by 1 um pair in the threshold loop and 2 um by 0.5 um comparator pairs, vtmon moved
holdref by 10.5 mV and vtune by 3.3 mV when vdd rose in 1 ns with cpbias, cpsw and lf already at
their operating point, as the loop bench's transistor deck starts. cpbias's replica top was
still 4.8 mV off 100 ns later. As vdd rises, the pairs' sources rise from ground, and the
charge that leaves their channels goes to the gates on holdref and vtune.

The pairs are now 1 um by 1 um (loop) and 1 um by 0.5 um (comparators). In the same run at tt
holdref moves by 2.6 mV, vtune by 1.7 mV (1 pF on it), vcp by 0.5 mV and the replica top by
1.4 mV, and cp_ibias by 4 uV. cpbias's operating point (holdref, cp_ibias and the replica top)
is the same with and without vtmon to 1 uV, since vtmon takes about 1 pA from holdref.
