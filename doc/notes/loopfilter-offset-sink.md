# Loop filter offset sink 7 % high

With the sink drawn as a single W = 4 um device against the W = 2 um input diode, it drew 21.5 uA instead of 20 uA and the V-to-I zero moved to 0.43 V. The wide and narrow devices do not mirror exactly at L = 2 um. The sink is now two devices of the same size as the input diode, which gives 20.0 uA and a zero at 0.40 V in the same scratch DC sweep at tt.
