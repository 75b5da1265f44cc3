# The low vtune step run too short to fit at tt

The second vtune step of the model's block runs (0.375 to 0.425 V) was first run to 110 ns
instead of the deck's 205 ns, to save about 4 processor-minutes a corner: on the cell as it was,
at ff, its settled level moved by under 0.3 % whether fitted to 58 or to 173 ns after the step.
At tt on the lowered ladder its answer has a second pole of 28 ns (3.9 % of the change, fitted to
173 ns), and over the 78 ns after the step the two-pole fit ran to the bound of its search, so
the parameter file was not written (the model bench by hand at tt).

Fix: the pair runs to 205 ns, as the pair at 0.575 V does.
