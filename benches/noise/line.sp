Bridl noise bench: delay line on held bias lines, charge kicks and bias steps
.include @HEADER@
@LINE@
.include @NETLIST@

vdd vdd 0 {vdd}

* bias lines held at the IP's lock operating point
@BIAS@

* line input
* Complementary pulses with the reference buffer's swing and slower edges stand in for the buffer.
* Its 25 ps CMOS edges at a 20 ps step put a few picoseconds of numerical error on every later
* edge, which would bury the kick responses. The buffer's own noise comes from its own deck.
vin_p src_p 0 pulse(0 @VQ@ 1n 100p 100p @HIGH@ @PERIOD@)
vin_n src_n 0 pulse(@VQ@ 0 1n 100p 100p @HIGH@ @PERIOD@)
rin_p src_p ref_p 300
rin_n src_n ref_n 300

@DUT@

* node loads of a drawn line
@WIRING@

* ADC sampling switch and one gate on each phase
@LOADS@

* kicks
@KICKS@

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SAVE@
tran @STEP@ @STOP@ 0 @STEP@
wrdata @DATA@ @VECTORS@
.endc
.end
