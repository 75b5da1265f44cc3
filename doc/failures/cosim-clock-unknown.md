# MASH clocked twice a cycle in the transistor decks

The phase error of the first full transistor run could not be taken, because the moduli on the
bits were not found in the MASH's own sequence. They were every second value of it: the MASH
in the transistor decks moved two steps on every fdiv edge.

fdiv reached the co-simulated MASH through an adc_bridge with thresholds of 0.45 and 0.55 of
vdd. Between the two the bridge gives the unknown state, and a rising fdiv passed 0, x and 1
on successive time points of the 4.5 ps step. In Verilog both 0 to x and x to 1 are positive
edges, so every edge clocked the MASH twice. The ten-cycle run did not show it, because the
divider count compares each cycle with the bits that the MMD was given, whatever they were. The
co-simulation check (benches/cosim) did not show it either, because its steps were too coarse
to land inside the band. With its step cut to 2 ps and the old thresholds, 9 of its first 14
cycles differed from Icarus alone.

The bridges into the co-simulation now switch at vdd/2 with no band between, and the same
check with the 2 ps step then gives no wrong cycle.
