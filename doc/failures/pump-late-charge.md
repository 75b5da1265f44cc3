# Pump bench missing the late part of a pulse

The pump bench took the charge of each offset from its own reference cycle. A run at ss that
followed a 1.2 ns UP pulse with 20 cycles at zero offset, against the same run without the
pulse, found 2.5 % of the pulse's charge arriving in the next four cycles. After a long pulse
vhold is tens of mV away from vcp, and at each following overlap the pump node is charged to
vhold and handed back to vcp, until the hold buffer has caught up. The loop, at about 1 MHz,
counts that charge with the pulse. Because the slope rows alternate in sign, the late part of
each row also landed in the next row with the wrong sign.

Each slope row is now followed by four cycles at zero offset, and their charge less the
zero-offset charge is added to the row. Short pulses leave under 0.1 fC for later cycles, so
the fine rows keep one cycle each.
