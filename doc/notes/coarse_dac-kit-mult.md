# Coarse DAC: unit currents off by the unit count

The first DAC used `mult=` on the kit PMOS current sources to set the unit ratios. The DC check gave 20, 40, 60, 60 and 100 uA at the cell for codes 0, 1, 5, 10 and 15 instead of 50, 60, 100, 150 and 200 uA. The kit's device subcircuits take `mult` as a parameter but do not pass it to the model, so ngspice ignores it and every source was one unit.

Fix: each source is one device with the units as fingers (w = 4 um a unit, nf = unit count). The same check now gives 51.1 uA plus 10.0 uA a code step at tt.
