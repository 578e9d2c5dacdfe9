Bridl noise bench: one delay cell at its crossing, between a driver and its line load
.include @HEADER@
@LINE@
.include @NETLIST@

vdd vdd 0 {vdd}

* bias lines held at the IP's lock operating point
@BIAS@

* The driver's inputs are held equal, so the driver balances and hands the cell under test the
* line's own common-mode level.
vin_p a_p 0 @VCM@
vin_n a_n 0 @VCM@

@CELLS@

* test currents for the noise analyses
idiff c_n c_p dc 0 ac 1
itail 0 @TAIL@ dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
noise v(c_p,c_n) idiff @SWEEP@
setplot noise1
write cell_diff.raw
noise v(@TAIL@) itail @SWEEP@
setplot noise3
write cell_tail.raw
.endc
.end
