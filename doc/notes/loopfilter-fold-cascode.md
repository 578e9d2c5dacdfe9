# Loop filter amplifier cascode bias too low

In the first operating point the cascode gate of the folded amplifier sat at 0.33 V and the fold nodes at 1.05 V, so the fold sources had 0.75 V across them and the native pair had little drain headroom at the top of the vctrl range. The bias diode was a standard-Vt PMOS (W = 1, L = 2 um), which needs 1.47 V of gate drive at 5 uA. It is now a low-Vt PMOS with W = L = 1 um, which puts the gate at 0.95 V and the fold nodes at 1.54 V. Seen and fixed in scratch operating-point runs at tt.
