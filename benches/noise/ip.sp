Bridl noise bench: bias network, reference buffer and line at DC, control voltage held at its lock value
.include @HEADER@
@LINE@
.include @NETLIST@
@NODESETS@

vdd vdd 0 {vdd}

* controller pins and reference held
* The reference sits low, so the line is switched, not balanced. Only the bias lines are read here.
@PINS@

* the IP's blocks as the top connects them, without the detector, pump, sampler and divider
@BLOCKS@

* node loads of a drawn line
@WIRING@

* bias outputs of the blocks left out
@SINKS@

* lock point
vhold vctrl 0 dc @VCTRL@ ac 1

* ADC sampling switch and one gate on each phase
@LOADS@

@EXTRA@

.control
set num_threads=1
set filetype=ascii
@CONTROL@
.endc
.end
