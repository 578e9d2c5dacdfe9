P8 late by 12.5 ps on a 250 MHz reference
.subckt phases vss
vp0 p0b vss pulse(0 1.8 1n 100p 100p 1.9n 4n)
vp8 p8b vss pulse(0 1.8 1.0125n 100p 100p 1.9n 4n)
rp0 p0b vss 1k
rp8 p8b vss 1k
.ends

xdut 0 phases

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12n
wrdata ngspice45_late_12p5ps.txt v(xdut.p0b) v(xdut.p8b)
.endc
.end
