# jitter, attempt 4

Change: the estimate, not the circuit. The pump's noise is kept apart for UP and DN, and each
source reaches vcp for its share D of a cycle with D^2 on its slow part and D on its white part
(the design review's R25 and R35). The oscillator's phase noise adds the core's collector shot,
base resistance and flicker noise and the tail DAC's noise, from .noise at 12 bias points of the
cycle weighted by the kicks' sensitivity. The PFD, MMD, /2 and output buffer get .noise at their
switching points. The model prints each source of the architecture's jitter budget.

Run: CI's block runs of commit 5db0435 at tt, ss and ff, copied, with only the new decks run
there with ngspice (pump noise to 10 GHz, the oscillator's cycle and bias points, the PFD, MMD,
/2 and output buffer), params.py on each folder, and the model in fractional mode at N = 27.9
(`nahir_model --params model/params/CORNER.params --mode frac --ndiv 27.9 --step-phase 0.015`).
The figures are estimates.

| corner | jitter_ps | pump | oscillator | MASH (folded part) | filter | MMD | PFD | reference | obuf | /2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.63 | 0.38 | 0.39 | 0.26 (0.23) | 0.14 | 0.09 | 0.02 | 0.06 | 0.02 | 0.01 |
| ss | 0.77 | 0.56 | 0.37 | 0.31 (0.29) | 0.19 | 0.12 | 0.04 | 0.06 | 0.04 | 0.03 |
| ff | 0.48 | 0.28 | 0.25 | 0.26 (0.21) | 0.11 | 0.08 | 0.02 | 0.06 | 0.02 | 0.00 |

With 24 bias points in place of 12 at tt, the oscillator's phase noise moves by at most 0.12 dB
from 10 kHz to 10 MHz and jitter_osc_ps from 0.393 to 0.388 ps.

The same block runs with the former estimate gave 1.07 ps at tt (pump 1.02, oscillator 0.07),
1.34 ps at ss (pump 1.28, oscillator 0.10) and 0.90 ps at ff (pump 0.85, oscillator 0.06).

| corner | D, UP | D, DN | both-on time, UP and DN | single-sided time, each |
|---|---|---|---|---|
| tt | 0.0976 | 0.0931 | 514 ps, 484 ps | 137 ps |
| ss | 0.1388 | 0.1312 | 788 ps, 738 ps | 137 ps |
| ff | 0.0744 | 0.0714 | 359 ps, 339 ps | 137 ps |

The row is met at every corner, with 0.73 ps to spare at ss. Two shares of the budget are not:
the oscillator's 0.2 ps at every corner, and the MASH through a linear pump's 0.15 ps at ff
(0.163 ps). The oscillator's phase noise at 1 MHz is -108.4 dBc/Hz at tt before the /2, where the
former estimate from the coil and the collector shot noise alone gave -122.9 dBc/Hz. Below about
20 MHz it is set by the tail DAC's noise, about 3.7e-10 A/rtHz at tt up to 10 MHz, which the
pair's current pulses deliver about half a radian before the sensitivity's zero. The collector
current into outp peaks near 4.2 rad from outp's rising crossing, and outp's sensitivity crosses
zero near 4.7 rad. The mean of the sensitivity weighted by the pulses is -8.8e10 rad/C at tt,
against an rms sensitivity of 2.2e11 rad/C. Filtering the DAC's reference below 1 MHz, or
centring the pulses on the sensitivity's zero, is the next thing to try.
