# pfd: reset loop too slow for the overlap

The first netlist reset the flip-flops through a NAND of the two outputs, a NAND3 that also took the enable and stall holds, and an inverter into the eval pull-ups. The tt run of benches/pfd.sp gave overlap_ps = 492 against a target of about 150 ps. At 1.5 V each of those loaded stages took 80 to 120 ps, and the pull-up also fought the eval stack until the arm node was discharged.

We now drive the eval pull-ups straight from both_b, and a third NMOS in each eval stack, gated by both_b, opens the stack at the same moment, so there is no fight. The enable and stall holds act through a separate static path (run, clear and a small hold PMOS) that is not timed. The loop is now buf, the both_b gate and the pull-up, and the same bench gives about 210 ps at tt and 330 ps at ss.
