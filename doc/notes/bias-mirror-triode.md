# Core mirror in triode, poor vbg supply rejection

An AC run at tt gave only 27 dB of vdd rejection on vbg, while the output currents were 50 dB down. The 10 uA core mirror (XM3) had 0.29 V across it with a saturation voltage of 0.29 V, because the unit mirrors were narrow (W/L = 2) and pcasc sat too low. We widened the units to W/L = 4 for an overdrive near 0.2 V and set the pcasc diode to leave about 0.33 V on the mirrors. The vbg rejection rose to 34 dB at DC.
