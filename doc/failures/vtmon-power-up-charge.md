# vtmon's start-up charge against its matching

When vdd rises while holdref and vtune already stand at 0.6 V, as at the start of the loop
bench's transistor deck, the pairs' sources rise from ground and the charge that leaves their
channels goes to the gates on holdref and vtune. With a 4 um by 1 um pair in the threshold loop
and 2 um by 0.5 um comparator pairs, vdd ramped in 1 ns at tt moved holdref by 10.5 mV and vtune
by 3.3 mV (cpbias, cpsw and lf at their operating point, 1 pF on vtune). Shrinking the pairs to
1 um by 1 um and 1 um by 0.5 um cut that to 2.6 mV and 1.7 mV, but 20 mismatch samples at tt then
gave the high threshold a standard deviation of 13.5 mV, and its rising and falling values
spread from 0.822 to 0.882 V.

The loop's pair is now 2 um by 2 um and the high comparator's pair 2 um by 1 um, which brings the
high threshold's deviation to 7.2 mV (low 4.5 mV). The start-up then moves holdref by 9.9 mV,
vtune by 4.9 mV and vcp by 1.4 mV, and cp_ibias by 15 uV. The start-up charge is kept, because
on the chip holdref is zero while vdd rises (cpbias is enabled later by the sequencer), so it
appears only in a deck that ramps vdd with the pump side already settled. cpbias's operating
point is the same with and without vtmon to 1 uV.
