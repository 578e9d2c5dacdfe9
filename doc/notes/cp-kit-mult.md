# Pump: source units ignored mult=

The first operating point of the pump put the bias-leg PMOS diode at a source-gate voltage of 1.29 V for about 100 uA, where a 120 um device needs about 0.73 V. The diode was written as one 15 um device with `mult=8`, and the kit's MOSFET subcircuits use `mult` only in their mismatch terms, so the device was one eighth of its intended width. Widths are now given directly, and every matched device is a set of repeated unit instances (see the note on the replica ratio). Seen in the first scratch DC run at tt.
