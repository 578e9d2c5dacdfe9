# Native follower needs L below 0.6 um

The follower needs a gate within about 0.25 V of vdd for a 1.5 V rail, which rules out every device but the native nfet_03v3_nvt. At 1.5 V on the source, the kit models give that device a threshold of -0.08 V for L from 0.5 to 0.6 um and +0.25 V from 0.6 um up, because the two length bins have different parameters. With L = 0.6 um or more the gate would need about 1.8 V. Both natives in vreg therefore use L = 0.5 um. That length brings strong drain-induced barrier lowering (gds/gm near 0.15), which limits the supply rejection (see the note on vreg rejection). The step between bins is a model feature, so the rail level should be rechecked once the native is drawn.
