# Phase error read against the window's own start

The settling run at tt closed with 199 ps of error and then settled, but settled_error_ps
printed the applied 200 ps. The phase error took the MASH's accumulated modulus error from zero
at the first reference edge of the run's window. Over the last microsecond that sum has a mean
of -0.157 cycles (-75 ps) with this seed and window, the same at tt, ss and ff because the
modulus sequence is the same. The loop settled where the pump's charge balances (a mean PFD
time error of 5.6 ps at tt), which this frame read as 76 ps, so e seemed to move only 123 ps of
the 200 ps.

The accumulated error is now taken from the modulator's reset and referred to its own long-run
mean, from a run of the MASH alone with the same seed and setting (8192 cycles). The bench's
probe measures the closing error in the same frame, so the applied 200 ps is the distance to
the point where the pump balances. The test phase_sequence_mean places a run 454 ps off the
long-run mean and checks that the tool reads it right.
