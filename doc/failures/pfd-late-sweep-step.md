# late threshold read up to 0.1 ns high

The PFD testbench swept the long UP pulse in 0.1 ns steps and took the first pulse that set
late as the threshold. The true threshold can lie up to one step below that pulse, so
late_margin_ns read up to 0.1 ns high. At ff the testbench gave 0.348 ns, while a 50 ps sweep
of the same circuit set late at 1.792 ns and left it clear at 1.742 ns, a margin of 0.250 ns.

The testbench now sweeps in 0.25 ns steps and then in 50 ps steps between the last pulse that
left late clear and the first that set it. late_threshold_ns is the narrowest pulse that set
late, and the margin is taken from the widest pulse that left it clear (late_clear_width_ns).
