* Bridl output buffer, differential line node to CMOS phase
.subckt outbuf in_p in_n out vdd_quiet vdd vss

* bias
* The current follows vdd_quiet, so the delay moves by about 0.26 ps per mV on that rail.
XR1 vdd_quiet bias vss sky130_fd_pr__res_high_po w=0.35 l=120 $ about 6 uA into the diode
XM1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large so the local currents match between buffers

* input pair
XM2 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5x bias, about 33 uA
XM3 drain_p in_p tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2 gate, 1.7 mV pair offset sigma
XM4 drain_n in_n tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2 gate, 1.7 mV pair offset sigma
XR2 vdd_quiet load vss sky130_fd_pr__res_high_po w=1 l=7 $ drops the common mode by 0.1 V for the second pair
XR3 load drain_p vss sky130_fd_pr__res_high_po w=0.69 l=13 $ 6.5 kOhm, 0.2 V swing keeps XM3 and XM4 saturated at the crossing
XR4 load drain_n vss sky130_fd_pr__res_high_po w=0.69 l=13 $ 6.5 kOhm, 0.2 V swing keeps XM3 and XM4 saturated at the crossing

* second pair with diode loads
XM5 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 7x bias, about 45 uA
XM6 diode_p drain_p tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate keeps the first stage fast
XM7 diode_n drain_n tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate keeps the first stage fast
XM8 diode_p diode_p vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel for a quick release
XM9 diode_n diode_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel for a quick release

* mirrors to one summing node
XM10 sum diode_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x pull-up speeds the rising (timing) edge
XM11 mirror diode_p vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XM8
XM12 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel keeps the pole high
XM13 sum mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with XM12

* restoring inverter on the quiet rail
XM14 drive sum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong NMOS lowers the threshold seen by the rising edge
XM15 drive sum vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the inv_8 input

* last inverter on vdd
* The kit cell has high-Vt PMOS, so its input high at vdd_quiet (0.2 to 0.4 V below vdd) leaves it off.
X1 drive vss vss vdd vdd out sky130_fd_sc_hd__inv_8

* wire loads
Cw_bias bias vss 1f
Cw_tail1 tail1 vss 2f
Cw_load load vss 2f
Cw_drain_p drain_p vss 2f
Cw_drain_n drain_n vss 2f
Cw_tail2 tail2 vss 1f
Cw_diode_p diode_p vss 1f
Cw_diode_n diode_n vss 1f
Cw_mirror mirror vss 1f
Cw_sum sum vss 1f
Cw_drive drive vss 2f
.ends outbuf
