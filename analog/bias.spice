* Bridl bias: bandgap, V_bg/R current outputs and the VDD-referred swing reference

.subckt bias en vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd vss

* enable
XEN_P en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XEN_N en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XOFF_P pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt for low leakage onto pgate
XOFF_N ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only discharges a gate node

* start-up
* With vbg below about 0.55 V the start node pulls both pgate and pcasc down. Both are needed,
* because the cascodes stay off in the zero state even when the mirrors are forced on.
XSU_P start en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.5 uA pull-up
XSU_D start vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up once vbg passes Vt
XSU_E start en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds start low
XSU_K pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA, a stronger kick gains nothing
XSU_C pcasc start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSU_K

* core mirrors
* Every PMOS cascode sits in its own well tied to its source. This removes the drain-to-well
* capacitance to vdd, which otherwise injects about 0.1 % of 10 MHz ripple into each output.
XM1 drain1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit, 5 uA at Vov near 0.2 V
XM2 drain2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit
XM3 drain3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two units, 10 uA
XC1 va pcasc drain1 drain1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ short, only needs gm
XC2 vb pcasc drain2 drain2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XC1
XC3 vbg pcasc drain3 drain3 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC1, two units

* bandgap core
XQA vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 $ centre of a 3 by 3 array
XQB1 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring around XQA
XQB2 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB3 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB4 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB5 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB6 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB7 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XQB8 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 ring
XR1 vb vq vss sky130_fd_pr__res_high_po w=1 l=74 $ 24 kOhm, PTAT share, trimmed for the flattest vbg
XR2A va vss vss sky130_fd_pr__res_high_po w=1 l=761 $ 249 kOhm, CTAT share, sets 5 uA a branch
XR2B vb vss vss sky130_fd_pr__res_high_po w=1 l=761 $ as XR2A
XR3 vbg vss vss sky130_fd_pr__res_high_po w=1 l=367 $ 120 kOhm, so each 10 uA output is V_bg / R3
XCB vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 25 ns with R3, keeps start-up short

* error amplifier
* The cascodes keep the pair's gate-drain capacitance off pgate. Capacitance from pgate to vss
* turns 10 MHz supply ripple into output-current ripple, about 0.15 % for each 10 fF at 20 mV.
XAT tail ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, twice a sink unit, for start-up speed
XAP pair_d vb tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak inversion, still on with VBE at 125 C
XAM pair_o va tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as XAP
XAPC mirror ncasc pair_d vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, only needs gm
XAMC pgate ncasc pair_o vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XAPC
XAD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit, sits at the pgate level for low offset
XAO pgate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XAD

* swing reference
* vref must follow vdd at 10 MHz within about 0.1 mV, since 1 mV of swing moves the line by 0.25 %.
* XRB1 and XRB2 sit on an n-well tied to vdd, so their poly capacitance goes to vdd and not to the
* substrate. Gate-drain and junction capacitance from vdd-referred nodes puts about 0.14 mV of 10 MHz
* on the sink gates, 0.2 % of the sink current. XCN takes most of it out. A larger shunt, or one on
* ngate, slows the start-up by 100 ns or more.
XMR dref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit, 5 uA
XCR ncasc pcasc dref dref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XC1
XRC ncasc ngate vss sky130_fd_pr__res_high_po w=1 l=122 $ 40 kOhm, 0.2 V of drain room for the sinks
XND1 ngate ncasc nmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XSK1
XND0 nmid ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XSK0
XSK0A sink_a ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, copy of XND0 for an exact ratio
XSK1A vref ncasc sink_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps vref tied to vdd
XSK0B sink_b ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second 5 uA
XSK1B vref ncasc sink_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSK1A
XRB1 vdd vref vdd sky130_fd_pr__res_high_po w=1 l=242.6 $ 79 kOhm, one of two in parallel, so R_b keeps its ratio to R3
XRB2 vdd vref vdd sky130_fd_pr__res_high_po w=1 l=242.6 $ as XRB1, 0.40 V at 10 uA
XCV vref vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, 80 ns with R_b, so the vref wire to vss pulls half as hard
XCN ncasc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF on the sink cascode gate

* cascode bias
XNB pcasc ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XPB pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves the mirrors 0.3 V
XCPC pcasc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, pcasc follows vdd at 10 MHz

* outputs
XO_dac out_dac pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=4 ad=1.885 as=2.8275 pd=14.16 ps=21.24 $ 13:16 of XM3, 8.1 uA, so the drawn line's top bands sit near 320 MHz at ss and still overlap
XOC_dac i_dac pcasc out_dac out_dac sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3
XO_rep out_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XOC_rep i_rep pcasc out_rep out_rep sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3
XO_cp out_cp pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XOC_cp i_cp pcasc out_cp out_cp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3
XO_lf out_lf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XOC_lf i_lf pcasc out_lf out_lf sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3
XO_wd out_wd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XOC_wd i_wd pcasc out_wd out_wd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3
XO_vreg out_vreg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XOC_vreg i_vreg pcasc out_vreg out_vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XC3

* wire loads
* pgate must be routed between vdd shields, so its wire load is to vdd.
Cw_en_n en_n vss 1f
Cw_start start vss 1f
Cw_pgate pgate vdd 10f
Cw_pcasc pcasc vss 8f
Cw_ngate ngate vss 3f
Cw_ncasc ncasc vss 2f
Cw_drain1 drain1 vss 1f
Cw_drain2 drain2 vss 1f
Cw_drain3 drain3 vss 1f
Cw_va va vss 3f
Cw_vb vb vss 3f
Cw_vq vq vss 3f
Cw_tail tail vss 1f
Cw_mirror mirror vss 1f
Cw_pair_d pair_d vss 1f
Cw_pair_o pair_o vss 1f
Cw_dref dref vss 1f
Cw_nmid nmid vss 1f
Cw_sink_a sink_a vss 1f
Cw_sink_b sink_b vss 1f
Cw_out_dac out_dac vss 1f
Cw_out_rep out_rep vss 1f
Cw_out_cp out_cp vss 1f
Cw_out_lf out_lf vss 1f
Cw_out_wd out_wd vss 1f
Cw_out_vreg out_vreg vss 1f

.ends bias
