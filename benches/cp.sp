* Bridl charge pump testbench: up and down currents over vctrl, charge per cycle at 250 MHz
.include ../analog/coarse_dac.spice
.include ../analog/loopfilter.spice
.include ../analog/cp.spice

.param vdd=1.8
.param period=4n

* Detector levels and overlap. Its outputs swing to vdd_quiet, which is 1.35 V at the slow corner, and
* its overlap grows to about 300 ps there, so both follow the supply the corner sets.
.param vq={vdd < 1.75 ? 1.35 : 1.5}
.param width={vdd < 1.75 ? 300p : 150p}

* supplies
* The DAC, the loop filter and the drivers run from vbench and vquiet, so i(Vdd) is the pumps alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vquiet vquiet 0 {vq}

* tail bias
* Band 3 from the coarse DAC. The loop filter's V-to-I sees the held vctrl, so the fine current
* follows the sweep as it does in the loop (22 uA at 0.85 V).
Iref vbench i_ref 10u
Ilf vbench i_lf 10u
Vbg vbg 0 1.2
XDAC vbench vbench 0 0 i_ref vbn_c vcasc vbench 0 coarse_dac
XLF vset 0 0 vbg i_lf vcasc vbn_f vc_low vc_high vbench 0 loopfilter

* vctrl
* One source holds every pump's vctrl, each through its own zero-volt meter.
Vset vset 0 0.85
Vhold_up vset vctrl_up 0
Vhold_dn vset vctrl_dn 0
Vhold_pulse vset vctrl_pulse 0

* pump with up held on
Ibias_up vbench bias_up 10u
XUP_1 0 0 0 vquiet vquiet up_1 sky130_fd_sc_hd__inv_2
XUP_2 vquiet 0 0 vquiet vquiet upb_1 sky130_fd_sc_hd__inv_2
XUP_3 vquiet 0 0 vquiet vquiet dn_1 sky130_fd_sc_hd__inv_2
XUP_4 0 0 0 vquiet vquiet dnb_1 sky130_fd_sc_hd__inv_2
XPUMP_UP up_1 upb_1 dn_1 dnb_1 vbn_c vbn_f vcasc bias_up vctrl_up vdd 0 cp

* pump with dn held on
Ibias_dn vbench bias_dn 10u
XDN_1 vquiet 0 0 vquiet vquiet up_2 sky130_fd_sc_hd__inv_2
XDN_2 0 0 0 vquiet vquiet upb_2 sky130_fd_sc_hd__inv_2
XDN_3 0 0 0 vquiet vquiet dn_2 sky130_fd_sc_hd__inv_2
XDN_4 vquiet 0 0 vquiet vquiet dnb_2 sky130_fd_sc_hd__inv_2
XPUMP_DN up_2 upb_2 dn_2 dnb_2 vbn_c vbn_f vcasc bias_dn vctrl_dn vdd 0 cp

* pump with coincident pulses, idle in the dc sweep
* The true and complement lines come from separate sources, as the detector's outputs cross together.
* A trapezoid is one edge wider at half height than its flat top, hence width-100p.
Vup_pulse up_source 0 pulse(0 {vq} 1n 100p 100p {width-100p} {period})
Vupb_pulse upb_source 0 pulse({vq} 0 1n 100p 100p {width-100p} {period})
Vdn_pulse dn_source 0 pulse(0 {vq} 1n 100p 100p {width-100p} {period})
Vdnb_pulse dnb_source 0 pulse({vq} 0 1n 100p 100p {width-100p} {period})
Rup up_source up_in 100
Rupb upb_source upb_in 100
Rdn dn_source dn_in 100
Rdnb dnb_source dnb_in 100
XPULSE_1 up_in 0 0 vquiet vquiet up_mid sky130_fd_sc_hd__inv_1
XPULSE_2 up_mid 0 0 vquiet vquiet up_3 sky130_fd_sc_hd__inv_2
XPULSE_3 upb_in 0 0 vquiet vquiet upb_mid sky130_fd_sc_hd__inv_1
XPULSE_4 upb_mid 0 0 vquiet vquiet upb_3 sky130_fd_sc_hd__inv_2
XPULSE_5 dn_in 0 0 vquiet vquiet dn_mid sky130_fd_sc_hd__inv_1
XPULSE_6 dn_mid 0 0 vquiet vquiet dn_3 sky130_fd_sc_hd__inv_2
XPULSE_7 dnb_in 0 0 vquiet vquiet dnb_mid sky130_fd_sc_hd__inv_1
XPULSE_8 dnb_mid 0 0 vquiet vquiet dnb_3 sky130_fd_sc_hd__inv_2
Ibias_pulse vbench bias_pulse 10u
Vsupply_pulse vdd vdd_pulse 0
XPUMP_PULSE up_3 upb_3 dn_3 dnb_3 vbn_c vbn_f vcasc bias_pulse vctrl_pulse vdd_pulse 0 cp

.options method=trap

.control
set num_threads=1

* dc currents, positive into vctrl for up and out of it for dn
destroy all
let worst_mismatch = 1e99
let up_mid = 1e99
let dn_mid = 1e99
let idle_supply = 1e99
dc vset 0.4 1.3 0.15
let up_current = -i(vhold_up)
let dn_current = i(vhold_dn)
let mismatch = 100 * abs(up_current - dn_current) / up_current
meas dc worst_mismatch max mismatch
meas dc up_mid find up_current at=0.85
meas dc dn_mid find dn_current at=0.85
meas dc idle_supply find i(vsupply_pulse) at=0.85
print v(vset) up_current dn_current mismatch
if worst_mismatch < 1e98 and length(mismatch) = 7
  echo "cp_mismatch_pct = $&worst_mismatch"
else
  echo "cp_mismatch_pct = nan"
end
if up_mid < 1e98
  let value = up_mid * 1e6
  echo "cp_up_ua = $&value"
else
  echo "cp_up_ua = nan"
end
if dn_mid < 1e98
  let value = dn_mid * 1e6
  echo "cp_dn_ua = $&value"
else
  echo "cp_dn_ua = nan"
end
if idle_supply < 1e98
  let value = idle_supply * 1e6
  echo "cp_current_ua = $&value"
else
  echo "cp_current_ua = nan"
end

* net charge a cycle with coincident pulses, over ten cycles after five of settling
* The figure only counts if the run reached its end and both switch pairs swung rail to rail, so a
* pulse lost in the drivers cannot pass as zero net charge.
destroy all
let net_charge = 1e99
let up_gate_min = 1e99
let dn_gate_max = -1e99
let supply = 1e99
let reached = 0
tran 2p 61n 0 2p
let reached = time[length(time) - 1]
meas tran net_charge integ i(vhold_pulse) from=21n to=61n
meas tran up_gate_min min v(xpump_pulse.up_low) from=21n to=61n
meas tran dn_gate_max max v(xpump_pulse.dn_high) from=21n to=61n
meas tran supply avg v(vdd) from=21n to=61n
if reached > 60.9e-9 and net_charge < 1e98 and up_gate_min < 0.1 * supply and dn_gate_max > 0.9 * supply
  let value = -net_charge / 10 * 1e15
  echo "cp_net_charge_fc = $&value"
else
  echo "cp_net_charge_fc = nan"
end
.endc

.end
