# Cold pump deck stopped at its operating point

With about 0.5 kOhm of rppd in series with the hold buffer's decap and the loop-filter switch's
PMOS at 9.75 um, the pump bench's cold deck at tt and vcp 0.35 V (1.14 V, -40 C) stopped before
its first time step. ngspice reported "Transient op failed, timestep too small" at the npn13G2
xq_a of cpbias, and every measure of the deck failed. The same deck passed in the bench's run of
attempt 1's cell, and by hand with the resistor and a longer slow NMOS in the switch control
(step E of the second attempt record for lfs_blocked). The cold decks at ss and 0.35 and 0.85 V
passed with the same cell. The cause was not found, so the cell that needs it was not kept.

The bench's own cold deck at tt and vcp 0.85 V stopped the same way on the merged cells, with
the filter's nodes forced by .ic. The pump decks now give the filter's nodes as .nodeset
guesses, and the 1 MOhm to the set level holds them there while the pump is idle, so that
operating point converges through source stepping.
