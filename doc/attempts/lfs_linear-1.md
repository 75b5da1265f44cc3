# lfs_linear, attempt 1

The row now also holds the pump to the linearity table of the architecture (section
Fractional-mode linearity). Every figure below comes from the pump bench run by hand on the
schematic, with the charge of each cycle taken as the filter's plus the part left on the
pump's own capacitance at vcp. The current cells are the first cut with the slow NMOS of each
delay line resized against mismatch.

| design | corner | worst slope error | slopes apart | lines apart | static phase error |
|---|---|---|---|---|---|
| first cut | tt | 6.6 % | 1.9 % | 7.0 ps | 8.3 ps |
| first cut | ss | 6.1 % | 1.7 % | 15.0 ps | 19.8 ps |
| current cells | tt | 6.6 % | 1.9 % | 7.9 ps | 8.3 ps |
| current cells | ss | 6.2 % | 1.7 % | 13.8 ps | 24.1 ps |
| current cells | ff | 8.0 % | 2.6 % | 3.3 ps | 7.7 ps |
| trial circuit | tt | 4.6 % | 1.4 % | 0.7 ps | 12.8 ps |
| trial circuit | ss | 4.2 % | 1.0 % | 9.4 ps | 18.0 ps |
| trial circuit | ff | 5.4 % | 1.5 % | 2.2 ps | 16.7 ps |

Both sides of Q(dt) fall short of Icp by about the same amount, so the miss is a gain error
more than a bend. What the waveforms showed:

- The pump's own capacitance on vcp (71 fF at tt) keeps about 3 % of a long pulse at the end
  of its cycle and gives it to the filter over tens of ns. The bench first read this as a
  loss, and now adds it back.
- During a single-sided pulse the idle current of the other source is dumped into vhold
  alone, and vcp itself steps by about 30 mV on C2 for a 1.2 ns pulse. In the trial circuit,
  whose hold buffer had a closed-loop bandwidth near 12 MHz, vhold was still 25 to 33 mV from
  vcp when the switch closed at ss, and the pump node brought that error back to vcp. A hold
  buffer of about 27 MHz did not improve the slope, so this is not the main part.
- At ss the pump node and the UP source's drain were still moving when the switch opened
  0.25 ns after the later current.
- A run of the trial circuit at ss that followed one 1.2 ns UP pulse for 400 ns, with probes
  on every branch of the pump node, found the UP switch carrying its full extra charge
  (90.6 fC against 91.0 fC for Icp times 1.2 ns) and all of it reaching vcp. Its own
  zero-offset cycle, however, took -2.9 fC against -0.55 fC in the bench, which is not
  explained yet, so the part of the deficit that settles later than one reference cycle is
  not yet separated from the rest.

The trial circuit opened the switch at the start of the PFD reset (when the undelayed UP and
DN fall) instead of 0.25 ns after the later current, built the replica amplifier and the hold
buffer as PMOS pairs of sg13_hv devices from vcc, put 8 pF on the UP gate and 4 pF on ibias,
and gave the hold buffer 4 pF, a 40 uA first stage and a 200 uA output stage. It cut the slope
error by about 2 points and the lines' gap at tt, but raised the static phase error at tt and
ff, needed a vcc port, and still missed the table, so it was not kept. On the way, its first
replica amplifier (PMOS pair into a 1 um NMOS mirror) left the replica node 14 mV above vcp at
0.85 V at ss and the currents 1.8 % apart, because the mirror's drains sat 0.3 V apart. A 6 um
mirror brought that to 1.4 mV and 0.13 %.

Next: measure the slow part of the charge with a settle cycle after each slope row, and then
work on the switch timing at the slow corner.
