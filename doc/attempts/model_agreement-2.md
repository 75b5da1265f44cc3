# model_agreement, attempt 2

Run: `signoff sim signoff/nahir.toml loop --corner tt` on the schematics, as in attempt 1, with
two changes. The model's tuning curve was taken at the transistor run's amp code (9 at tt), and
the transistor run started its pump and bias from their own operating point (pump enabled and
idle, vcp at the lock voltage) through .ic lines.

| figure | transistors | model | difference |
|---|---|---|---|
| proportional step of vtune (mV) | -10.1 | -4.7 | 53 % |
| integral slope of vtune (mV/us) | -517 | +61 | 112 % |
| frequency deviation (MHz) | -2.03 | -0.33 | 84 % |

The amp code brought the model's fdiv edges within 6 ps a cycle of the run's (11 ps before).
The pump's operating point made the start worse. The deck ramps vdd from zero in 1 ns, because
the whole loop's operating point does not converge, so the pump's nodes start at values that do
not fit a zero supply. vcp fell from 0.585 to 0.527 V in the first reference cycle while C1 held
0.579 V, and at the alignment vcp was still 30 mV under C1. The model starts from that state and
relaxes vcp upward, but the run's vcp kept falling by about 30 mV over the ten cycles after the
alignment. That is about 15 fC a cycle more DN charge than the PFD's pulses give through the
measured Q(dt), which is taken with vcp steady at 0.6 V.

The pump's operating point is taken out again. What drains the filter in the run after the
alignment is not found yet. The next attempt measures the pump's charge cycle by cycle in the
transistor run (the current through the loop-filter switch) against the model's, so that the
part that the model lacks is seen directly.
