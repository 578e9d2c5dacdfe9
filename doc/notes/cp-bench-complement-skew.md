# Pump testbench: complement input one gate early

The first testbench made upb and dnb with one inverter and up and dn with a second one, so the complements led by one gate delay. The overlap gates take both phases, and with that lead the overlap vanished at one edge of each pair. source_drain rose by 90 mV at the on edge and the charge a cycle was +2.1 fC at 0.85 V. The detector's outputs cross together by design, so the testbench now drives the true and complement inputs from separate sources through identical inverters, which gave -0.11 fC in the same run.
