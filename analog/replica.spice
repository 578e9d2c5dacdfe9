* Bridl replica bias: holds the low level of the line outputs at vref

.subckt replica vref vbn_c vbn_f vcasc i_bias vbp vdd vss

* bias
XMB i_bias i_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA input diode
XMS vbp i_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA follower sink

* half cell
XRL low vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of the cell load
XRP low vdd rtail vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ copy of the pair device, fully on
XRCAS rtail vcasc rmid vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the tail cascode
XRC rmid vbn_c vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ copy of the coarse device
XRF rmid vbn_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the fine device

* amplifier
* The tail is an eighth of a cell tail, so the amplifier gm follows the line current. The half-cell gain
* from vbp to low falls about as fast as the current rises, and the loop crosses over at 50 to 65 MHz in
* every band at tt. With a fixed tail the bottom bands had no phase margin.
XTC tail vbn_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the coarse device
XTF tail vbn_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the fine device
XAP mirror low tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, keeps the load on low light
XAM amp vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XAP
XAD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, keeps the mirror pole far above the crossover
XAO amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XAD, output referred to vdd
XCC amp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, dominant pole

* follower
* A native device lets vbp reach 1.33 V at ff and band 0. Its Vgs is only about 0.15 V, which keeps amp
* far enough above the amplifier tail at ss and the top band.
XSF vdd amp vbp vss sky130_fd_pr__nfet_03v3_nvt w=24 l=0.6 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 0.6 um length sets the 0.15 V shift
XCV vbp vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF to vdd, beside 0.8 pF of load gates

* wire loads
Cw_tail tail vss 1f
Cw_mirror mirror vss 1f
Cw_amp amp vss 2f
Cw_low low vss 2f
Cw_rtail rtail vss 2f
Cw_rmid rmid vss 2f

.ends replica
