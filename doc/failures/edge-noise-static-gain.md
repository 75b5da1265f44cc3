# Edge noise of CMOS stages taken at their static gain

The first edge noise figures took each CMOS stage's output noise at its switching point and
divided it by the output's slope. For the MMD's converter, retiming latch and fdiv buffer this
gave 1.3 to 3.4 ps rms an edge at tt. The converter's gain at its threshold is 64 at low
frequencies and the latch's 770, while an edge crosses the stage in about 100 ps, so the static
gain multiplied input noise, mostly flicker, that the edge never sees at that gain. The bench
now refers each CMOS stage's noise to its input and divides it by the input's slope, which is
the previous stage's measured output slope, and counts noise only up to 1 / (2 t), with t the
time the output takes to cross the supply. The three stages then give 0.45, 0.17 and 0.03 ps
rms an edge at tt.

The first version also included the bench's own drivers, a kit buffer before the PFD's
reference input and an inverter before the latch's clock, in the noise of the stage after
them. The sources now drive those inputs directly.
