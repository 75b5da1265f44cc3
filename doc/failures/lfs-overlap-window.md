# Overlap charge read before the switch had closed

The pump bench took the charge that passes the loop-filter switch from 0.2 to 1.6 ns after the
edges, with a fixed 0.6 ns overlap. Once the PFD drove the pump, its overlap grew to 1.07 ns at
ss, and with the first cut's switch control the switch closed 0.96 ns after UP fell at the pump.
At ss and vcp 0.6 V a window that ended 1 ns after UP fell read -1.51 fC, while one that ended
2.5 ns after read -0.25 fC and the whole cycle -0.24 fC. The switch's closing returns about
1 fC of the charge that its opening put on vcp, and the window had cut it off.

The window now runs from 0.1 ns before UP reaches the pump to 2.5 ns after it falls, taken from
the PFD's own edges at each zero row, so it holds the closing and the pump node's settling at
every corner.
