* Bridl phase-frequency detector, pump-enable retiming and stall watchdog

.subckt pfd ref fb pump_en i_bias up upb dn dnb stall vdd_quiet vss

* up flip-flop
* D is tied high. The arm node charges while the clock is low and the eval node falls on
* the rising edge. ref and fb reach these gates at vdd, above the rail, which only turns
* the PMOS harder off. The clock transistor sits next to the eval node so that the node
* does not share charge with the stack while the arm node charges. The eval node has no
* keeper, because a keeper fights both of its edges inside the reset loop. It floats high
* for at most a period, and the hold PMOS holds it whenever the detector is held.
XMua1 up_stack clear vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair arms the node within a quarter period
XMua2 up_arm ref up_stack vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMua1
XMua3 up_arm clear vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ arm must be low before both_b returns high
XMue1 up_eval ref up_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, set edge
XMue2 up_foot up_arm up_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMue1
XMue3 up_tail both_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMue1
XMur1 up_eval both_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pair reset, inside the overlap loop
XMur2 up_eval run vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold, also ends a stalled pulse within 1 ns
XMub1 up_buf up_eval vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast rise into the reset gate and predriver
XMub2 up_buf up_eval vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as XMub1

* dn flip-flop
XMda1 dn_stack clear vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up flip-flop
XMda2 dn_arm fb dn_stack vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up flip-flop
XMda3 dn_arm clear vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches up flip-flop
XMde1 dn_eval fb dn_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up flip-flop
XMde2 dn_foot dn_arm dn_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up flip-flop
XMde3 dn_tail both_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up flip-flop
XMdr1 dn_eval both_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches up flip-flop
XMdr2 dn_eval run vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches up flip-flop
XMdb1 dn_buf dn_eval vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches up flip-flop
XMdb2 dn_buf dn_eval vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches up flip-flop

* pair reset
* both_b pulls the eval nodes up and opens their stacks, so the reset loop is buf, this
* gate and the pull-up. clear follows one gate later and discharges the arm nodes before
* both_b returns high. The two stacks in swapped order keep the up and dn delays equal.
XMba1 both_b up_buf vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release edge, not timed
XMba2 both_b dn_buf vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release edge, not timed
XMbn1 both_b up_buf both_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a short overlap
XMbn2 both_mid1 dn_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMbn1
XMbn3 both_b dn_buf both_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMbn1
XMbn4 both_mid2 up_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMbn1

* hold from enable and stall
XMhp1 run_mid enable_eval vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMhp2 run stall_q run_mid vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMhn1 run enable_eval vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quick disable on stall
XMhn2 run stall_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quick disable on stall
XMcp1 clear both_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arm discharge, one gate after both_b
XMcp2 clear run vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges the arm nodes on stall
XMcn1 clear both_b clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair, release edge
XMcn2 clear_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair, release edge

* up outputs
* up follows buf and upb follows the eval node through a pass gate that stands in for
* buf, so the two outputs cross together.
XMup1 up_pre up_buf vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ predriver
XMup2 up_pre up_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
XMuo1 up up_pre vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the 10 fF of the pump switch drivers
XMuo2 up up_pre vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ same as XMuo1
XMut1 up_eval vdd_quiet up_pass vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay matched to XMub1 and its load
XMut2 up_eval vss up_pass vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMut1
XMus1 upb_pre up_pass vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ predriver, same as XMup1
XMus2 upb_pre up_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver, same as XMup2
XMuc1 upb upb_pre vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMuo1
XMuc2 upb upb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ same as XMuo1

* dn outputs
XMdp1 dn_pre dn_buf vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ matches up outputs
XMdp2 dn_pre dn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches up outputs
XMdo1 dn dn_pre vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches up outputs
XMdo2 dn dn_pre vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ matches up outputs
XMdt1 dn_eval vdd_quiet dn_pass vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up outputs
XMdt2 dn_eval vss dn_pass vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches up outputs
XMds1 dnb_pre dn_pass vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ matches up outputs
XMds2 dnb_pre dn_pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches up outputs
XMdc1 dnb dnb_pre vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches up outputs
XMdc2 dnb dnb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ matches up outputs

* pump enable input
XMpe1 pump_en_b pump_en vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control input
XMpe2 pump_en_b pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control input
XMpe3 pump_en_q pump_en_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control input
XMpe4 pump_en_q pump_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow control input

* enable retiming on ref
* A flip-flop of the same kind, with a keeper because it holds its state for as long as
* the pump runs. pump_en low clears it at once, so a disable never waits for a ref edge
* that may not come.
XMea1 enable_stack pump_en_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ref load as the up flip-flop
XMea2 enable_arm ref enable_stack vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ref load as the up flip-flop
XMea3 enable_arm pump_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMee1 enable_eval enable_arm enable_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ref load as the up flip-flop
XMee2 enable_foot ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ref load as the up flip-flop
XMee3 enable_eval pump_en_q vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears against the keeper
XMek1 enable_eval enable vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMek2 enable_eval enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMeq1 enable enable_eval vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the keeper only
XMeq2 enable enable_eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the keeper only

* fb dummy load
XMfd1 vdd_quiet fb vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the retiming load of XMea2
XMfd2 vss fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copies the retiming load of XMee2

* watchdog ramp
* The ramp is held at the rail while up and dn are low and falls at 10 uA while either is
* high, so it trips after about 8 ns. The nominal sits above 7.5 ns because at ff the
* bias current, which follows the poly resistor, rises while the MIM capacitance falls.
XMwa1 active upb vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMwa2 active dnb vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMwa3 active upb active_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMwa4 active_mid dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMwp ramp active vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills the ramp in the short gaps between wide pulses
XMws ramp active ramp_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small foot node, little charge sharing
XMwm ramp_foot i_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy, 0.2 V overdrive
XMwd i_bias i_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA bias
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15 $ about 80 fF, 8 ns at 10 uA with the ramp node load
XMwt1 trip ramp vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trip near 0.7 V
XMwt2 trip ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trip near 0.7 V

* stall latch
* Set by the watchdog and cleared only by pump_en low, which wins if both are asserted.
* stall leaves at vdd_quiet because the block has no vdd pin.
XMsq1 stall_q_mid pump_en_b vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMsq2 stall_q stall_n stall_q_mid vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMsq3 stall_q pump_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsq4 stall_q stall_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsn1 stall_n_mid trip vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMsn2 stall_n stall_q stall_n_mid vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, not timed
XMsn3 stall_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMsn4 stall_n stall_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMso1 stall stall_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the route to the controller
XMso2 stall stall_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the route to the controller

* wire loads
Cw_up_stack up_stack vss 0.5f
Cw_up_arm up_arm vss 1f
Cw_up_foot up_foot vss 0.5f
Cw_up_tail up_tail vss 0.5f
Cw_up_eval up_eval vss 1f
Cw_up_buf up_buf vss 1.5f
Cw_up_pass up_pass vss 1f
Cw_up_pre up_pre vss 1f
Cw_upb_pre upb_pre vss 1f
Cw_dn_stack dn_stack vss 0.5f
Cw_dn_arm dn_arm vss 1f
Cw_dn_foot dn_foot vss 0.5f
Cw_dn_tail dn_tail vss 0.5f
Cw_dn_eval dn_eval vss 1f
Cw_dn_buf dn_buf vss 1.5f
Cw_dn_pass dn_pass vss 1f
Cw_dn_pre dn_pre vss 1f
Cw_dnb_pre dnb_pre vss 1f
Cw_both_b both_b vss 1.5f
Cw_both_mid1 both_mid1 vss 0.5f
Cw_both_mid2 both_mid2 vss 0.5f
Cw_run run vss 1f
Cw_run_mid run_mid vss 0.5f
Cw_clear clear vss 1.5f
Cw_clear_mid clear_mid vss 0.5f
Cw_pump_en_b pump_en_b vss 1f
Cw_pump_en_q pump_en_q vss 1f
Cw_enable_stack enable_stack vss 0.5f
Cw_enable_arm enable_arm vss 1f
Cw_enable_foot enable_foot vss 0.5f
Cw_enable_eval enable_eval vss 1f
Cw_enable enable vss 1f
Cw_active active vss 1f
Cw_active_mid active_mid vss 0.5f
Cw_ramp ramp vss 1f
Cw_ramp_foot ramp_foot vss 0.5f
Cw_trip trip vss 1f
Cw_stall_q stall_q vss 1f
Cw_stall_q_mid stall_q_mid vss 0.5f
Cw_stall_n stall_n vss 1f
Cw_stall_n_mid stall_n_mid vss 0.5f

.ends pfd
