# pfd: watchdog tripped on wide start-up pulses

At 200 MHz with P8 about 1 ns late at pump release, dn is high for about 4.3 ns of every period. The ramp precharge PMOS (0.64 µm) could not refill the 85 fF ramp in the 0.7 ns gap, so the ramp fell a little further every period and the watchdog fired after a few cycles at tt, although no single pulse was longer than 5 ns.

The precharge PMOS is now 2 µm, and the ramp comes back to the rail within the gap. The bench has a wide case (fb 1.2 ns late at 200 MHz, about 3.8 to 4.1 ns dn pulses at every corner) that reports stall_wide_pulses, which reads 0 at tt, ss and ff. A lag below 1.1 ns is swallowed by the reset at ss, so the case uses 1.2 ns.
