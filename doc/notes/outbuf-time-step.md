# outbuf: delay moved with the time step

The first tt run of the outbuf testbench took the usual step of a fiftieth of the period (80 ps at 250 MHz) and gave a rising delay of 483 ps. The same run with 5 ps steps gave 464 ps, and 1 ps steps agreed within 0.1 ps. The 250 MHz run now keeps the 80 ps print step and limits the internal step to 5 ps with the fourth argument of `tran`. The ripple runs compare each edge with the same edge of a clean run on a 25 ps grid (a 200th of the period), and their result agreed with 5 ps steps within 0.05 ps.
