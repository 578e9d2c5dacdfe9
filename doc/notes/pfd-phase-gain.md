# pfd: short pulses come out shorter than long ones

With the reset gate fed from its own small inverter on the eval node, the overlap came down to 149 ps at tt, but the tt run of benches/pfd.sp read up_minus_dn_ps = 161 and up_minus_dn_ps_early = -206 for a 100 ps phase step. The late flip-flop was reset before its output chain had finished rising, so its pulse came out short while the early one was complete. The reset gate also had its inputs in a fixed series order, which made the two signs differ.

We moved the reset gate onto buf, the node that also feeds the output predrivers, and swapped the stack order in half of the gate. The error is now symmetric but still there. The tt sweep of phase steps with the final netlist gives:

| fb late by (ps) | up width minus dn width (ps) |
|---|---|
| 20 | 32 |
| 50 | 75 |
| 100 | 134 |
| 200 | 238 |
| 400 | 436 |

So the detector gain is about 1.5 within 50 ps of lock and 1.0 beyond 100 ps, with an offset of about 35 ps. At ss the 100 ps point reads 143 ps. The loop model should take this curve rather than a unit gain. Shorter overlaps made the curve worse, so a fix needs faster set edges in the flip-flops, not a faster reset.
