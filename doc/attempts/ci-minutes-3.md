# ci-minutes, attempt 3

Change (not taken into the product): the settling run's behavioural oscillator and dividers were
rebuilt so that the analog solver sees events at fdiv's rate only. A B source integrates the /2
output's phase from the fitted tuning curve, a d_osc at fdiv's rate places each edge where the
phase reaches a level that the Icarus logic moves on by each cycle's modulus, and the modulus
latency, start modulus and release stay as in the product's deck. The aim was to cut the
settling run, which cost 27 to 29 processor-minutes a corner in CI's run of e78b39b.

The installed ngspice's d_osc does not integrate its control. It reads it once, about three
quarters into each half period, and places the edge from that reading, so a d_osc controlled by
the fitted frequency over the modulus would have timed each fdiv cycle from one sample of
vtune. The phase is therefore integrated in a source of its own.

Run: an open-loop check of both decks on the same vtune ramp (0.4 to 0.8 V over 1 us) and MASH
sequence, and `LOOP_PARTS=settling CORNER=CORNER bash benches/loop/run.sh` with each deck on the
present cells, two to three other ngspice runs on the machine.

| corner | deck | settled_error_ps | processor-minutes | time points |
|---|---|---|---|---|
| tt | fdiv-rate events | 3.20 | 16.9 | 94,520 |
| tt | product's deck | 2.77 | 16.3 | 89,323 |
| ss | fdiv-rate events | 4.27 | 16.9 | 85,901 |
| ss | product's deck | 3.21 | 15.4 | 81,004 |
| ff | fdiv-rate events | 3.33 | 20.4 | 99,969 |
| ff | product's deck | 3.24 | 16.8 | 94,862 |

The new deck's fdiv edges at the kit buffer's input lie within 0.01 ps of the exact phase
integral (the product's deck within 0.15 ps), and its logic saw no rejected steps. It costs the
same, because 62 % of the time points fall in the 3 ns after each reference edge, where the PFD,
pump and filter switch, and the oscillator's edges had added few. The 27 to 29
processor-minutes of CI's run reflect the machine's load rather than the deck. The settled
error rose by up to 1.1 ps (ss), most likely because the kit buffer's simulated delay on fdiv
varies from edge to edge (49.9 to 54.1 ps) with where the time steps land in the new deck. The
change is kept on a branch of its own and not in the product.
