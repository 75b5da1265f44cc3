# Full transistor run of the loop at tt

`make loop CORNER=tt TEMP=27` runs the whole loop with every analog block on transistors: the
oscillator fit and band choice, the operating point of the oscillator side, a 200 ns probe
with the pump disabled, and then the closed loop with a 200 ps reference phase error, the pump
enabled at 200 ns. LOOP_US sets the stop time (5 us by default).

| attempt | what happened |
|---|---|
| 1 | Stopped at once in the build: make exported TEMP=27 and iverilog took it as its temporary folder (doc/failures/make-temp-variable.md). |
| 2 | Started at nice 19 beside the corner runs of the loop bench, and stopped during the oscillator fit to free the cores for CI. No transistor time step of the loop was simulated. |
| 3 | LOOP_US=0.5 on the Sparse solver. Stopped after 58 minutes of CPU, still inside the 200 ns probe, to start again under KLU. |
| 4 | LOOP_US=0.3 under KLU. The probe ran its 200 ns in about 40 minutes of CPU, but its phase error could not be taken: the moduli on the bits were every second value of the MASH's own sequence, because the co-simulation bridge clocked the MASH twice on every fdiv edge (doc/failures/cosim-clock-unknown.md). |
| 5 | LOOP_US=0.3 under KLU with the bridge mended. The probe ran, but its phase error could not be taken over its last 50 ns, which held only 7 reference cycles against the 8 of the average. The bench now takes it over ten reference cycles. The closing run was then started by hand from the deck that the bench writes, with the reference delay from that measure over ten cycles (6.877 ns), once to 0.26 us and once to 0.3 us. Both finished. |

## Attempt 5, to 0.26 us

The probe gave e = 2077 ps over its last ten cycles (the transistor MMD's start-up leaves
fdiv about 2 ns late), so the reference was moved by 1877 ps for a closing error of 200 ps.
The closing run to 0.26 us finished with every analog block on transistors and the MASH as
RTL: 69,032 time points (a mean step of 3.8 ps) in 3342 s on one core, beside CI's run.

| time | e, 8-cycle mean | vtune |
|---|---|---|
| 60 ns | 232 ps | 0.619 V at 50 ns |
| 127 ns | 194 ps | 0.628 V at 100 ns |
| 194 ns | 133 ps | 0.655 V at 199 ns |
| 207 ns, pump enabled at 200 ns | 121 ps | 0.659 V at 210 ns |
| 247 ns | 104 ps | 0.618 V at 259 ns |

The row's figure can't be taken from this run: 60 ns of closed loop is far short of the 1 us
settling window, and over its last ten cycles e is 149 ps, so the bench's rule prints the applied
200 ps. Two things are seen that the settling run does not show. While the pump is disabled,
vtune rises by 36 mV, so e falls by 0.7 to 1 ps a ns and the loop closed at about 127 ps
instead of 200 ps. After the pump is enabled, UP is on 1.16 ns longer than DN in total, yet
vtune falls by 41 mV (about 4 pC leaves the filter, as the settling run shows at a smaller
scale), and e falls more slowly, 0.35 to 0.46 ps a ns. Both point at the pump's state while
cp_en is low and at its start when cp_en rises. They are not yet explained.

## Attempt 5, to 0.3 us

The same deck to 0.3 us finished too: 79,552 time points in 3935 s on one core, beside CI's
run. Its first 210 ns follow the 0.26 us run. After that the two part by a few ps, because the
solver's steps differ with the stop time.

| time | e, 8-cycle mean | vtune |
|---|---|---|
| 207 ns | 121 ps | 0.659 V at 210 ns |
| 234 ns | 103 ps | 0.637 V at 250 ns |
| 260 ns | 96 ps | 0.608 V at 270 ns |
| 287 ns | 96 ps | 0.598 V at 299 ns |

Over its 100 ns of closed loop the loop stops the drift that it closed on: vtune returns from
0.659 V to 0.598 V, near the 0.590 V that the fit gives for the lock frequency, and e holds at
about 96 ps from 260 ns on. UP is on 1.73 ns longer than DN in total, the right sign for a late
fdiv. Taking e the rest of the way is the loop's settling, about a microsecond, which this run
does not reach: over its last ten cycles e is 115 ps, so the bench's rule prints the applied
200 ps.

## Cost

On this machine, under KLU with xtrtol = 7 and the 4.5 ps ceiling, the transistor deck costs
about 48 ms a time point on an idle machine (the ten-cycle run at tt: 25,982 points for 105 ns
in about 21 minutes) and about 60 ms beside other runs (the probe of attempt 5: 52,945 points
for 200 ns in about 52 minutes). A settled run (the 200 ns probe and 5 us of loop) needs about
1.4 million points, about 20 hours on one core, so CI judges the loop by the settling run with
the behavioural oscillator and dividers and by the ten-cycle run on transistors (see README).
