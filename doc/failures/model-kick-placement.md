# Charge kicks bunched in one part of the cycle

The kicks for the oscillator's impulse sensitivity function were first placed in cycles of the
nominal 4.2 GHz. The band that locks N = 27.9 runs at 4.19 GHz at tt, so every kick slipped by
about 3 ps against the oscillation and the 24 kicks left 2.4 rad of the cycle unsampled. The
kicks are now placed in cycles of the band's own frequency from the survey, and the parameter
writer fails when a gap between kick phases exceeds three kick spacings.
