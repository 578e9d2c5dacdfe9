* Bridl closed loop on transistors, 250 MHz, pump released with P8 early
.include ../analog/bias.spice
.include ../analog/vreg.spice
.include ../analog/refbuf.spice
.include ../analog/delay_cell.spice
.include ../analog/coarse_dac.spice
.include ../analog/replica.spice
.include ../analog/outbuf.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice
.include ../analog/loopfilter.spice
.include ../analog/sampler.spice
.include ../analog/div4.spice
.include ../analog/vcdl.spice
.include ../analog/bridl.spice

.param vdd=1.8
.param period=4n
.param preset_end=40n
.param release={preset_end + 2*period}
.param stop={release + 130*period}

* Starting band at 250 MHz. At the fast preset band 0 leaves P8 late at the slow corner (the only one at 1.71 V),
* and band 2 only 66 ps early, so that corner starts in band 3. The other corners start in band 0.
.param band_bit0={vdd < 1.75 ? 1 : 0}
.param band_bit1={vdd < 1.75 ? 1 : 0}

* supplies: the macro, and the bench's own drivers apart so power is the macro's alone
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through 100 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 100

* controller stand-ins through kit buffers
venable enable_source 0 {vdd}
vpreset preset_source 0 pwl(0 {vdd} {preset_end} {vdd} {preset_end+100p} 0)
vpump pump_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xdrive_enable enable_source 0 0 vbench vbench enable sky130_fd_sc_hd__buf_2
xdrive_preset0 preset_source 0 0 vbench vbench preset0 sky130_fd_sc_hd__buf_2
xdrive_preset1 preset_source 0 0 vbench vbench preset1 sky130_fd_sc_hd__buf_2
xdrive_pump pump_source 0 0 vbench vbench pump_en sky130_fd_sc_hd__buf_2
vcode0 code0 0 {band_bit0*vdd}
xdrive_c0 code0 0 0 vbench vbench coarse0 sky130_fd_sc_hd__buf_2
vcode1 code1 0 {band_bit1*vdd}
xdrive_c1 code1 0 0 vbench vbench coarse1 sky130_fd_sc_hd__buf_2
xdrive_c2 0 0 0 vbench vbench coarse2 sky130_fd_sc_hd__buf_2
xdrive_c3 0 0 0 vbench vbench coarse3 sky130_fd_sc_hd__buf_2

xdut ref_in p1 p2 p3 p4 p5 p6 p7 p8 clk_logic enable coarse0 coarse1 coarse2 coarse3
+ preset0 preset1 pump_en s1 s2 s3 s4 s5 s6 s7 s8 vc_low vc_high stall vdd 0 bridl

* ADC sampling switches on every phase
xadc1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xadc8 p8 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* controller clock load
xlogic clk_logic 0 0 vbench vbench logic_clock sky130_fd_sc_hd__inv_4

.options method=trap
.tran 80p {stop} 0 80p
.meas tran supply_current avg i(vdd) from={stop-50*period} to={stop}
.meas tran power_mw param='-supply_current*vdd*1000'
.meas tran logic_period trig v(clk_logic) val={vdd/2} rise=10 targ v(clk_logic) val={vdd/2} rise=11
.meas tran clk_logic_ratio param='logic_period/period'
.meas tran vctrl_end_v avg v(xdut.vctrl) from={stop-50*period} to={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let p0b = v(xdut.p0b)
let p8b = v(p8)
let vctrl = v(xdut.vctrl)
wrdata loop.dat p0b p8b vctrl
* Leave here, or batch mode runs the .tran a second time.
quit
.endc
.end
