# Sampler threshold moved with the time step

The first tt run of the sampler testbench gave a threshold of -83.8 ps with the usual step of a fiftieth of the period (80 ps at 250 MHz). The same deck with steps of 20, 8 and 4 ps gave -94.3, -94.7 and -94.7 ps, so the coarse run was 11 ps off.

The step also bounds the internal time step, and 80 ps is too long to follow the flip-flop's master latch while it is deciding, so the resolved state depended on where the steps fell near the clock edge.

The fix keeps the print step at a fiftieth of the period and limits the internal step to 8 ps (a 500th of the period) with the fourth argument of `tran`. Runs at a finer limit (4 ps) moved the threshold by less than 0.1 ps.
