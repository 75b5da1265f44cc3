# Resent oscillator edges in the settling run's divider

At ff the settling run closed at -39 ps instead of the applied 200 ps, and e fell to -447 ps
before the loop turned it. The fdiv edges of the closing run came one oscillator period
(239 ps) earlier than in its probe, from the third cycle on, and the cycle after the pump was
enabled lasted 30 oscillator periods at modulus 16. The behavioural divider had counted edges
that the oscillator never made.

The divider ran in Icarus and counted the 4.2 GHz edges of the d_osc. When the analog solver
rejects a step after the logic has run ahead, ngspice's Icarus bridge sends the edges of that
step again at its own later time. At ff such steps went back by up to 146 ps, more than half an
oscillator period, so a resent edge was counted as a new one. At tt and ss no edge was counted
twice after the start-up, by luck of the step sizes.

The d_osc now runs at half the oscillator frequency and stands in for the oscillator and the
/2 together, and the divider counts the modulus in its edges. An edge less than half its
period (239 ps) after the last one counted is taken as resent and left out. The bench reads
how far each rejected step went back from the log, and fails the run when one went back by
half a period or more.
