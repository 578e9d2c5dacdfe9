# Pump: latch level shifter too slow for 150 ps pulses

The first gate drivers used a cross-coupled level shifter on vdd, fed by up and upb. In the 250 MHz run with 150 ps pulses the side that rises through the weak latch PMOS never finished, so up_high and dn_high stayed near 0 V. The dump switches stayed on and the sink never reached vctrl, which gave +9.9 fC a cycle. The shifter was replaced by plain inverters on vdd, which restore a 1.35 V to 1.5 V input without a latch (the input PMOS leaks a little while the input is high).
