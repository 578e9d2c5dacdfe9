# Pump: overlap window never opened

To make each pair close its new switch before opening the old one, each switch line was built as the AND of two taps two stages apart, first from kit inverters and NAND gates. The taps came out 80 to 100 ps apart, so with 150 ps pulses the AND window lasted about 40 ps and the NAND output fell only to 1.15 V. The dump switches never opened and the charge a cycle was +13 fC for up alone instead of about 16 fC. The lines are now the NOR (NAND for the sink) of one phase and the late copy of the other phase. The late copy is one inverter on the opposite phase of a latch-aligned pair, so the overlap is one stage (about 35 ps) and every line gets a full-width pulse.
