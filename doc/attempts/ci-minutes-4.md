# ci-minutes, attempt 4

Change: the model's block runs are kept in groups under signoff, each keyed by the subcircuits
that it simulates (benches/lib/share.sh and benches/model/blocks.sh, see the model bench's
guide). A fault's rerun of the model bench takes the groups whose cells the fault leaves alone
from the sign-off run that planted it, so the filter fault (tests/faults/lf_zero_half.patch)
can run in CI as a [[fault]] judged on the peaking. Before, its rerun would have made every
block run again at tt, ss and ff, about 70 processor-minutes by the model bench's figures in
CI's run of 5db0435.

Run: `signoff sim signoff/nahir.toml model --corner CORNER` on the present cells, then the model
bench as signoff starts it for the fault: the patch applied to a copy of the tree under
/var/tmp, the sim's netlist with R1's line patched, the header naming the copy's coil model,
and SIGNOFF_DIR under faults/lf_zero_half/run in the sim's folder. Other ngspice runs shared
the machine.

| corner | run | processor-minutes | minutes | peaking_db | bw_min_mhz |
|---|---|---|---|---|---|
| tt | model bench, every group made | 20.5 | about 11 | 1.10122 | 0.867632 |
| tt | fault's rerun, charge and filter made | 2.0 | 2.0 | 2.77998 | 0.475825 |
| ss | model bench, every group made | 19.3 | 10.1 | 1.05303 | 1.04894 |
| ss | fault's rerun, charge and filter made | 2.1 | 2.0 | 2.16370 | 0.535243 |
| ff | model bench, every group made | 26.6 | 14.2 | 1.48026 | 0.67518 |
| ff | fault's rerun, charge and filter made | 2.0 | 2.0 | 3.66079 | 0.424314 |

At every corner the parameter file of the grouped runs equals that of CI's run of 5db0435 byte
for byte, and so does every figure of the model bench. The rerun's filter fit gives R1 =
9301 Ohm at tt, 10.46 kOhm at ss and 8272 Ohm at ff. The tt runs were made before the last
change to share.sh, which only stopped looking in the folder of the clean copy that
`signoff run --only faults` makes, because signoff runs that copy after the faults.

The oscillator bench and the model's block runs make no run in common, so nothing was shared
between them. At tt they simulate these operating points:

| runs | oscillator bench | model's block runs |
|---|---|---|
| every band | 0.35 and 0.85 V at the code calibrated at band 16 (12) | 0.6 V at amp code 16 |
| one band's curve | band 14 at 7 points, code 11 | bands 10, 11, 14, 15, 18 and 19 at 8 points, code 16 |
| amp code | band 16 at codes 8, 24, 10 and 14, band 14 at 8, 24, 9 and 13 | band 15 at 16 (the survey), 7, 11 and 10 |
| drift | band 14 at 0.6 V, code 11, at -40, 27 and 125 °C | band 15 at 0.6 V, code 11, at -40 and 125 °C |
| counting | 24 settling and 20 counted cycles, 52 cycles of 4.2 GHz | 18 and 12, two more at the lowest frequency expected |

No point has the same band, vtune, amp code and temperature in both, and the counts differ as
well. The model bench's guide notes that 18 settling cycles read a curve up to 2.2 MHz above the
oscillator bench's 24, so a deck that served both would move one of the two benches' figures.

Why it is not enough: the fault now adds about 6 processor-minutes and 2 minutes after the spec
runs, where it would have added about 70 and 14 to 27, but CI's run of 5db0435 took 63.5 minutes for
signoff alone, and nothing in the main spec run got cheaper. The second ten-cycle run of the
design review's R20 adds about 20 processor-minutes a corner to the loop bench, whose ff corner
starts 34 minutes in and ends the sign-off.
