* div4 testbench: division ratio at 200, 250 and 320 MHz, supply current at 250 MHz
.include ../analog/div4.spice

.param vdd=1.8
.param period=4n

Vdd vdd 0 {vdd}

* ref_in pin
Vref ref_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rref ref_source ref_in 100

Xdiv ref_in clk_logic vdd 0 div4

* controller clock tree
XCL clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

.options method=trap

.control
set num_threads=1

foreach freq 200 250 320
  let per = 1e-6 / $freq
  alterparam period = $&per
  reset
  let tstep = per / 50
  let tstop = 40 * per
  tran $&tstep $&tstop

  * an aborted run counts as a failure
  let last = length(time) - 1
  let done = time[last] / tstop
  let half = v(vdd)[0] / 2
  let tlate = 8 * per

  * 16 input periods against 4 output periods
  let tin = 0
  let tout = 0
  meas tran tin trig v(ref_in) val=$&half rise=9 targ v(ref_in) val=$&half rise=25
  meas tran tout trig v(clk_logic) val=$&half rise=3 targ v(clk_logic) val=$&half rise=7
  if tin > 0 and tout > 0 and done > 0.999
    let ratio = (tout / 4) / (tin / 16)
    echo "div4_ratio_$freq = $&ratio"
  else
    echo "div4_ratio_$freq = nan"
  end

  * eight output periods after start-up
  if $freq = 250
    let iavg = 1e99
    meas tran iavg avg i(Vdd) from=$&tlate to=$&tstop
    if iavg < 0 and done > 0.999
      let current = -iavg * 1e6
      echo "div4_current_ua = $&current"
    else
      echo "div4_current_ua = nan"
    end
  end
end
.endc

.end
