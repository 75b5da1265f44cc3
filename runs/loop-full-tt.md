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
| 5 | LOOP_US=0.3 under KLU with the bridge mended. RESULT5 |
