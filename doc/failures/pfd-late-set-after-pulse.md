# late set by pulses shorter than its threshold

The first cut of the tracking timer fed the timer's own threshold output through the NAND and
delay cell and set late when both were low. That output stays low after the pulse has ended
until the timer node has climbed back over the threshold, which took 0.3 to 0.4 ns through the
two series pmos devices on Q. A pulse that had outlasted the RC part alone then still set late
once the delay cell caught up. The threshold fell to 2.14 ns at tt, and at tt with fast
passives, 125 C and 1.14 V every pulse of the sweep set late, the shortest being 1.89 ns.

The set NOR now takes a third input, the NOR of Q that is low only while UP or DN is on, so
late sets only while the pulse still lasts. The timer is charged by a 2 um pmos from that
signal, so the sizes on Q are those that the reset overlap was tuned with.
