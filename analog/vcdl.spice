* Bridl delay line: conditioning cell, cells 0 to 8, dummy and the nine output buffers

.subckt vcdl ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd vss

* cells
* The conditioning cell turns the CMOS edge of the splitter into a line edge, so P0 is driven like P8.
* The dummy gives node 8 the same next-cell load as the other nodes.
xcond ref_p ref_n ncp ncn vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell0 ncp ncn n0p n0n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell1 n0p n0n n1p n1n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell2 n1p n1n n2p n2n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell3 n2p n2n n3p n3n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell4 n3p n3n n4p n4n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell5 n4p n4n n5p n5n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell6 n5p n5n n6p n6n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell7 n6p n6n n7p n7n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell8 n7p n7n n8p n8n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xdummy n8p n8n ndp ndn vbp vbn_c vbn_f vcasc vdd vss delay_cell

* output buffers
xbuf0 n0p n0n p0 vdd_quiet vdd vss outbuf
xbuf1 n1p n1n p1 vdd_quiet vdd vss outbuf
xbuf2 n2p n2n p2 vdd_quiet vdd vss outbuf
xbuf3 n3p n3n p3 vdd_quiet vdd vss outbuf
xbuf4 n4p n4n p4 vdd_quiet vdd vss outbuf
xbuf5 n5p n5n p5 vdd_quiet vdd vss outbuf
xbuf6 n6p n6n p6 vdd_quiet vdd vss outbuf
xbuf7 n7p n7n p7 vdd_quiet vdd vss outbuf
xbuf8 n8p n8n p8 vdd_quiet vdd vss outbuf

* wire loads
Cw_ncp ncp vss 4f
Cw_ncn ncn vss 4f
Cw_n0p n0p vss 5f
Cw_n0n n0n vss 5f
Cw_n1p n1p vss 5f
Cw_n1n n1n vss 5f
Cw_n2p n2p vss 5f
Cw_n2n n2n vss 5f
Cw_n3p n3p vss 5f
Cw_n3n n3n vss 5f
Cw_n4p n4p vss 5f
Cw_n4n n4n vss 5f
Cw_n5p n5p vss 5f
Cw_n5n n5n vss 5f
Cw_n6p n6p vss 5f
Cw_n6n n6n vss 5f
Cw_n7p n7p vss 5f
Cw_n7n n7n vss 5f
Cw_n8p n8p vss 5f
Cw_n8n n8n vss 5f
Cw_ndp ndp vss 2f
Cw_ndn ndn vss 2f

.ends vcdl
