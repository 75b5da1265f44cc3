# Tuning curves cut at the window overstated the gain at its ends

The model's block runs measured each band's tuning curve at 0.35 to 0.85 V only, and the model
held each curve flat past its ends. Two things followed. In a 0.2-cycle reference step with the
lock point near the low end of the landing range, vtune dipped under 0.35 V, where the flat
curve left the loop without gain, so the vtune window flag stayed set for up to 36 us and the
logic dropped lock. And the monotone cubic through the points took its slope at 0.35 V from the
points inside the window only, which gave 80 MHz/V at ff in band 24 at 0.354 V, where an ngspice
run of that band gives 67.8 MHz/V just below and 75.9 MHz/V just above.

The curves are now measured at 0.15, 0.25, 0.35, 0.45, 0.55, 0.7, 0.85 and 1.05 V. Every
0.2-cycle step keeps lock, the window flag staying set for 1.76 us at most. The model's gain at
that lock point is now 71.0 MHz/V, so the least bandwidth at ff falls from 0.746 to 0.675 MHz,
under the 0.7 MHz of bandwidth_low (N = 27.99, lock point at the low end of the landing range).
The row is listed as unmet; it was met before only through the overstated gain.
