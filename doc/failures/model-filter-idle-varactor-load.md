# The model's filter carried the idle core's load on vtune

After vco_core's varactor ladder was lowered by 55 mV, model_agreement at ff went from 13.7 %
(CI's run of a1d54e0) to 23.76 % (CI's run of d77ed41), with the model's frequency deviation
0.450 MHz against the transistors' 0.364 MHz.

The loop bench's pair at ff, run by hand on the same cells, gave 23.76 % again. Cycle by cycle
(doc/attempts/model_agreement-5.md), the difference of vcp at the reference edges agreed within
2 % between the model and the transistors, but vtune's difference was 8 to 14 % larger in the
model. The charge through R3 over vtune's difference put 1.70 to 1.88 pF on vtune in the
transistor runs, rising over the ten cycles, against the model's 1.579 pF.

Cause: the filter was fitted to the AC impedance of lf loaded by vco_core's vtune input at an
operating point, where the core does not oscillate and vtune sat at 0.6 V. The oscillating
varactors load vtune differently, and with the lag of their gates, which return to their
ladder taps through 31 kOhm: at ff, band 24 and amp code 9, a 20 mV vtune step from 0.526 V
drew 0.53 pF at once and 0.35 pF more through 7.9 ns, where the idle core's fit had put
0.66 pF on vtune beside lf's own 0.92 pF. Where on the varactors' curve the idle operating point
sits moves with the ladder, so the lowered ladder moved the error.

Fix: the vtune step runs of the model bench write the current into vtune, the bench fits the
load at once and its branch from it, the filter is fitted to lf alone, and the model carries the
load on its vtune node as a capacitance and a resistor-capacitor branch (osc_vtune_load,
osc_vtune_load_branch). model_agreement at ff came to 16.5 % by hand.
