# outbuf: delay follows vdd_quiet through the bias

The buffer has no bias port, so it makes its own current from a resistor on vdd_quiet into a diode. In the first cuts the rising delay moved by -9.7 ps for +20 mV on vdd_quiet, because the current follows (vdd_quiet - Vgs)/R and the delay scales roughly as 1/I.

A beta-multiplier bias was tried to remove the supply term. With regular PMOS mirrors it never started properly (the diode needed 1.4 V and the cascode node sat at 0.08 V). With low-Vt PMOS it ran and cut the supply term to 1.2 % of current per 20 mV, but its current rests on a 50 mV difference of gate voltages, so 3 mV of local mismatch moves it by about 6 % and the buffer delay by tens of ps. The resistor bias was kept, with 16 um2 and larger devices for the diode and the tail mirrors, and the supply term is reported by the testbench as outbuf_dj_vq_ps_per_mv (0.26 ps/mV at tt). At the regulator's 15 dB this is about 0.9 ps for 20 mV on vdd, on top of outbuf_dj_ps.
