# Loop-filter switch timed apart from the current switches

The switch took its delay from a short-channel inverter (0.4 by 0.2 um NMOS) after the NAND of
upd and dnd, while the current switches take theirs from the delay lines' long-channel slow
stage. Driven by the PFD at zero offset and vcp 0.6 V, it opened 339 ps after the later current
at ss but 183 ps at ff, and closed 351 and 173 ps after the currents stopped. The net charge of
the overlap into vcp was -0.25 fC at ss and -0.97 fC at ff. Most of it is the switch's own
channel charge: the opening put about -2 fC on vcp and the closing took back 1 to 1.3 fC, so
what reached the filter was their difference, and it moved with the edges' timing against the
currents.

The switch's drive now runs through a copy of the lines' slow and middle stages behind the AND
of upd and dnd. It opens 0.48 (tt), 0.74 (ss) and 0.34 ns (ff) after the later current, and
closes 0.55, 0.76 and 0.41 ns after the currents stop. With the same 9 um NMOS the charge was
-0.63, -0.25 and -0.83 fC at tt, ss and ff, and each um of NMOS moved it by about +0.6 fC at
every corner. With a 10 um NMOS the 0.85 V level still read 0.49, 0.71 and 0.51 fC, because the
PMOS halves carry most of the charge there. Each um of the switch's PMOS moved the charge by
-0.4 to -0.7 fC and each um of the hold switch's NMOS by -0.5 to -0.8 fC, the largest at ff and
0.6 V, so the switch's PMOS is now 9.5 um and the hold switch's NMOS 7 um.

Separate drives for the two switches, so that the hold switch turned on before the loop-filter
switch opened and turned off after it closed, moved the charge by +1.2 to +1.8 fC at every
corner (to +0.63, +0.77 and +1.02 fC at tt, ss and ff with the 9 um NMOS). With an 8 um NMOS
the charge then spread from 0.30 to 2.21 fC over the corners and levels, so the shared drive
was kept.
