# Step response read from a run that still settles from its start

The loop bench took the correction sign and the model's agreement from one transistor run
with a 100 ps reference step. Over its ten cycles the run also relaxes from its start: vcp moves
toward C1, the oscillator's bias networks settle, and vtmon's start-up charge moves holdref and
vtune. At tt the run without the step moves vtune by up to 6 mV from the alignment, while the
step moves it by 0.5 mV after one cycle. The integral slopes read -63, -48 and -40 mV/us at tt,
ss and ff instead of the step's own, and at ss vtune rose while the pump's net charge lowered
it, so the sign came out -1. The model, started from the run's state, was given the drift of a
separate oscillator run, which moved its frequency deviation from -0.61 to -1.17 MHz.

The bench now runs the transistor deck twice from the same start, with the step and with the
step at zero, and takes every step figure from the difference. The model runs twice from the
same state in the same way, and nothing from another run is added to it. The measure reads
vtune in all four runs over the nanosecond before the same instants, the earlier edge of each
pair, because the model's own vtune moves by up to 0.36 mV/ns after its start and the stepped
edge comes 100 ps later.
