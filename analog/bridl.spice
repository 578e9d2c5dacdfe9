* Bridl analog top: every block of the loop, with the controller's signals brought out

.subckt bridl ref_in p1 p2 p3 p4 p5 p6 p7 p8 clk_logic enable coarse0 coarse1 coarse2 coarse3
+ preset0 preset1 pump_en snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 vc_low vc_high stall vdd vss

* bias and rails
xbias enable vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd vss bias
xvreg vbg i_vreg vdd_quiet vdd vss vreg

* reference and line
xrefbuf ref_in ref_p ref_n vdd_quiet vss refbuf
xdac coarse0 coarse1 coarse2 coarse3 i_dac vbn_c vcasc vdd vss coarse_dac
xreplica vref vbn_c vbn_f vcasc i_rep vbp vdd vss replica
xline ref_p ref_n vbp vbn_c vbn_f vcasc p0b p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd vss vcdl

* detector, pump and loop filter
xpfd p0b p8 pump_en i_wd up upb dn dnb stall vdd_quiet vss pfd
xcp up upb dn dnb vbn_c vbn_f vcasc i_cp vctrl vdd vss cp
xloopfilter vctrl preset0 preset1 vbg i_lf vcasc vbn_f vc_low vc_high vdd vss loopfilter

* phase snapshot and logic clock
xsampler p1 p2 p3 p4 p5 p6 p7 p8 p0b snap1 snap2 snap3 snap4 snap5 snap6 snap7 snap8 vdd vss sampler
xdiv4 ref_in clk_logic vdd vss div4

* matched buffer loads
* P0 carries the ADC-sized dummy in place of a sampling switch. P1 to P7 carry a dummy detector input, and P8 a
* dummy sampler clock stage, so every buffer sees the detector, the sampler and 30 fF.
xload0 p0b vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xdummy1 p1 vss vss vdd vdd dummy1 sky130_fd_sc_hd__inv_1
xdummy2 p2 vss vss vdd vdd dummy2 sky130_fd_sc_hd__inv_1
xdummy3 p3 vss vss vdd vdd dummy3 sky130_fd_sc_hd__inv_1
xdummy4 p4 vss vss vdd vdd dummy4 sky130_fd_sc_hd__inv_1
xdummy5 p5 vss vss vdd vdd dummy5 sky130_fd_sc_hd__inv_1
xdummy6 p6 vss vss vdd vdd dummy6 sky130_fd_sc_hd__inv_1
xdummy7 p7 vss vss vdd vdd dummy7 sky130_fd_sc_hd__inv_1
xdummy8 p8 vss vss vdd vdd dummy8 sky130_fd_sc_hd__inv_1

* wire loads
cw_ref_in ref_in vss 5f
cw_ref_p ref_p vss 10f
cw_ref_n ref_n vss 10f
cw_vbg vbg vss 10f
cw_vref vref vss 10f
cw_vdd_quiet vdd_quiet vss 50f
cw_vbp vbp vss 40f
cw_vbn_c vbn_c vss 40f
cw_vbn_f vbn_f vss 40f
cw_vcasc vcasc vss 40f
cw_p0b p0b vss 10f
cw_vctrl vctrl vss 10f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_i_dac i_dac vss 5f
cw_i_rep i_rep vss 5f
cw_i_cp i_cp vss 5f
cw_i_lf i_lf vss 5f
cw_i_wd i_wd vss 5f
cw_i_vreg i_vreg vss 5f
cw_clk_logic clk_logic vss 10f
.ends
