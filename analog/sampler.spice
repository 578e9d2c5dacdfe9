* sampler: snapshot of P1 to P8 on the rising edge of buffered P0
.subckt sampler p1 p2 p3 p4 p5 p6 p7 p8 clk s1 s2 s3 s4 s5 s6 s7 s8 vdd vss

* clock stage
XCK1 clk vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_1 $ the only gate the P0 buffer sees
XCK2 clk_n vss vss vdd vdd clk_s sky130_fd_sc_hd__inv_2 $ eight CLK pins and the clock wire

* flip-flops
XF1 clk_s p1 vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1 $ D is one 0.42 um gate pair
XF2 clk_s p2 vss vss vdd vdd s2 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF3 clk_s p3 vss vss vdd vdd s3 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF4 clk_s p4 vss vss vdd vdd s4 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF5 clk_s p5 vss vss vdd vdd s5 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF6 clk_s p6 vss vss vdd vdd s6 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF7 clk_s p7 vss vss vdd vdd s7 sky130_fd_sc_hd__dfxtp_1 $ same as XF1
XF8 clk_s p8 vss vss vdd vdd s8 sky130_fd_sc_hd__dfxtp_1 $ same as XF1

* wire loads
Cw_clk_n clk_n vss 1f
Cw_clk_s clk_s vss 5f $ runs past all eight flip-flops
.ends sampler
