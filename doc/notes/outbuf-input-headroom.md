# outbuf: input pair pushed into triode by diode loads

The first cut used the input pair with low-Vt PMOS diode loads on vdd_quiet, mirrored straight to the CMOS node. In the outbuf testbench at tt it gave a rising delay of about 690 ps, and the operating point showed the conducting input device with 20 to 50 mV across it. The input common mode sits at VDD - 0.2 V, above vdd_quiet, so the drains must stay above about 1.07 V for the pair to saturate, while a diode load carrying the tail current drops 0.7 V from a 1.5 V rail. In triode the gate-drain capacitance grows and the drains follow the tail node, which delays the differential signal by about 220 ps.

The fix splits the buffer in two. The input pair now has 6.5 kOhm poly loads with a 0.2 V swing, which keep it saturated at the crossing, and a common 2.6 kOhm resistor lowers the load common mode by 0.1 V so that a second, small pair can drive the diode loads and mirrors. The rising delay at tt fell to 464 ps (scratch runs of the outbuf testbench).
