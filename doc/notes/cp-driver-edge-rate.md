# Pump: charge a cycle tilted with vctrl

After the estimated wire loads were added to the driver nodes, the charge a cycle with coincident pulses went from -0.40 fC to -2.2 fC at vctrl 1.3 V, and line drivers about five times wider than the final ones gave -2.8 fC. The bare switch core driven from ideal sources showed the same tilt, smaller with slower edges (from +0.65 fC at 0.4 V to -0.49 fC at 1.3 V with 20 ps edges, +0.12 fC to -0.35 fC with 40 ps edges). The switch thresholds move with vctrl, and the edge rate sets how much of that reaches the charge. The final line drivers are weak on purpose (1.25 um and 2.5 um, 50 to 85 ps edges), which gives -0.09 fC, -0.52 fC and -0.28 fC at 0.4 V, 0.85 V and 1.3 V at tt. That balance rests on the edge rate, so it has to be checked again at each corner.
