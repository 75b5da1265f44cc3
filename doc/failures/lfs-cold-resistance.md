# Loop-filter switch too weak at 1.14 V and -40 C

At the slow process with vdd at 1.14 V and -40 C both halves of a switch at vcp 0.6 V have
less than 0.6 V of gate drive. With the 4 um loop-filter and hold switches, the pump node was
still 64 mV above vcp when the switch opened after a 200 ps UP pulse, and that charge went to
vhold. Short pulses reached vcp 32 to 40 % short, and the static phase error was 34.9 ps. The
hold switch could not hold the pump node either, and the turn-off of the current switches left
it 44 mV below vcp when the loop-filter switch closed (-1.7 fC a cycle).

Both switches are now 8 um a side, with the loop-filter switch's NMOS at 9 um to bring its net
charge near zero at tt, and the replica's copies of the switch grew with them.
