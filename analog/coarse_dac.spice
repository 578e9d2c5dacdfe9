* Bridl coarse DAC: band current for the line tails and the tail cascode gate

.subckt coarse_dac c0 c1 c2 c3 i_ref vbn_c vcasc vdd vss

* reference
XRD i_ref i_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.1 uA input diode, long for matching
XRM pg i_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, feeds the PMOS master
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units of 4.1 uA

* base and bit sources
* The base is four units, not five, so band 0 stays above 5 ns at ff when the line runs at
* 200 MHz, where the slow end has no time to settle. A band is then I_0/4 wide.
* Units are fingers of one 4/2 device. The kit's mult= is ignored by ngspice, so widths carry the ratio.
XPB vbn_c pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units, 16 uA, I_0 = 32.5 uA at the cell
XP0 s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, I_0/4 at the cell
XP1 s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units
XP2 s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units
XP3 s3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units

* steering
* An unused bit is dumped to vss rather than opened, so its source stays in saturation and a code
* change only moves current between two low-impedance paths.
XI0 c0 vss vss vdd vdd c0_n sky130_fd_sc_hd__inv_1
XI1 c1 vss vss vdd vdd c1_n sky130_fd_sc_hd__inv_1
XI2 c2 vss vss vdd vdd c2_n sky130_fd_sc_hd__inv_1
XI3 c3 vss vss vdd vdd c3_n sky130_fd_sc_hd__inv_1
XS0 vbn_c c0_n s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 4.1 uA
XD0 vss c0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump, as XS0
XS1 vbn_c c1_n s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 8.1 uA
XD1 vss c1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump, as XS1
XS2 vbn_c c2_n s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, 16 uA
XD2 vss c2 s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, as XS2
XS3 vbn_c c3_n s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 33 uA
XD3 vss c3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump, as XS3

* cascoded diode
XDC vbn_c vcasc dmid vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ half the cell cascode
XDM dmid vbn_c vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half the cell coarse device, so the cell carries twice the DAC current

* cascode gate
XPC vcasc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units, 8.1 uA
XVC vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1.26 V at tt keeps the tail mirrors 0.3 V above ground at 245 uA
XCC vcasc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF against kicks from the tails

* wire loads
Cw_pg pg vss 2f
Cw_s0 s0 vss 1f
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_s3 s3 vss 1f
Cw_c0_n c0_n vss 1f
Cw_c1_n c1_n vss 1f
Cw_c2_n c2_n vss 1f
Cw_c3_n c3_n vss 1f
Cw_dmid dmid vss 1f

.ends coarse_dac
