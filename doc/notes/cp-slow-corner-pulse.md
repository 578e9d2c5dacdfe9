# Pump testbench: 150 ps pulses lost at the slow corner

At ss, 125 °C, with the detector levels at 1.35 V, the testbench's kit inverters turned a 150 ps source pulse into a triangle that peaked at 1.25 V. In one version only the dn side switched and the charge a cycle was -5.8 fC, and after the testbench drivers were changed the pulses vanished altogether and the figure read 0.0 fC, which looks like a pass. The testbench now uses 300 ps pulses at the slow corner, where the detector's overlap is longer too, and prints nan unless the run reached its end and both switch lines swung rail to rail. A run with a wrong sweep source and a short transient printed nan for every figure.
