* Bridl charge pump testbench: currents over vctrl, charge a cycle of detector pulses and of one-sided trains at 250 MHz
.include ../analog/bias.spice
.include ../analog/vreg.spice
.include ../analog/coarse_dac.spice
.include ../analog/loopfilter.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice

.param vdd=1.8
.param period=4n

* supplies
* The pumps have their own meters, so their supply current reads apart from the bias blocks.
Vdd vdd 0 {vdd}
Vsupply_a vdd vdd_a 0
Vsupply_b vdd vdd_b 0
Vsupply_c vdd vdd_c 0

* bias and quiet rail
* A resistor stands in for the reference buffer and output buffer stages on the quiet rail, so
* the regulator carries about 1.3 mA as in the chip and the detector levels follow the corner.
Xbias vdd vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd 0 bias
Xvreg vbg i_vreg vdd_quiet vdd 0 vreg
Rquiet_load vdd_quiet 0 1.5k

* tail bias
* Band 3 from the coarse DAC. The loop filter's V-to-I sees the held vctrl, so the fine current
* follows the sweep as it does in the loop.
Xdac vdd vdd 0 0 i_dac vbn_c vcasc vdd 0 coarse_dac
Xlf vset 0 0 vbg i_lf vcasc vbn_f vc_low vc_high vdd 0 loopfilter

* vctrl
* One source holds every pump's vctrl, each through its own meter.
Vset vset 0 0.85
Vhold_a vset vctrl_a 0
Vhold_b vset vctrl_b 0
Vhold_c vset vctrl_c 0

* pump A: up held on in the sweep, up alone in the trains
* The control block sets every level and width. The true and complement lines have separate
* sources and identical inverters, as the detector's outputs cross together.
Va_up a_up_src 0 pulse(0 0 1n 100p 100p 1n {period})
Va_upb a_upb_src 0 pulse({vdd} {vdd} 1n 100p 100p 1n {period})
Va_dn a_dn_src 0 0
Va_dnb a_dnb_src 0 {vdd}
Ra_up a_up_src a_up_in 100
Ra_upb a_upb_src a_upb_in 100
Ra_dn a_dn_src a_dn_in 100
Ra_dnb a_dnb_src a_dnb_in 100
XA1 a_up_in 0 0 vdd_quiet vdd_quiet a_up_mid sky130_fd_sc_hd__inv_1
XA2 a_up_mid 0 0 vdd_quiet vdd_quiet a_up sky130_fd_sc_hd__inv_2
XA3 a_upb_in 0 0 vdd_quiet vdd_quiet a_upb_mid sky130_fd_sc_hd__inv_1
XA4 a_upb_mid 0 0 vdd_quiet vdd_quiet a_upb sky130_fd_sc_hd__inv_2
XA5 a_dn_in 0 0 vdd_quiet vdd_quiet a_dn_mid sky130_fd_sc_hd__inv_1
XA6 a_dn_mid 0 0 vdd_quiet vdd_quiet a_dn sky130_fd_sc_hd__inv_2
XA7 a_dnb_in 0 0 vdd_quiet vdd_quiet a_dnb_mid sky130_fd_sc_hd__inv_1
XA8 a_dnb_mid 0 0 vdd_quiet vdd_quiet a_dnb sky130_fd_sc_hd__inv_2
XPUMP_A a_up a_upb a_dn a_dnb vbn_c vbn_f vcasc i_rep vctrl_a vdd_a 0 cp

* pump B: dn held on in the sweep, dn alone in the trains
Vb_up b_up_src 0 0
Vb_upb b_upb_src 0 {vdd}
Vb_dn b_dn_src 0 pulse(0 0 1n 100p 100p 1n {period})
Vb_dnb b_dnb_src 0 pulse({vdd} {vdd} 1n 100p 100p 1n {period})
Rb_up b_up_src b_up_in 100
Rb_upb b_upb_src b_upb_in 100
Rb_dn b_dn_src b_dn_in 100
Rb_dnb b_dnb_src b_dnb_in 100
XB1 b_up_in 0 0 vdd_quiet vdd_quiet b_up_mid sky130_fd_sc_hd__inv_1
XB2 b_up_mid 0 0 vdd_quiet vdd_quiet b_up sky130_fd_sc_hd__inv_2
XB3 b_upb_in 0 0 vdd_quiet vdd_quiet b_upb_mid sky130_fd_sc_hd__inv_1
XB4 b_upb_mid 0 0 vdd_quiet vdd_quiet b_upb sky130_fd_sc_hd__inv_2
XB5 b_dn_in 0 0 vdd_quiet vdd_quiet b_dn_mid sky130_fd_sc_hd__inv_1
XB6 b_dn_mid 0 0 vdd_quiet vdd_quiet b_dn sky130_fd_sc_hd__inv_2
XB7 b_dnb_in 0 0 vdd_quiet vdd_quiet b_dnb_mid sky130_fd_sc_hd__inv_1
XB8 b_dnb_mid 0 0 vdd_quiet vdd_quiet b_dnb sky130_fd_sc_hd__inv_2
XPUMP_B b_up b_upb b_dn b_dnb vbn_c vbn_f vcasc i_cp vctrl_b vdd_b 0 cp

* pump C: driven by the detector with coincident ref and fb
* The detector is disabled in the sweep and released at 2.4 ns in the transients, so its overlap
* and levels are those of the corner. Its watchdog never runs here and takes 10 uA from a source.
Vclock clock_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Ven pump_en 0 pwl(0 0 2.3n 0 2.4n {vdd})
Rref clock_src ref_in 100
Rfb clock_src fb_in 100
XR1 ref_in 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_2
XR2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
XF1 fb_in 0 0 vdd vdd fb_mid sky130_fd_sc_hd__inv_2
XF2 fb_mid 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
Iwatchdog vdd watchdog_bias 10u
Xpfd ref fb pump_en watchdog_bias c_up c_upb c_dn c_dnb stall vdd_quiet 0 pfd
XPUMP_C c_up c_upb c_dn c_dnb vbn_c vbn_f vcasc i_wd vctrl_c vdd_c 0 cp

* wire loads
Cw_vdd_quiet vdd_quiet 0 50f
Cw_vbg vbg 0 10f
Cw_vbn_c vbn_c 0 40f
Cw_vbn_f vbn_f 0 40f
Cw_vcasc vcasc 0 40f

* Every point of the dc sweep needs gmin stepping, so the plain Newton attempt is skipped.
* Under KLU the transients' operating points at tt and ff failed gmin and source stepping without a
* shunt on every node and fell back to a transient operating point. 1 TOhm moves the pump currents by
* about 1 pA and the mismatch by 0.00001 points.
.options method=trap noopiter rshunt=1e12

.control
set num_threads=1
let supply = @Vdd[dc]

* results and loop values kept across runs
compose widths values 0.1n 0.2n 0.5n 1n 2n
compose cycles values 8 7 7 8 10
let n = 0
let width = 0
let count = 0
let flat = 0
let tstop = 0
let maxstep = 0
let tstep = 0
let i_up = 0
let i_dn = 0

* dc currents, positive into vctrl for up and out of it for dn
alter @Va_up[pulse] = [ $&supply $&supply 1n 100p 100p 1n 4n ]
alter @Va_upb[pulse] = [ 0 0 1n 100p 100p 1n 4n ]
alter @Vb_dn[pulse] = [ $&supply $&supply 1n 100p 100p 1n 4n ]
alter @Vb_dnb[pulse] = [ 0 0 1n 100p 100p 1n 4n ]
let worst_mismatch = 1e99
let up_mid = 1e99
let dn_mid = 1e99
dc vset 0.4 1.3 0.15
let up_current = -i(vhold_a)
let dn_current = i(vhold_b)
let mismatch = 100 * abs(up_current - dn_current) / up_current
meas dc worst_mismatch max mismatch
meas dc up_mid find up_current at=0.85
meas dc dn_mid find dn_current at=0.85
print v(vset) up_current dn_current mismatch
if worst_mismatch < 1e98 and length(mismatch) = 7
  echo "cp_mismatch_pct = $&worst_mismatch"
else
  echo "cp_mismatch_pct = nan"
end
if up_mid < 1e98
  let i_up = up_mid
  let value = up_mid * 1e6
  echo "cp_up_ua = $&value"
else
  echo "cp_up_ua = nan"
end
if dn_mid < 1e98
  let i_dn = dn_mid
  let value = dn_mid * 1e6
  echo "cp_dn_ua = $&value"
else
  echo "cp_dn_ua = nan"
end

* supply current of an idle pump at 0.85 V
alter @Va_up[pulse] = [ 0 0 1n 100p 100p 1n 4n ]
alter @Va_upb[pulse] = [ $&supply $&supply 1n 100p 100p 1n 4n ]
op
let idle_supply = i(vsupply_a)
if idle_supply > 0
  let value = idle_supply * 1e6
  echo "cp_current_ua = $&value"
else
  echo "cp_current_ua = nan"
end

* KLU for the transients only. Under KLU every point of the dc sweep fails its gmin and source
* stepping and falls back to a transient operating point, which costs more than KLU saves.
option klu

* trains
* Pump C nets the detector's coincident pulses in the first run, over five cycles after three of
* settling, and pumps A and B run one-sided trains of every width. The net charge of pump C is
* a fraction of a femtocoulomb, so that run takes a 10 ps step. The one-sided charge is read on
* the last cycle of each train, against I times the width at the pump's own input. The dump has
* not reached its rail after ten cycles of the 2 ns train, and the charge of that cycle is still
* about 1.5 % above its final value.
foreach name 0p1ns 0p2ns 0p5ns 1ns 2ns
  let width = widths[n]
  let count = cycles[n]
  let flat = width - 100p
  alter @Va_up[pulse] = [ 0 $&supply 1n 100p 100p $&flat 4n ]
  alter @Va_upb[pulse] = [ $&supply 0 1n 100p 100p $&flat 4n ]
  alter @Vb_dn[pulse] = [ 0 $&supply 1n 100p 100p $&flat 4n ]
  alter @Vb_dnb[pulse] = [ $&supply 0 1n 100p 100p $&flat 4n ]
  let tstop = 1n + count*4n
  let maxstep = 20p
  if n = 0
    let maxstep = 10p
  end
  let tstep = maxstep
  tran $&tstep $&tstop 0 $&maxstep
  let reached = time[length(time) - 1]

  * net charge of the detector pulses
  if n = 0
    let net_charge = 1e99
    let up_gate_min = 1e99
    let dn_gate_max = -1e99
    meas tran net_charge integ i(vhold_c) from=13n to=33n
    meas tran up_gate_min min v(xpump_c.up_low) from=13n to=33n
    meas tran dn_gate_max max v(xpump_c.dn_high) from=13n to=33n
    * The figure only counts if the run reached its end and both switch pairs swung rail to rail,
    * so a pulse lost in the drivers cannot pass as zero net charge.
    if reached > 32.9n and net_charge < 1e98 and up_gate_min < 0.1*supply and dn_gate_max > 0.9*supply
      let value = -net_charge / 5 * 1e15
      echo "cp_net_charge_fc = $&value"
    else
      echo "cp_net_charge_fc = nan"
    end
  end

  * one-sided charge of the last cycle
  let quiet = -1
  meas tran quiet avg v(vdd_quiet) from=1n to=2n
  let half = quiet/2
  let from = 1n + (count - 1)*4n - 0.5n
  let to = from + 4n
  let up_width = -1
  let dn_width = -1
  let up_charge = 1e99
  let dn_charge = 1e99
  meas tran up_width trig v(a_up) val=$&half rise=$&count targ v(a_up) val=$&half fall=$&count
  meas tran dn_width trig v(b_dn) val=$&half rise=$&count targ v(b_dn) val=$&half fall=$&count
  meas tran up_charge integ i(vhold_a) from=$&from to=$&to
  meas tran dn_charge integ i(vhold_b) from=$&from to=$&to
  if reached > tstop - 0.1n and up_width > 0 and up_charge < 1e98 and i_up > 0
    let charge = -up_charge*1e15
    let error = 100*(-up_charge/(i_up*up_width) - 1)
    let shown = up_width*1e12
    echo "cp_width_up_{$name}_ps = $&shown"
    echo "cp_charge_up_{$name}_fc = $&charge"
    echo "cp_charge_error_up_{$name}_pct = $&error"
  else
    echo "cp_width_up_{$name}_ps = nan"
    echo "cp_charge_up_{$name}_fc = nan"
    echo "cp_charge_error_up_{$name}_pct = nan"
  end
  if reached > tstop - 0.1n and dn_width > 0 and dn_charge < 1e98 and i_dn > 0
    let charge = dn_charge*1e15
    let error = 100*(dn_charge/(i_dn*dn_width) - 1)
    let shown = dn_width*1e12
    echo "cp_width_dn_{$name}_ps = $&shown"
    echo "cp_charge_dn_{$name}_fc = $&charge"
    echo "cp_charge_error_dn_{$name}_pct = $&error"
  else
    echo "cp_width_dn_{$name}_ps = nan"
    echo "cp_charge_dn_{$name}_fc = nan"
    echo "cp_charge_error_dn_{$name}_pct = nan"
  end
  * The detector is held off after the first run, so the later runs take no steps for it.
  alter @Ven[pwl] = [ 0 0 1n 0 ]
  let n = n + 1
end
.endc

.end
