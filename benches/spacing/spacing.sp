Bridl spacing bench: buffered phases in the 250 MHz band, Vctrl searched until P8 - P0 = T

.param period=4n
.param lead=0.2n
.csparam per={period}
.csparam lead={lead}
.csparam supply={vdd}
.csparam band_code={band}
.csparam vctrl_start={vctrl_start}
.csparam speed_start={speed_start}
.csparam first_wave={first_wave}
.csparam final_wave={final_wave}

* supply
Vdd vdd 0 {vdd}

* bias, quiet rail and the bias outputs this bench does not use
Xbias vdd vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd 0 bias
Xvreg vbg i_vreg vdd_quiet vdd 0 vreg
XD_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_wd i_wd i_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band code and control voltage
* vctrl is held by a source on the loop capacitor node, and the presets are off.
Vc0 c0 0 {code0*vdd}
Vc1 c1 0 {code1*vdd}
Vc2 c2 0 {code2*vdd}
Vc3 c3 0 {code3*vdd}
Vctrl vctrl 0 0.85
Vpreset0 preset0 0 0
Vpreset1 preset1 0 0

* reference through 100 Ohm with 100 ps edges
Vsrc ref_src 0 pulse(0 {vdd} {lead} 100p 100p {period/2-100p} {period})
Rsrc ref_src ref_in 100

* line and its bias
Xrefbuf ref_in ref_p ref_n vdd_quiet 0 refbuf
Xdac c0 c1 c2 c3 i_dac vbn_c vcasc vdd 0 coarse_dac
Xrep vref vbn_c vbn_f vcasc i_rep vbp vdd 0 replica
Xlf vctrl preset0 preset1 vbg i_lf vcasc vbn_f vc_low vc_high vdd 0 loopfilter
Xline ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd 0 vcdl

* phase loads as on the chip
* P0 drives the detector's reference input, the sampler clock stage and a 30 fF dummy. P1 to P8 drive
* a sampler data input, the ADC's 30 fF and a dummy gate, which stands for the detector on P1 to P7
* and for the sampler clock stage on P8, and P8 drives the detector's feedback input. The detector
* and sampler inputs are the gates they present (two 0.84 um pairs on vdd_quiet, and the flip-flop's
* 0.42 um data inverter), which keeps the run a third shorter than with the whole blocks.
XR1 r1 p0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2 r1 p0 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3 r2 p0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4 r2 p0 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1 f1 p8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2 f1 p8 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3 f2 p8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF4 f2 p8 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK p0 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1
XD1N d1 p1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P d1 p1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N d2 p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P d2 p2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N d3 p3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P d3 p3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N d4 p4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P d4 p4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N d5 p5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P d5 p5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6N d6 p6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6P d6 p6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7N d7 p7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7P d7 p7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8N d8 p8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8P d8 p8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0 p0 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA8 p8 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XG1 p1 0 0 vdd vdd g1 sky130_fd_sc_hd__inv_1
XG2 p2 0 0 vdd vdd g2 sky130_fd_sc_hd__inv_1
XG3 p3 0 0 vdd vdd g3 sky130_fd_sc_hd__inv_1
XG4 p4 0 0 vdd vdd g4 sky130_fd_sc_hd__inv_1
XG5 p5 0 0 vdd vdd g5 sky130_fd_sc_hd__inv_1
XG6 p6 0 0 vdd vdd g6 sky130_fd_sc_hd__inv_1
XG7 p7 0 0 vdd vdd g7 sky130_fd_sc_hd__inv_1
XG8 p8 0 0 vdd vdd g8 sky130_fd_sc_hd__inv_1

* wire loads
Cw_ref_in ref_in 0 5f
Cw_ref_p ref_p 0 10f
Cw_ref_n ref_n 0 10f
Cw_vbp vbp 0 40f
Cw_vbn_c vbn_c 0 40f
Cw_vbn_f vbn_f 0 40f
Cw_vcasc vcasc 0 40f
Cw_vref vref 0 10f
Cw_vbg vbg 0 10f
Cw_vdd_quiet vdd_quiet 0 50f
Cw_vctrl vctrl 0 10f
Cw_p0 p0 0 10f

* Each operating point goes straight to gmin stepping, because the plain Newton start never converges
* here and only adds about 100 iterations.
.options method=trap klu noopiter

.control
set num_threads=1

* search settings
* Figures come from the sixth wavefront (the seventh at ff), or a later one while P0's period still
* moves by 1 ps. The regulated rail and the line's bias move once the cells start switching, and
* P8 - P0 settles to within 0.2 ps only by then in most runs (a mismatch sample at tt read 6 ps off
* on the fifth).
* A mismatch sample starts far from lock, so its first run stops at the fourth wavefront, which is
* within 50 ps of the settled error.
let wave_final = final_wave
let wave = first_wave
* A run ends 4.5 ns after its wavefront's reference edge, because the reference buffer, the two
* conditioning cells, cell 0 and the drawn buffer put P0 about a period behind that edge.
let half = supply/2
let step = per/200
let run_tail = 4.5n
let tstop = lead + wave*per + run_tail
let runs_max = 12
let vlow = 0.45
let vhigh = 1.25
save p0 p1 p2 p3 p4 p5 p6 p7 p8 xline.n0p xline.n0n xline.n8p xline.n8n

* search state
let band = band_code
let band_moves = 0
let vc = vctrl_start
let speed = speed_start
let runs = 0
let done = 0
let have_lo = 0
let have_hi = 0
let lo = vlow
let hi = vhigh
let lo_lost = 0
let err_lo = 0
let err_hi = 0
let have_best = 0
let err_best = 0
let v_best = 0
let turned = 0
let err_turn = 0
let v_turn = 0
let have_above = 0
let err_above = 0
let v_above = 0
let peak_run = 0
let have_prev = 0
let vprev = 0
let rprev = 0
let gain = 0
let err = 0
let rate = 0
let t = vector(9)

while runs < runs_max and done = 0
  alter Vctrl = $&vc
  tran $&step $&tstop 0 $&step
  let runs = runs + 1
  let short = 0
  if wave < wave_final
    let short = 1
  end

  * rising edges of the wavefront
  * Each phase is paired with the first rise after the phase before it, so P8 belongs to the same
  * wavefront as P0 whatever the line delay.
  let t = vector(9)*0 - 1
  let t0 = -1
  meas tran t0 when v(p0)=$&half rise=$&wave
  let t[0] = t0
  let k = 1
  foreach i 1 2 3 4 5 6 7 8
    let tprev = t[k-1]
    let tk = -1
    if tprev > 0
      meas tran tk when v(p$i)=$&half rise=1 from=$&tprev
    end
    let t[k] = tk
    let k = k + 1
  end

  * A phase that has not both risen and fallen within the last period of the run has lost its
  * pulse, and so has one whose rise comes more than half a period after the phase before it.
  let lost = 0
  let lost_phase = -1
  let since = tstop - per
  let k = 0
  foreach i 0 1 2 3 4 5 6 7 8
    let last_rise = -1
    let last_fall = -1
    meas tran last_rise when v(p$i)=$&half rise=last
    meas tran last_fall when v(p$i)=$&half fall=last
    if lost = 0 and (last_rise < since or last_fall < since)
      let lost = 1
      let lost_phase = k
    end
    if lost = 0 and k > 0 and t[k] > 0 and t[k] - t[k-1] > per/2
      let lost = 1
      let lost_phase = k
    end
    let k = k + 1
  end
  let slow = 0
  if lost = 0 and vecmin(t) <= 0
    let slow = 1
  end

  * error of this run
  let ok = 0
  if lost = 0 and slow = 0
    let ok = 1
    let err = t[8] - t[0] - per
    let rate = 1/(t[8] - t[0])
    let errps = err*1e12
    echo "run $&runs, band $&band, vctrl $&vc: P8 - P0 - T is $&errps ps"
  end
  if slow = 1
    let err = per
    echo "run $&runs, band $&band, vctrl $&vc: P8 comes after the end of the run"
  end
  if lost = 1
    let err = per
    echo "run $&runs, band $&band, vctrl $&vc: the line loses the pulse at P$&lost_phase"
  end

  * Lost pulses count as the slow side, because they come from a duty-cycle error that grows along
  * the line as its nodes settle less. A short run near lock does not bracket.
  let bracket = 1
  if short = 1 and ok = 1 and abs(err) < 50e-12
    let bracket = 0
  end
  if bracket = 1 and err > 0
    let have_lo = 1
    let lo = vc
    let lo_lost = lost
    let err_lo = err
  end
  if bracket = 1 and err < 0
    let have_hi = 1
    let hi = vc
    let err_hi = err
  end
  * P0's period either side of the wavefront
  let spread = -1
  if ok = 1 and short = 0
    let before = -1
    let after = -1
    let rise_before = wave - 1
    let rise_after = wave + 1
    meas tran before when v(p0)=$&half rise=$&rise_before
    meas tran after when v(p0)=$&half rise=$&rise_after
    if before > 0 and after > t[0]
      let spread = abs((after - t[0]) - (t[0] - before))*1e12
    end
  end

  * A run that lands while P0's period still moves by 1 ps or more is not settled, and the runs
  * after it take the next wavefront.
  let later = 0
  if ok = 1 and short = 0 and abs(err) < 1e-12
    if spread >= 0 and spread < 1
      let done = 1
    end
    if done = 0 and wave < 9
      let later = 1
      let wave = wave + 1
      let tstop = lead + wave*per + run_tail
    end
  end

  * A duty-cycle error that grows as the line slows makes P8's rise early again, so below some
  * vctrl P8 - P0 falls instead of rising. Once it has turned, one more run goes to the top of a
  * parabola through the best run and its neighbours, and the best run then shows how close the
  * line comes to the period.
  if ok = 1 and short = 0 and err < 0
    if have_best = 1 and vc < v_best and err < err_best - 5e-12 and turned = 0
      let turned = 1
      let err_turn = err
      let v_turn = vc
    end
    if have_best = 0 or err > err_best
      if have_best = 1 and vc < v_best
        let have_above = 1
        let err_above = err_best
        let v_above = v_best
      end
      let have_best = 1
      let err_best = err
      let v_best = vc
    end
  end

  * A top above the period brackets a lock between it and the best run.
  if done = 0 and turned = 1 and peak_run = 1 and ok = 1 and err > 0
    let turned = 0
    let have_hi = 1
    let hi = v_best
    let err_hi = err_best
  end
  let peak_next = 0
  if done = 0 and turned = 1 and peak_run = 0 and have_above = 1
    let peak_next = 1
  end
  if done = 0 and turned = 1 and peak_next = 0
    let done = 3
    if err_best > -5e-12
      let done = 4
    end
  end

  * Later runs stop just after the P0 rise that follows the wavefront.
  if short = 1
    let wave = wave_final
    let tstop = lead + wave*per + run_tail
  end
  if short = 0 and t0 > 0 and done = 0 and later = 0
    let tstop = t0 + per + 0.6n
  end

  * no control voltage gives P8 - P0 = T
  * Near lock the error moves by up to 3 ps a mV, so a jump is judged on 0.1 mV. Below lost pulses
  * there is no lock when the run above them is short by more than 5 ps for every mV between them.
  if done = 0 and have_lo = 1 and have_hi = 1
    if abs(hi - lo) < 0.1e-3
      let done = 2
    end
    if lo_lost = 1 and err_hi < 0 and -err_hi > 5e-9*abs(hi - lo)
      let done = 2
    end
  end

  * A band that cannot reach the period at either end of vctrl gives way to its neighbour, as the
  * controller's search would under mismatch.
  let moved = 0
  if done = 0 and band_moves < 2
    if err > 0 and vc > vhigh - 1e-6 and band < 15
      let band = band + 1
      let moved = 1
    end
    if err < 0 and vc < vlow + 1e-6 and band > 0
      let band = band - 1
      let moved = 1
    end
  end
  if moved = 1
    let band_moves = band_moves + 1
    let code = (band - 2*floor(band/2))*supply
    alter Vc0 = $&code
    let code = (floor(band/2) - 2*floor(band/4))*supply
    alter Vc1 = $&code
    let code = (floor(band/4) - 2*floor(band/8))*supply
    alter Vc2 = $&code
    let code = floor(band/8)*supply
    alter Vc3 = $&code
    let vc = (vlow + vhigh)/2
    let have_lo = 0
    let have_hi = 0
    let lo = vlow
    let hi = vhigh
    let have_prev = 0
    let have_best = 0
    let have_above = 0
    let turned = 0
    let peak_run = 0
    let tstop = lead + wave*per + run_tail
  end

  * top of the turned curve
  if peak_next = 1 and moved = 0
    let peak_run = 1
    let x1 = v_above
    let y1 = err_above
    let x2 = v_best
    let y2 = err_best
    let x3 = v_turn
    let y3 = err_turn
    let denom = (x1 - x2)*(x1 - x3)*(x2 - x3)
    let curve = (x3*(y2 - y1) + x2*(y1 - y3) + x1*(y3 - y2))/denom
    let tilt = (x3*x3*(y1 - y2) + x2*x2*(y3 - y1) + x1*x1*(y2 - y3))/denom
    let vnext = (v_best + v_turn)/2
    if curve < 0
      let vnext = -tilt/(2*curve)
    end
    if vnext < v_turn + 1e-3 or vnext > v_above - 1e-3
      let vnext = (v_best + v_turn)/2
    end
    let vc = vnext
  end

  * next control voltage
  * The line delay goes as one over the tail current, which is linear in vctrl, so the secant works
  * on the inverse of the delay. The first step takes the slope of the nominal line at this corner.
  if done = 0 and moved = 0 and peak_next = 0
    if ok = 1
      let gain = 1/(speed*rate)
      let reach = 1
      if have_prev = 1 and abs(vc - vprev) > 0.5e-3
        let gain = (vc - vprev)/(rate - rprev)
        let reach = 1.5*abs(vc - vprev)
      end
      let vnext = vc + (1/per - rate)*gain

      * Where the line flattens out the secant overshoots, and it may not step further than half as
      * far again as the step before.
      if have_prev = 1 and vnext > vc + reach
        let vnext = vc + reach
      end
      if have_prev = 1 and vnext < vc - reach
        let vnext = vc - reach
      end
    else
      let vnext = vc + 0.1
      if have_hi = 1
        let vnext = (lo + hi)/2
      end
    end
    if have_lo = 1 and have_hi = 1
      if vnext <= lo or vnext >= hi
        let vnext = (lo + hi)/2
      end
    end
    if vnext < vlow
      let vnext = vlow
    end
    if vnext > vhigh
      let vnext = vhigh
    end
    if ok = 1 and (short = 0 or abs(err) > 100e-12)
      let have_prev = 1
      let vprev = vc
      let rprev = rate
    end
    let vc = vnext
  end
end

* figures of the last run
if done = 1
  let spacing = vector(8)
  let k = 1
  foreach i 1 2 3 4 5 6 7 8
    let spacing[k-1] = (t[k] - t[0] - k*per/8)*1e12
    let d = spacing[k-1]
    echo "phase_error_p{$i}_ps = $&d"
    let k = k + 1
  end
  let worst = maximum(abs(spacing))
  let search = abs(err)*1e12
  echo "spacing_error_ps = $&worst"
  echo "search_error_ps = $&search"
  echo "vctrl_v = $&vc"
else
  echo "spacing_error_ps = nan"
  echo "search_error_ps = nan"
  echo "vctrl_v = nan"
end
if spread >= 0
  echo "p0_period_spread_ps = $&spread"
else
  echo "p0_period_spread_ps = nan"
end
echo "band = $&band"
echo "wavefront = $&wave"
echo "search_runs = $&runs"
if done = 2
  let e_hi = err_hi*1e12
  let width = (hi - lo)*1e3
  if lo_lost = 1
    echo "no lock: the line loses a pulse at vctrl $&lo, while $&width mV higher P8 - P0 - T is $&e_hi ps"
  else
    let e_lo = err_lo*1e12
    echo "no lock: P8 - P0 - T jumps from $&e_lo ps at vctrl $&lo to $&e_hi ps $&width mV higher"
  end
end
if done = 3
  let e_best = err_best*1e12
  let e_turn = err_turn*1e12
  echo "no lock: P8 - P0 - T comes no closer than $&e_best ps (vctrl $&v_best) and falls again to $&e_turn ps at vctrl $&v_turn"
end
if done = 4
  let e_best = err_best*1e12
  echo "search failed: P8 - P0 - T turns over at $&e_best ps near vctrl $&v_best, too close to the period to rule out a lock"
end
if done = 0
  echo "search failed: P8 - P0 - T did not come within 1 ps in $&runs runs"
end

* own delay of the P0 and P8 buffers, from the differential zero crossing of their line node
* The drawn line's buffers take 2 ns and more, longer than a half period, so the node crossing is
* looked for from a whole period before the buffered edge.
let n0 = -1
let n8 = -1
if done = 1
  let vn0 = v(xline.n0p) - v(xline.n0n)
  let vn8 = v(xline.n8p) - v(xline.n8n)
  let from0 = t[0] - per
  let from8 = t[8] - per
  meas tran n0 when vn0=0 rise=1 from=$&from0
  meas tran n8 when vn8=0 rise=1 from=$&from8
end
if n0 > 0 and n8 > 0 and n0 < t[0] and n8 < t[8]
  let d = (t[0] - n0)*1e12
  echo "buffer_delay_p0_ps = $&d"
  let d = (t[8] - n8)*1e12
  echo "buffer_delay_p8_ps = $&d"
else
  echo "buffer_delay_p0_ps = nan"
  echo "buffer_delay_p8_ps = nan"
end
.endc
.end
