# Delay cell: first line far too fast

The first chain of cells (pair 16/0.5, loads 6/0.35, no added capacitance, ideal tail and replica bias) gave 2.1 ns from P0 to P8 at 56 uA, against the 6.5 to 7.5 ns wanted for band 0 at the slow end. Adding 25 fF to every node moved the delay by about 118 ps a cell, so the chain-driven κ is close to 0.66 and the effective node capacitance was only about 56 fF.

Two things were wrong in the budget. The gate of the next pair loads the node by well under its full gate capacitance, and κ in a chain of these cells is about 0.66 rather than 0.9. With κ at 0.66 the node needs about 170 fF for 7 ns at I_0 = 50 uA.

Fix: the linear part of the node capacitance is a MIM from each output to vdd inside the cell. It was 53 fF (w = l = 5 um) with the first output buffer, whose input measured about 57 fF in its own bench, and band 0 at 0.4 V gave 6.99 ns. The revised buffer loads the node less and the same line gave 6.31 ns, so the MIM is now 73 fF (w = l = 5.9 um) and band 0 gives 6.98 ns in the tt run of the vcdl bench. The MIM has to follow any further change of the buffer input.
