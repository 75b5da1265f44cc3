# Transistor deck refused by KLU, and a NaN message at its start

Under `.options klu` the loop's transistor deck stopped at its start with "The needed element
doesn't exist in the matrix, but KLU mode cannot create a new element". Each of the 77 .ic
lines was tried alone under KLU, and exactly three fail: the varactor ladder's taps
xvco.vgate1 to vgate3. Each of these nodes touches only rppd resistors, which stamp no diagonal
entry that KLU could use to hold the node, while Sparse adds the missing entry itself. The
ladder is fed from vcc, so the operating point gives the taps the same values without an .ic.
The bench now leaves those three lines out and runs under KLU. On 5 ns of the ten-cycle deck
both solvers take the same 2414 steps and 7717 iterations and the written vectors agree within
0.15 mV, and KLU's time a step is 13 to 24 % lower. Device evaluation is about 75 % of a step,
so KLU can't cut more.

The deck also prints "The temperature limiting function received NaN" during its operating
point. ngspice prints it when the self-heating node of a VBIC transistor (npn13G2) comes out as
NaN in a Newton iteration. It appears together with singular-matrix warnings at the CML cells of
the MMD (xmmd.xcell1.clock_n, xcell2.clock_p and xcell1.mod_tail), which have no .ic, and it
goes away when those cells are taken out of the deck. Gmin stepping then finds the operating
point, and the initial solution and every written vector are finite, so the message is harmless
here. The instance and parameter that give the NaN are not yet known.
