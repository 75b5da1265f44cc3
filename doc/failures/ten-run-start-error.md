# Transistor run not started in lock

The ten-cycle transistor run reported fdiv 11.1 ns early on average at tt, and its pump drove
DN for most of every cycle, so vtune fell 380 mV in ten cycles. Two things made that error.
The MMD gives a glitch edge 0.53 ns after its first fdiv edge, and the bench's unwrapped phase
estimate counted it as a whole cycle, so 6.1 ns of the 11.1 ns was the measurement's. The rest
is real: the MASH's first five moduli are all 13 (its accumulators fill from zero), so fdiv
ran 0.95 counts a cycle ahead of a reference that was started at a fixed delay.

The reference now comes from an aligner in the co-simulated top. It follows fdiv through the
start-up, then runs at its own period from fdiv's sixth edge, placed where that edge would be
with the MASH's accumulated error at its long-run mean, less the reference buffer's measured
delay. It sends one more following edge at the alignment edge itself, because leaving it out
let DN run for a whole period (vcp fell from 0.60 to 0.43 V in the first try). The sign is
taken from the alignment on, with each fdiv edge paired with its nearest reference edge, and
the glitch can no longer shift it. At tt the PFD then sees errors of -0.8 to +0.6 ns about a
mean of -0.1 ns, and vtune moves 40 mV in the 10 cycles after the alignment (run by hand from
the loop bench's deck at tt, before the model's block runs were added to the bench).
