# Loop filter presets slow at ss

A 250 uA preset ladder fed from a 25 uA master settled in 79 ns at tt but 97 ns at ss (1.71 V, 125 °C) with resistors and capacitors high, close to the 100 ns allowed. About 30 ns of that was the ladder source turning on, since its gate (about 0.85 pF) is released from vdd and pulled down by the master current only. The ladder now runs at 300 uA from a 50 uA master, which lowers the tap impedance and speeds the turn-on. The loopfilter testbench then gives 65 ns at tt, 60 ns at ss and 50 ns at ff.
