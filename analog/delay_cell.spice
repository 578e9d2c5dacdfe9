* Bridl delay cell: NMOS pair, triode PMOS loads, split cascoded tail

.subckt delay_cell in_p in_n out_p out_n vbp vbn_c vbn_f vcasc vdd vss

* loads
XMLP out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ wide, keeps vbp between 0.83 and 1.33 V over corners and bands
XMLN out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMLP

* node capacitance
* The linear part of C_node sits on the outputs as MIM to vdd, so the node stays referred to vdd.
* The drawn wiring adds about 60 fF to each node, so the MIM is only what the node lacks of its design value.
XCP out_p vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the drawn wiring band 0 runs near 9 ns at tt
XCN out_n vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCP

* input pair
XMIP out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 um2 for mismatch, near weak inversion so the gain stays near 3 over the bands
XMIN out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as XMIP

* tail
XMCAS tail vcasc mid vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ low Vgs at 235 uA, so mid stays near 0.3 V or above
XMC mid vbn_c vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ twice the DAC diode, 32 to 155 uA
XMF mid vbn_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.25 times the loop filter's fine diode, 0 to 56 uA

.ends delay_cell
