* Bridl delay cell: NMOS pair, triode PMOS loads, split cascoded tail

.subckt delay_cell in_p in_n out_p out_n vbp vbn_c vbn_f vcasc vdd vss

* loads
XMLP out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ wide, keeps vbp between 0.83 and 1.33 V over corners and bands
XMLN out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMLP

* node capacitance
* The linear part of C_node sits on the outputs as MIM to vdd, so the node stays referred to vdd.
* It sets the band 0 delay near 7.5 ns at I_0 = 40 uA, clocked at its own delay.
XCP out_p vdd sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 79 fF, the 73 fF design value and the 5 fF wire load the drawn leaves no longer carry
XCN out_n vdd sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ as XCP

* input pair
XMIP out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 um2 for mismatch, near weak inversion so the gain stays near 3 over the bands
XMIN out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as XMIP

* tail
XMCAS tail vcasc mid vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ low Vgs at 235 uA, so mid stays near 0.3 V or above
XMC mid vbn_c vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ twice the DAC diode, 40 to 190 uA
XMF mid vbn_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the loop filter's fine diode, 0 to 45 uA

.ends delay_cell
