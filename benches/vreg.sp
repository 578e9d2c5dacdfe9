Bridl vreg testbench: quiet rail level, 10 MHz supply rejection and droop under a switching load
.include ../analog/bias.spice
.include ../analog/vreg.spice

.param vdd=1.8
Vdd vdd 0 dc {vdd} sin({vdd} 0.02 10meg)
Ven en 0 {vdd}

X1 en vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd 0 bias
X2 vbg i_vreg vdd_quiet vdd 0 vreg

* other bias outputs into their consumer diodes
XD_dac i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_rep i_rep i_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_lf i_lf i_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_wd i_wd i_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switching load, ten chains clocked together at 250 MHz from 1 us
Vclk clk_src 0 pulse(0 1.5 1u 100p 100p 1.9n 4n)
Rclk clk_src clk 100
Vload vdd_quiet load_rail 0
.subckt load_chain in rail vss
XI1 in vss vss rail rail mid sky130_fd_sc_hd__inv_2
XI2 mid vss vss rail rail out sky130_fd_sc_hd__inv_8
XC out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends load_chain
XL0 clk load_rail 0 load_chain
XL1 clk load_rail 0 load_chain
XL2 clk load_rail 0 load_chain
XL3 clk load_rail 0 load_chain
XL4 clk load_rail 0 load_chain
XL5 clk load_rail 0 load_chain
XL6 clk load_rail 0 load_chain
XL7 clk load_rail 0 load_chain
XL8 clk load_rail 0 load_chain
XL9 clk load_rail 0 load_chain

.options method=trap
.control
set num_threads=1
tran 80p 3u 0 80p

let sentinel = 1e99
let idle_avg = sentinel
let quiet_avg = sentinel
let quiet_min = sentinel
let load_avg = sentinel

* idle level, loaded level over ten ripple periods, lowest point after the load starts
meas tran idle_avg avg v(vdd_quiet) from=0.6u to=1u
meas tran quiet_avg avg v(vdd_quiet) from=2u to=3u
meas tran quiet_min min v(vdd_quiet) from=1u to=3u
meas tran load_avg avg i(Vload) from=2u to=3u

* figures
if quiet_avg = sentinel
  echo "vdd_quiet_v = nan"
else
  echo "vdd_quiet_v = $&quiet_avg"
end
if (idle_avg = sentinel) | (quiet_min = sentinel)
  echo "droop_mv = nan"
else
  let droop_mv = (idle_avg - quiet_min) * 1000
  echo "droop_mv = $&droop_mv"
end
if load_avg = sentinel
  echo "load_ma = nan"
else
  let load_ma = load_avg * 1000
  echo "load_ma = $&load_ma"
end

* 10 MHz component of both rails over the same ten periods, on a uniform grid
linearize v(vdd_quiet) v(vdd)
let window = (time ge 2u) & (time lt 3u)
let share = 1 / mean(window)
let phase = 2 * pi * 10e6 * time
let quiet_sin = mean(window * v(vdd_quiet) * sin(phase)) * share
let quiet_cos = mean(window * v(vdd_quiet) * cos(phase)) * share
let supply_sin = mean(window * v(vdd) * sin(phase)) * share
let supply_cos = mean(window * v(vdd) * cos(phase)) * share
let quiet_ripple = 2 * sqrt(quiet_sin^2 + quiet_cos^2)
let supply_ripple = 2 * sqrt(supply_sin^2 + supply_cos^2)

if (quiet_ripple > 0) & (supply_ripple > 0.01)
  let rejection_db = 20 * log10(supply_ripple / quiet_ripple)
  echo "rejection_db = $&rejection_db"
else
  echo "rejection_db = nan"
end
.endc

.end
