# late threshold under the widest pulse with fast passives

The late timer was an rppd and cap_cmim RC of about 19 kOhm and 150 fF. Its delay follows the
passives, while the widest legitimate pulse (the MASH's 0.95 ns plus the reset overlap) follows
the kit cells of the reset, which are slowest hot at low supply. With fast passives at 125 C and
1.14 V the two met. Measured with 50 ps sweep steps, the margin was 0.050 ns at ff, -0.004 ns
at tt and -0.107 ns at ss, against 0.3 ns.

The timer is now an RC of about 15 kOhm and 150 fF followed by a kit NAND2 and
sg13g2_dlygate4sd3_1, the same cells as the reset path, so the part of the threshold that covers
the reset overlap moves with it. The RC covers the fixed 0.95 ns and the margin at fast
passives. The first stage on Q keeps its sizes, and the reset overlap moved by 0.5 ps at tt,
0.9 ps at ss and 0.2 ps at ff.

| corner | widest pulse (ns) | late sets at, before (ns) | after (ns) | margin, before (ns) | after (ns) |
|---|---|---|---|---|---|
| tt | 1.703 | 2.295 | 2.544 | 0.542 | 0.791 |
| ss | 2.033 | 2.825 | 3.276 | 0.744 | 1.192 |
| ff | 1.492 | 1.792 | 1.941 | 0.250 | 0.399 |
| ss_cold | 1.899 | 2.992 | 3.397 | 1.045 | 1.446 |
| ff_hot_low | 1.706 | 1.806 | 2.155 | 0.050 | 0.399 |
| tt, fast passives, 125 C, 1.14 V | 1.849 | 1.893 | 2.342 | -0.004 | 0.443 |
| ss, fast passives, 125 C, 1.14 V | 2.027 | 1.969 | 2.618 | -0.107 | 0.541 |
| ff, slow passives, -40 C, 1.26 V | 1.495 | 2.594 | 2.594 | 1.050 | 1.049 |

The margin is taken from the widest sweep pulse that left late clear, 50 ps below the pulse
that set it. The threshold now stays between 1.94 and 3.40 ns, and ss_cold is the longest.
The testbench runs the crossing with fast passives at 125 C and 1.14 V at the process of each
corner, and row late_margin_hot holds it.
