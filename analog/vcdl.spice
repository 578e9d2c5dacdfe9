* Bridl delay line: two conditioning cells, cells 0 to 8, dummy and the nine output buffers

* The leaves are included here, so every deck that includes the line has them, and so the drawn
* line's netlist check finds them. ngspice keeps the first definition of a subcircuit, and sign-off
* drops these copies where it lists the leaves as cells.
.include delay_cell.spice
.include outbuf.spice
.include outbuf_bias.spice

.subckt vcdl ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd vss

* cells
* The conditioning cells turn the CMOS edge of the splitter into a line edge. After one cell the node still
* swung 12 % more than the others and the drawn P0 buffer ran 20 ps late, so a second one, with a spare buffer
* on its node, gives cell 0 a line node's input and buffer 0 a switching neighbour.
* The dummy gives node 8 the same next-cell load as the other nodes. Its own outputs carry a MIM in
* place of the next cell and buffer of a regular node, so that its input loads node 8 alike.
xcond ref_p ref_n ncp ncn vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcond2 ncp ncn nbp nbn vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell0 nbp nbn n0p n0n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell1 n0p n0n n1p n1n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell2 n1p n1n n2p n2n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell3 n2p n2n n3p n3n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell4 n3p n3n n4p n4n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell5 n4p n4n n5p n5n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell6 n5p n5n n6p n6n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell7 n6p n6n n7p n7n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xcell8 n7p n7n n8p n8n vbp vbn_c vbn_f vcasc vdd vss delay_cell
xdummy n8p n8n ndp ndn vbp vbn_c vbn_f vcasc vdd vss delay_cell

* dummy load
XCDP ndp vdd sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 65 fF, the next pair and buffer input of a regular node
XCDN ndn vdd sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ as XCDP

* output buffers and their shared tail bias
xbufbias vcasc buf_bias vdd vss outbuf_bias
xspare nbp nbn pspare buf_bias vdd_quiet vdd vss outbuf
xbuf0 n0p n0n p0 buf_bias vdd_quiet vdd vss outbuf
xbuf1 n1p n1n p1 buf_bias vdd_quiet vdd vss outbuf
xbuf2 n2p n2n p2 buf_bias vdd_quiet vdd vss outbuf
xbuf3 n3p n3n p3 buf_bias vdd_quiet vdd vss outbuf
xbuf4 n4p n4n p4 buf_bias vdd_quiet vdd vss outbuf
xbuf5 n5p n5n p5 buf_bias vdd_quiet vdd vss outbuf
xbuf6 n6p n6n p6 buf_bias vdd_quiet vdd vss outbuf
xbuf7 n7p n7n p7 buf_bias vdd_quiet vdd vss outbuf
xbuf8 n8p n8n p8 buf_bias vdd_quiet vdd vss outbuf

.ends vcdl
