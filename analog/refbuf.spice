* Bridl reference buffer, CMOS reference to a complementary pair on the quiet rail
.subckt refbuf ref_in ref_p ref_n vdd_quiet vss

* input inverter
* ref_in swings to vdd, above this rail, which only turns XM2 off harder.
XM1 ref_bar ref_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 12 fF on the 100 Ohm input
XM2 ref_bar ref_in vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2:1 for a threshold near 0.7 V

* ref_n path, inverter then driver
XM3 pre_n ref_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of 2.5 into the driver
XM4 pre_n ref_bar vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 2.5 into the driver
XM5 ref_n pre_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 fF load in about 25 ps
XM6 ref_n pre_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 fF load in about 25 ps

* ref_p path, pass gate then driver
* Pass gate widths are set for crossing skew below 1 ps at tt; NMOS sets the rising ref_p, PMOS the falling one.
XM7 pre_p vdd_quiet ref_bar vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always on, matched to XM3
XM8 pre_p vss ref_bar vdd_quiet sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ always on, matched to XM4
XM9 ref_p pre_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XM5
XM10 ref_p pre_p vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XM6

* cross-coupled pair pulls the two crossings together
XM11 ref_n ref_p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a quarter of the drivers, stronger skews ss
XM12 ref_n ref_p vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ a quarter of the drivers, stronger skews ss
XM13 ref_p ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a quarter of the drivers, stronger skews ss
XM14 ref_p ref_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ a quarter of the drivers, stronger skews ss

* wire loads
Cw_ref_bar ref_bar vss 2f
Cw_pre_n pre_n vss 1f
Cw_pre_p pre_p vss 1f
.ends refbuf
