# jitter, attempt 1

Run: the model bench's block runs on the schematics with R1 at 18.5 kOhm, then the model's
fractional-mode run at N = 27.9. The figures are estimates.

| corner | jitter_ps | pump | MASH (folded part) | filter | oscillator | reference |
|---|---|---|---|---|---|---|
| tt | 1.59 | 1.56 | 0.27 (0.24) | 0.14 | 0.07 | 0.06 |
| ss (cpsw before its last delay-line change) | 2.69 | 2.18 | 1.56 (1.56) | 0.19 | 0.11 | 0.06 |
| ff | 1.25 | 1.22 | 0.22 (0.14) | 0.11 | 0.06 | 0.06 |

The pump's share dominates. With one current on, its output noise is 3.3e-11 A/rtHz from
0.3 to 10 MHz at tt, and it reaches vcp about 5.7 % of a cycle (0.24 ns with the switch still
closed after both currents start, plus half the MASH's mean time error of 0.27 ns). At ss the
MASH's noise folded by the pump's nonlinearity adds 1.56 ps. The pump's noise and its
linearity at ss are the next steps.

With the bias current from an ideal source in place of cpbias, the pump's noise at 1 MHz falls
from 3.3e-11 to 1.5e-11 A/rtHz at tt, so cpbias carries about 80 % of the noise power. A
low-pass on the bias that cpbias hands to the pump is the first thing to try.
