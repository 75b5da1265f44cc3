# Switch opened from a short tap in the cold

The loop-filter switch's control was given a short tap, a NAND of the slow stage's output and
the NAND of upd and dnd in place of the middle stage, so that the switch opened four gates after
the later drive (0.24 ns at tt) and still closed one line delay after both currents stopped. At
tt and vcp 0.6 V the charge that passed the switch at zero offset fell from -0.27 to -0.05 fC,
and at ss it was 0.34 fC at worst. At ss, 1.14 V and -40 C, though, the two sides' lines at vcp
0.6 V came 23.7 ps apart against 12.2 ps before, because the switch opened while the pump node
was still off vcp after a single-sided pulse, and the hold switch handed that charge to vhold
(the note on the pump node unsettled when the switch opens).

The tap was not kept. The opening has to wait for the pump node at the slow process in the cold,
where the switch is weakest and the pump node settles slowest, and four short-channel gates
don't follow that settling.
