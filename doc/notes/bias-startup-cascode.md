# Bias start-up stuck with the cascodes off

In the first bias testbench run at tt, vbg stayed at 0 V after en rose. The start-up device pulled pgate to ground, but pcasc sat at vdd, because its diode gets its current from the cascoded swing-reference branch. Every cascode was therefore off and no current could reach the core. The start node now pulls pcasc down too (XSU_C), so both gates are forced on until vbg passes about 0.55 V. The bias bench then started in 257 ns at tt. Power-up with en tied high and a disable and re-enable pulse were run at tt and ss, and both started.
