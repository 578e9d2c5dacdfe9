# pfd: pump stayed on for 1.5 ns after stall at ss

In the ss run of the fb-stopped case, up was still at 0.79 V a full nanosecond after stall rose. The hold PMOS on the eval node and the PMOS that raises clear were minimum size, so the hold fought the eval stack until the arm node discharged, and the slow ramp edge made the latch slow as well.

The run pull-downs, the hold PMOS and the clear PMOS were widened. The bench now reports stall_pump_off_ns, the time from stall rising to up falling, which reads 0.72 ns at tt and 1.05 ns at ss, and stall_pump_max_mv while stalled, which stays below 0.1 mV.
