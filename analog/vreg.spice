* Bridl vreg: native source-follower rail for the CMOS stages, gate set by a replica loop on V_bg

.subckt vreg vbg i_bias vdd_quiet vdd vss

* bias
XBD i_bias i_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode near 0.8 V
XBT tail i_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, sets the gate slew
XBL vdd_quiet i_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, holds the rail with no load

* error amplifier
XAP mirror vbg tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain and offset
XAM gate tap tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XAP
XAD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low Vt and Vdsat near 0.15 V, so the gate can reach vdd - 0.2 V
XAO gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XAD
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole and 10 MHz filter of the gate

* replica follower
* The replica is 1/64 of the main follower, so the rail matches the replica at about 1.3 mA of load
* and moves only by n Vt ln(ratio) away from it. Keep both natives below L = 0.6 um, because the
* kit's native model bins from 0.6 um up have a threshold 0.3 V higher and the gate would need vdd.
XRF vdd gate replica vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/64 of XMF
XRA replica tap vss sky130_fd_pr__res_high_po w=1 l=44.7 $ 14.8 kOhm, rail near V_bg (1 + RA/RB), set at tt with the amplifier offset
XRB tap vss vss sky130_fd_pr__res_high_po w=1 l=183.7 $ 60 kOhm, 20 uA through the divider

* main follower
XMF vdd gate vdd_quiet vss sky130_fd_pr__nfet_03v3_nvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ Vgs near zero at 1.2 mA
XCD vdd_quiet vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF, carries the switching spikes

* wire loads
Cw_tail tail vss 1f
Cw_mirror mirror vss 1f
Cw_gate gate vss 10f
Cw_replica replica vss 2f
Cw_tap tap vss 1f

.ends vreg
