# P1 to P7 early on the drawn line

Seen: on the extracted line with one conditioning cell, the spacing bench without mismatch gave 24.4, 26.6 and
20.4 ps at tt, ss and ff (`signoff sim signoff/bridl.toml spacing --samples 0`, one run each). Every phase from
P1 to P7 read 9 to 26 ps early, and P0's buffer took 24 ps longer than P8's at tt (2128 against 2104 ps).

Cause: cell 0 was driven by the conditioning cell, whose own input is the reference buffer's full CMOS swing.
In a lock-deck run at tt, band 3, 4 ns, node 0 swung 0.305 V against 0.27 V at nodes 1 to 8 and its edge was
4 % steeper, so buffer 0 saw a different input from the other buffers. Buffer 0 also had the quiet bias column
as its neighbour where the others have a switching buffer.

Fix: a second conditioning cell between the first and cell 0, with a spare buffer on its node in the column
above. Buffer 0's lag behind buffer 8 fell to 17, 7 and 7 ps at tt, ss and ff, and the spacing error to 21.3,
20.3 and 18.8 ps (same runs on the new layout). The block grew by one column to 809.76 um. P1 to P5 still read
15 to 21 ps early, because the node swing keeps falling along the line (0.27 V at node 1 to 0.265 V at node 8)
and the early stages run fast. That is the settling problem of the pending finding `spacing_duty_cycle`, and it
stands on the pending list as `line_swing_gradient`.
