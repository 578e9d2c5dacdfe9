* Bridl loop with behavioural line, detector and pump (development deck)
.include behavioural.spice
.param vdd=1.8 period=4n release=200n
vdd vdd 0 {vdd}

* reference through 100 ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_src ref 100
cref ref 0 10f

* fast preset, then the pump held off two periods
vfast fast 0 1.3
spreset fast vctrl hold 0 preset_switch
.model preset_switch sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
vhold hold 0 pwl(0 1.8 {release-2*period} 1.8 {release-2*period+100p} 0)
ven pump_en 0 pwl(0 0 {release} 0 {release+100p} 1.8)
cloop vctrl 0 2.4p

xline ref vctrl p0b p1 p2 p3 p4 p5 p6 p7 p8b 0 line_behavioural
xpfd p0b p8b pump_en up dn 0 pfd_behavioural
xcp up dn vctrl 0 cp_behavioural

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 80p 800n
wrdata loop.dat v(p0b) v(p8b) v(vctrl)
.endc
.end
