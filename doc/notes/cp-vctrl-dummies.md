# Pump: half-size dummies on vctrl added charge

Half-size dummy switches on vctrl, clocked by the opposite line, were meant to cancel gate feedthrough and channel charge. With the first overlap drivers they moved the charge a cycle from -0.35 fC to -0.60 fC at 0.4 V and from -0.54 fC to -0.91 fC at 1.3 V, probably because their channels barely form at the vctrl end of the range (a PMOS dummy at 0.4 V has 0.4 V of gate drive). They were removed. The gate loads on the dump (XUP_TRIM, XDN_TRIM) stayed, since removing them moved the charge to -0.59 fC at 0.4 V and -0.80 fC at 1.3 V in the same runs.
