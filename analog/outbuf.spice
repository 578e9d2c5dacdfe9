* Bridl output buffer, differential line node to CMOS phase
.subckt outbuf in_p in_n out bias vdd_quiet vdd vss

* first stage
XA1 first_n in_p tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2, about 35 fF on the line node as the node capacitance assumes
XA2 first_p in_n tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XA1
XT1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 35 uA, more current turns the pair on harder and adds input capacitance
XR1 vdd_quiet first_n vss sky130_fd_pr__res_high_po w=1.41 l=27.79 $ 6.8 kOhm, wide poly matches to 0.4 %
XR2 vdd_quiet first_p vss sky130_fd_pr__res_high_po w=1.41 l=27.79 $ as XR1

* second stage
XB1 second_n first_p tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2, its offset counts almost in full behind the slow first stage
XB2 second_p first_n tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XB1
XT2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA
XR3 vdd_quiet second_n vss sky130_fd_pr__res_high_po w=1.41 l=40.87 $ 10 kOhm, 0.2 V drop leaves the mirror pair 0.3 V of drain at ss
XR4 vdd_quiet second_p vss sky130_fd_pr__res_high_po w=1.41 l=40.87 $ as XR3

* mirror stage
* The resistor-loaded stages time the edge by their offsets and resistors alone, not by their tail
* currents, so the mirror only decides on an edge three times steeper than the line node.
XM1 mirror second_p tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2
XM2 sum second_n tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM1
XT3 tail3 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 uA
XM3 mirror mirror vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vt fits under vdd_quiet, 7.5 um2 for matching
XM4 sum mirror vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM3
XK1 mirror bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA keeps the diode on, so the falling edge is not left to a starved mirror
XK2 sum bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the same 10 uA back at the output

* inverters on the quiet rail
XI1 stage1 sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the sum node
XI2 stage1 sum vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XI1
XI3 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out near 2
XI4 stage2 stage1 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XI3
XI5 drive stage2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the inv_8 input
XI6 drive stage2 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XI5

* last inverter on vdd
* The kit cell has high-Vt PMOS, so its input high at vdd_quiet (0.2 to 0.4 V below vdd) leaves it off.
X1 drive vss vss vdd vdd out sky130_fd_sc_hd__inv_8

.ends outbuf
