# Oscillator frequency read before its bias settles

The oscillator bench and the model's block runs read each band's frequency between the 24th
and the 44th zero crossing of a 12.4 ns transient, that is 5 to 10 ns after the kick. The
oscillator side alone at tt, band 15, amp code 11 and vtune 0.5788 V, run for 200 ns, gives
4.1831 GHz at 10 ns, 4.1821 GHz at 40 ns, 4.1815 GHz at 100 ns and 4.1812 GHz at 195 ns,
while the swing is settled within 2 ns. The bias networks settle to the oscillation with a
time constant of about 40 ns, and the settled frequency is about 2 MHz under the bench's
reading. The loop's transistor run showed the same: its oscillator ran 2.75 MHz under the
model's curve at the same vtune and kept falling through the run, which the model read as a
phase drift of 5 ps a cycle.

The transistor run now starts its oscillator from the end of a 200 ns run of the oscillator
side, and the model takes the run's own frequency at its lock point. The tuning curves of the
oscillator bench and of the model's block runs still read the early frequency. Kvco and the
overlap are differences and move little, but each band's absolute frequency is about 2 MHz
high at tt.
