# DC sweep after a transient read wrong node voltages

The MMD's noise deck first ran a short transient for the converter's slope and then swept the
converter's input level to find its switching point. The sweep never crossed mid-swing, and its
measure failed with "out of interval". Printed, the sweep showed cml_n at 2.376 V where the
operating point before the transient gives 2.500 V, with nothing in the deck that could drop
0.12 V across the 190 ohm source resistor. The same sweep in a deck without the transient
crossed at 0.3165 V. The kit's rppd carries a self-heating node, and the sweep after the
transient seems to start from the transient's last state rather than from a fresh operating
point. The noise decks now run every sweep, operating point and .noise first and the transient
for the slopes last.
