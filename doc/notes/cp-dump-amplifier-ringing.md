# Pump: dump amplifier rang after its mirrors were lengthened

The dump amplifier sat 9 mV below vctrl at 1.3 V because its output mirrors see a different drain voltage from their diodes. Lengthening the mirrors to L = 4 um cut that to 4 mV, but by hand estimate it put a mirror pole at a few megahertz, far below the crossover of four-to-one output mirrors on 1 pF. A 50 mV step on vctrl then left the dump swinging between -50 mV and +68 mV for more than 50 ns. The mirrors are now L = 2 um with a two-to-one output and 2 pF on the dump. The same step settles without ringing, and the offset is at most 2.3 mV from 0.4 V to 1.3 V.
