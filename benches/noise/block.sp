Bridl noise bench: copies of one buffer block for its node kicks and device noise
.include @HEADER@
@LINE@
.include @NETLIST@

vdd vdd 0 {vdd}

* supplies and bias lines held at the IP's lock operating point
@SUPPLIES@

* input
@INPUT@

* copies of the block, each with its own load
@COPIES@

* kicks and test currents
@KICKS@

.options method=trap

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
