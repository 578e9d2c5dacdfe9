* Bridl output buffer bias: one tail reference for the nine buffers
.subckt outbuf_bias vcasc bias vdd vss

* copy of the DAC's cascode diode current
* vcasc is the gate of a 1/5 um diode carrying 10 uA of V_bg/R current, so the same device here
* carries the same 10 uA and the buffers do not follow the supply.
XB1 pgate vcasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same shape as the DAC diode
XB2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps XB1 at 1.2 V of drain, as its reference diode
XB3 bias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1
XB4 bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, the tails are w/l multiples of it
XCB bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against kicks from the nine tails

.ends outbuf_bias
