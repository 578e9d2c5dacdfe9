# outbuf: local mismatch far above the 3 ps budget

A scratch Monte Carlo of local mismatch (30 samples, tt, the testbench drive and load) gave a standard deviation of the rising delay of 23 ps with 300 ps input edges and 56 ps with 1.2 ns edges. The 8 um2 input pair alone accounts for 0.7 ps and 2.6 ps (1.7 mV of offset at 0.43 and 1.5 ps/mV). A sensitivity sum over the threshold of every device gives 18 ps at 300 ps edges, with the largest terms in the short-channel mirrors: XM10 11 ps, XM9 10 ps, XM13 6 ps, XM12 6 ps, XM7 4 ps, XM11 4 ps.

The cause is the structure, not the sizes. The summing node slews with mirrored currents, so a mirror error of 5 to 10 % (9 to 11 mV of threshold on 0.15 um devices) moves the delay by that fraction of the slewing time, and the second pair follows the input slope, so slower edges make it worse. Longer mirrors do not fit under vdd_quiet (with L = 0.3 um the output stopped switching), and wider ones keep the same current error. The bias adds a term of its own, because each buffer's delay scales with its local current.

This is not fixed. A differential-to-CMOS stage that regenerates independently of the input slope, or a shared bias line and about twice the current in the second stage, are the options to study. The spacing bench will show the effect on P1 to P8.
