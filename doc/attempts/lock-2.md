# lock, attempt 2

Change: the pump is started in two steps, as the product now does it. The logic raises bias_en,
which enables cpbias, as the bias wait begins, and raises cp_en, which now enables only the
switches of cpsw, at release. While cp_en is low both currents run into the pump's hold node
and the replica amplifier settles the UP gate. The loop bench follows the product. In the
settling run cpbias is enabled from the start at its operating point with the switches idle,
as after the band search, and cp_en rises at 200 ns. The transistor run starts in lock, from
the pump's operating point with both enables high. No circuit was changed for this attempt.

Run: `signoff sim signoff/nahir.toml loop --corner CORNER` on the schematics, one corner at a
time, with the bench of commit b7d0c24 and the model built from commit 1f35820.

| corner | band, vtune at lock, amp code | e at closing | e over the last microsecond | settled_error_ps | attempt 1 |
|---|---|---|---|---|---|
| tt | 15, 0.5788 V, 11 | 200.3 ps | 4.15 ps | 3.21 | 2.64 |
| ss | 8, 0.5895 V, 16 | 199.6 ps | -4.64 ps | 2.81 | 13.31 |
| ff | 24, 0.6260 V, 9 | 199.6 ps | 4.03 ps | 3.14 | 4.93 |

At ss vtune stands at 0.5895 V until the switches are released, rises to 0.614 V by 0.4 us,
undershoots to 0.586 V at 1.0 us and is back within 0.5 mV of its final value by 1.5 us. In
attempt 1 it first fell to 0.531 V, because the loop saw DN-only pulses while the UP gate was
still slewing, and then swung to 0.695 V. At tt the same response peaks at 0.604 V, dips to
0.577 V and settles by 1.5 us, and at ff it peaks at 0.654 V and dips to 0.624 V. The lock row
is met at all three corners.

The transistor run starts from the same state as before, because both enables then came from
one source standing at t = 0 and the pump's operating point with both high is unchanged. Its
figures from the same bench runs are below. The comparison with the model was last changed in
commit 1147564, so agreement_pct is not set against older runs.

| corner | count_errors | correction_sign | power_mw | agreement_pct |
|---|---|---|---|---|
| tt | 0 | 1 | 49.78 | 16.97 |
| ss | 0 | -1 | 44.43 | 10.63 |
| ff | 0 | 1 | 58.39 | 32.83 |

correction_sign stays at -1 at ss and agreement_pct over 20 % at ff (the integral slope, -33.0
mV/us on transistors against -22.2 in the model). This change does not touch either, and both
are left to the rework of the comparison (the design review's R20).

A separate run of cpbias and cpsw alone, with bias_en rising on a standing supply, vcp held at
0.6 V and the switches idle, gives the time for the UP gate to come within 1 mV of its final
value: 0.79 us at tt, 0.98 us at ss, 0.56 us at ff, 1.30 us at ss with -40 °C and 0.49 us at ff
with 125 °C and 1.14 V. A full sequence gives the bias about 24 us before release and band-hold
gives it the 2.03 us bias wait, so the UP side is settled at release in either mode.
