# vreg amplifier load in triode

An operating-point run of bias and vreg at tt with a 1.25 kOhm load showed the divider tap 26 mV below vbg. The amplifier's PMOS loads (W = 4 um, L = 2 um) needed 0.40 V of Vdsat at 10 uA, while the output load device had only 0.28 V across it, because the follower gate sits near 1.52 V. That device was in triode and the amplifier gain collapsed. The loads are now W = 16 um, L = 1 um, with a Vdsat near 0.16 V, and the tap sits 10 mV below vbg. The remaining offset is systematic (the mirror diode sits 0.36 V lower than the output) and was taken out with the divider at tt, so the rail moves by about 15 mV over the corners. A level-shift resistor in the mirror diode brought the offset to 7 mV, and we left it out as not worth the extra device.
