# Pump: replica ratio drifts at the process corners

With the main source, sink and switches drawn as eight-finger devices against single-finger replica units, the up and down currents matched to 0.01 % at tt but differed by 1.3 % at ss (125 °C) and 1.8 % at ff (-40 °C). A single-device DC check at ss gave current ratios of 8.02 (PMOS source), 8.11 (NMOS sink) and 8.53 (NMOS switch) for what should be 8. The kit's threshold shift at the corners depends on the total width of a device, not on the width of a finger, so fingers do not scale it. Every matched device is now four instances of the replica unit, with the replica at one quarter, and the mismatch is 0.012 % at ss and 0.015 % at ff in the pump testbench.
