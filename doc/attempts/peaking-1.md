# peaking, attempt 1

Run: the same as bandwidth_low attempt 1 (model bench block runs at tt, ss and ff with R1 at
15 kOhm, then the model's N sweep). Peaking was 1.54 dB at tt and 2.14 dB at ff, both at the
lower landing extreme, where the loop gain is lowest and the crossover comes closest to the
filter's zero. ss was not judged (see bandwidth_low attempt 1).

Next step: R1 raised to 18.5 kOhm, which moves the zero down with the gain up.
