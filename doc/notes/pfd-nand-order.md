# pfd: up and dn widths differ in lock

At ss the coincident case gave an up pulse of 334 ps and a dn pulse of 342 ps, a static offset of 8 ps that the loop would have to null with a phase error. The reset NAND had up on the top transistor and dn on the bottom one, so the output that arrived second saw a different delay to both_b.

The reset gate is now two half-width stacks with the inputs in swapped order. The ss run of the lock case then gives 327 ps for both.
