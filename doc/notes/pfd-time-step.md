# pfd: overlap moved with the time step

With the usual step of a fiftieth of the period (80 ps at 250 MHz), the tt run of the pfd testbench gave overlap_ps = 210.9 and pfd_current_ua = 50.8. The same netlist with 10 ps steps gave 203.4 and 49.8, and with 20 ps steps 204.0 and 49.8. The overlap is a pulse of only a few gate delays, so the testbench now runs with a 20 ps step (a 200th of the period).
