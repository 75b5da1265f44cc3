# Pump's bias not settled at release in band-hold, slow and cold

Band-hold skips both searches and releases the pump's switches straight after the bias wait,
which lasted 2.03 us (76 ticks). The pump bench's start deck at the slow process with -40 °C
(make crossings, ss_cold) gave the UP gate within 1 mV of its final value 2.16 us after cpbias's
enable, so a band-hold start there would give DN-heavy pulses for the first reference cycles.

The bias wait now lasts 113 ticks (3.01 us), which adds about 1 us to a full sequence and to a
band-hold start. The pump bench holds the settling time to 3.0 us at tt, ss and ff (row
bias_settle), and the logic bench asks band-hold for a lead of at least 3 us.
