# Bandgap amplifier out of headroom at 125 C

The first bandgap used a PMOS input pair with an NMOS mirror load. At 27 C the two inputs differed by 8 mV, and at 125 C vbg rose from 1.2 V to 1.44 V. The offset came from the load mirror, whose diode sat 0.3 V below the output. At 125 C, VBE falls to 0.52 V while the mirror gate (pgate) sits near 1.1 V, so the pair had about 0.1 V of drain room and stopped regulating. We now use a low-Vt NMOS pair with a PMOS mirror load (later cascoded, see the note on output current ripple). Its diode sits at the pgate level, which removes the systematic offset, and the pair stays in weak inversion with VBE anywhere from 0.52 V to 0.81 V. The temperature sweep (-40, 15, 70 and 125 C at tt) now gives vbg within 8 mV after trimming R1.
