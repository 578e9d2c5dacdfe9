Bridl loopfilter testbench: V-to-I, presets and window comparators
.include ../analog/bias.spice
.include ../analog/loopfilter.spice

.param vdd=1.8
.param vcell=1.0

* supplies
* Everything outside the loop filter runs from vbench, so i(Vdd) is the block alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bias block with consumer diodes on the outputs we do not use
Xbias vbench vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vbench 0 bias
XD_dac i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_rep i_rep i_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_wd i_wd i_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_vreg i_vreg i_vreg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG_vref vbench vref vbench vbench sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate
* The coarse DAC is not in this bench, so vcasc comes from a diode on a bench current (about 1.0 V).
Icasc vbench vcasc 5u
XD_casc vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test
Xlf vctrl preset0 preset1 vbg i_lf vcasc vbn_f vc_low vc_high vdd 0 loopfilter

* fine tails on vbn_f
* One measured copy of a delay cell's fine device and cascode, and eleven more for the rest of the
* line and the pump's bias leg. Their drains sit at the level of a cell's common source.
Vcell cell 0 {vcell}
Vmeas cell cell_meas 0
XF_cas cell_meas vcasc fine_meas 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF_dev fine_meas vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL1_cas cell vcasc fine1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1_dev fine1 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL2_cas cell vcasc fine2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_dev fine2 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL3_cas cell vcasc fine3 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3_dev fine3 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL4_cas cell vcasc fine4 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4_dev fine4 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL5_cas cell vcasc fine5 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL5_dev fine5 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL6_cas cell vcasc fine6 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL6_dev fine6 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL7_cas cell vcasc fine7 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL7_dev fine7 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL8_cas cell vcasc fine8 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL8_dev fine8 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL9_cas cell vcasc fine9 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL9_dev fine9 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL10_cas cell vcasc fine10 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL10_dev fine10 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XL11_cas cell vcasc fine11 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL11_dev fine11 vbn_f 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* controller inputs on the window outputs
XG_low vc_low 0 0 vbench vbench low_load sky130_fd_sc_hd__inv_1
XG_high vc_high 0 0 vbench vbench high_load sky130_fd_sc_hd__inv_1

* top-level wire loads
Cw_vctrl vctrl 0 10f
Cw_vbn_f vbn_f 0 40f
Cw_vcasc vcasc 0 40f

* test modes
* mode 0 runs the preset pattern, mode 1 the slow comparator ramps and mode 2 holds vctrl at "level"
* for the DC sweep and the AC runs. The multiplexers are bench-side only.
Vmode mode 0 0
Vlevel level 0 dc 1.02 ac 1

* preset pattern, 400 ns a case: vctrl is forced to a rail for 50 ns, released, and the preset
* is asserted from 60 ns to 390 ns (mid, slow, fast, each from 0 V and then from vdd)
Vrail_pattern rail_pattern 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1200n 0 1200.1n {vdd}
+ 1600n {vdd} 1600.1n 0 2000n 0 2000.1n {vdd})
Vforce_pattern force_pattern 0 pulse({vdd} 0 50n 100p 100p 350n 400n)
Vp0_pattern p0_pattern 0 pwl(0 0 60n 0 60.1n {vdd} 390n {vdd} 390.1n 0 460n 0 460.1n {vdd} 790n {vdd}
+ 790.1n 0 1660n 0 1660.1n {vdd} 1990n {vdd} 1990.1n 0 2060n 0 2060.1n {vdd} 2390n {vdd} 2390.1n 0)
Vp1_pattern p1_pattern 0 pwl(0 0 860n 0 860.1n {vdd} 1190n {vdd} 1190.1n 0 1260n 0 1260.1n {vdd}
+ 1590n {vdd} 1590.1n 0 1660n 0 1660.1n {vdd} 1990n {vdd} 1990.1n 0 2060n 0 2060.1n {vdd}
+ 2390n {vdd} 2390.1n 0)

* slow ramps at 10 mV/us, first through the low threshold and back, then through the high one
Vramp ramp 0 pwl(0 0.6 1u 0.6 23u 0.38 45u 0.6 46u 1.15 66u 1.35 86u 1.15 88u 1.15)

Brail rail 0 v = v(mode) < 0.5 ? v(rail_pattern) : (v(mode) < 1.5 ? v(ramp) : v(level))
Bforce force 0 v = v(mode) < 0.5 ? v(force_pattern) : {vdd}
Bp0 p0_source 0 v = v(mode) < 0.5 ? v(p0_pattern) : 0
Bp1 p1_source 0 v = v(mode) < 0.5 ? v(p1_pattern) : 0
* bench switch of 10 Ohm, a smooth conductance so it also holds in the AC runs
Vprobe rail rail_probe 0
Bswitch vctrl rail_probe i = 0.05 * (1 + tanh(20 * (v(force) - {vdd/2}))) * v(vctrl, rail_probe)

* controller stand-ins on the preset pins
XB_p0 p0_source 0 0 vbench vbench preset0 sky130_fd_sc_hd__buf_2
XB_p1 p1_source 0 0 vbench vbench preset1 sky130_fd_sc_hd__buf_2

.options method=trap

.control
set num_threads=1

* figures start as nan and are kept in the const plot across runs
setplot const
let inf = 1e308 * 10
let nan = inf - inf
let v2i_gain_ua_per_v = nan
let v2i_offset_v = nan
let fine_max_ua = nan
let v2i_bandwidth_mhz = inf
let bandwidth_valid = 1
let preset_mid_v = nan
let preset_slow_v = nan
let preset_fast_v = nan
let preset_settle_ns = nan
let vc_low_threshold_v = nan
let vc_high_threshold_v = nan
let vc_low_hysteresis_mv = nan
let vc_high_hysteresis_mv = nan
let vctrl_leakage_pa = nan
let loopfilter_current_ua = nan
let preset_current_ua = nan

* V-to-I transfer and block current, vctrl held by the bench
alter Vmode dc = 2
dc Vlevel 0 1.6 0.01
let fine_ua = i(Vmeas) * 1e6
let leakage_pa = abs(i(Vprobe)) * 1e12
let fine_05 = nan
let fine_12 = nan
let fine_13 = nan
let supply_102 = nan
let leakage_max = nan
meas dc fine_05 find fine_ua at=0.5
meas dc fine_12 find fine_ua at=1.2
meas dc fine_13 find fine_ua at=1.3
meas dc supply_102 find i(Vdd) at=1.02
meas dc leakage_max max leakage_pa from=0.45 to=1.25
let v2i_gain_ua_per_v = (fine_12 - fine_05) / 0.7
let v2i_offset_v = 0.5 - fine_05 / v2i_gain_ua_per_v
let fine_max_ua = fine_13
let loopfilter_current_ua = -supply_102 * 1e6
let vctrl_leakage_pa = leakage_max

* V-to-I bandwidth into the twelve fine tails, worst of four levels
foreach level 0.45 0.7 1.0 1.25
  alter Vlevel dc = $level
  ac dec 20 1meg 2g
  let gain = mag(i(Vmeas))
  let corner = gain[0] * 0.7071
  let f3db = nan
  meas ac f3db when gain=corner fall=1
  let bandwidth_valid = bandwidth_valid * (f3db eq f3db)
  let v2i_bandwidth_mhz = f3db / 1e6 lt v2i_bandwidth_mhz ? f3db / 1e6 : v2i_bandwidth_mhz
end
if bandwidth_valid eq 0
  let v2i_bandwidth_mhz = nan
end

* presets from either rail
alter Vmode dc = 0
tran 0.1n 2400n 0 0.1n
let settled = vector(6)
let settle_ns = vector(6)
foreach case 0 1 2 3 4 5
  let t_assert = $case * 400n + 60n
  let t_end = $case * 400n + 380n
  let final = nan
  meas tran final find v(vctrl) at=$&t_end
  let outside = (abs(v(vctrl) - final) gt 0.01) * (time gt t_assert) * (time lt t_end)
  let settled[$case] = final
  let settle_ns[$case] = vecmax(outside * (time - t_assert)) * 1e9
end

* both rails must end on the same value, and every case must start outside the 10 mV band
let spread = vector(3)
let spread[0] = abs(settled[0] - settled[1])
let spread[1] = abs(settled[2] - settled[3])
let spread[2] = abs(settled[4] - settled[5])
let valid = (spread[0] le 0.005) * (spread[1] le 0.005) * (spread[2] le 0.005) * (vecmin(settle_ns) gt 0)
let preset_mid_v = settled[0]
let preset_slow_v = settled[2]
let preset_fast_v = settled[4]
if valid gt 0
  let preset_settle_ns = vecmax(settle_ns)
end
let supply_preset = nan
meas tran supply_preset avg i(Vdd) from=1900n to=1980n
let preset_current_ua = -supply_preset * 1e6

* window comparators on slow ramps
alter Vmode dc = 1
tran 10n 88u 0 20n
let half = v(vdd)[0] / 2
let t_low_set = nan
let t_low_clear = nan
let t_high_set = nan
let t_high_clear = nan
meas tran t_low_set when v(vc_low)=$&half rise=1
meas tran t_low_clear when v(vc_low)=$&half fall=1
meas tran t_high_set when v(vc_high)=$&half rise=1
meas tran t_high_clear when v(vc_high)=$&half fall=1
let low_set = nan
let low_clear = nan
let high_set = nan
let high_clear = nan
meas tran low_set find v(vctrl) at=$&t_low_set
meas tran low_clear find v(vctrl) at=$&t_low_clear
meas tran high_set find v(vctrl) at=$&t_high_set
meas tran high_clear find v(vctrl) at=$&t_high_clear
let vc_low_threshold_v = low_set
let vc_high_threshold_v = high_set
let vc_low_hysteresis_mv = (low_clear - low_set) * 1e3
let vc_high_hysteresis_mv = (high_set - high_clear) * 1e3

echo "v2i_gain_ua_per_v = $&v2i_gain_ua_per_v"
echo "v2i_offset_v = $&v2i_offset_v"
echo "fine_max_ua = $&fine_max_ua"
echo "v2i_bandwidth_mhz = $&v2i_bandwidth_mhz"
echo "preset_mid_v = $&preset_mid_v"
echo "preset_slow_v = $&preset_slow_v"
echo "preset_fast_v = $&preset_fast_v"
echo "preset_settle_ns = $&preset_settle_ns"
echo "vc_low_threshold_v = $&vc_low_threshold_v"
echo "vc_high_threshold_v = $&vc_high_threshold_v"
echo "vc_low_hysteresis_mv = $&vc_low_hysteresis_mv"
echo "vc_high_hysteresis_mv = $&vc_high_hysteresis_mv"
echo "vctrl_leakage_pa = $&vctrl_leakage_pa"
echo "loopfilter_current_ua = $&loopfilter_current_ua"
echo "preset_current_ua = $&preset_current_ua"
.endc

.end
