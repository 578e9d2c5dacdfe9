Bridl vcdl testbench: line delay P0 to P8 for every band at both fine ends
.include ../analog/bias.spice
.include ../analog/vreg.spice
.include ../analog/refbuf.spice
.include ../analog/coarse_dac.spice
.include ../analog/replica.spice
.include ../analog/loopfilter.spice
.include ../analog/delay_cell.spice
.include ../analog/outbuf.spice
.include ../analog/vcdl.spice

.param vdd=1.8

* supplies
* The line and the replica have their own sources so that their current can be read apart.
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Vrep vdd_rep 0 {vdd}

* bias, quiet rail and the bias outputs this bench does not use
Xbias vdd vbg vref i_dac i_rep i_cp i_lf i_wd i_vreg vdd 0 bias
Xvreg vbg i_vreg vdd_quiet vdd 0 vreg
XD_cp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_wd i_wd i_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band code and control voltage
* vctrl is held by a source on the loop capacitor node, and the presets are off.
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vctrl vctrl 0 0.4
Vpreset0 preset0 0 0
Vpreset1 preset1 0 0

* reference through 100 Ohm with 100 ps edges
* The control block sets the period of each run.
Vsrc ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rsrc ref_src ref_in 100

* line and its bias
Xrefbuf ref_in ref_p ref_n vdd_quiet 0 refbuf
Xdac c0 c1 c2 c3 i_dac vbn_c vcasc vdd 0 coarse_dac
Xrep vref vbn_c vbn_f vcasc i_rep vbp vdd_rep 0 replica
Xlf vctrl preset0 preset1 vbg i_lf vcasc vbn_f vc_low vc_high vdd 0 loopfilter
Xline ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd_line 0 vcdl

* phase loads: sampling switch and one detector or sampler gate on each output
XA0 p0 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XA8 p8 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XG0 p0 0 0 vdd vdd g0 sky130_fd_sc_hd__inv_1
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

* The direct Newton start never converges on this deck, so noopiter goes straight to gmin stepping.
.options method=trap klu noopiter

.control
set num_threads=1

* results kept across runs
let dslow = vector(16)*0
let dfast = vector(16)*0
let okslow = vector(16)*0
let okfast = vector(16)*0
let swing = vector(32)*0
let swok = vector(32)*0
let supply = @Vdd[dc]
let iline = 1
let irep = 1

* measured nodes only
save xline.n0p xline.n0n xline.n1p xline.n1n xline.n2p xline.n2n xline.n3p xline.n3n xline.n4p xline.n4n
save xline.n5p xline.n5n xline.n6p xline.n6n xline.n7p xline.n7n xline.n8p xline.n8n p0 p8 vline#branch vrep#branch

foreach vc 0.4 1.3
  let k = 15
  while k >= 0
    let b0 = (k - 2*floor(k/2))*supply
    let b1 = (floor(k/2) - 2*floor(k/4))*supply
    let b2 = (floor(k/4) - 2*floor(k/8))*supply
    let b3 = floor(k/8)*supply
    alter Vc0 = $&b0
    alter Vc1 = $&b1
    alter Vc2 = $&b2
    alter Vc3 = $&b3
    alter Vctrl = $vc

    * period
    * Each run is clocked as the loop would clock it, at a period equal to its own delay but not
    * below 3.125 ns. The slow ends do not settle within a half period, so the same code runs up
    * to 15 % faster at 200 MHz than at 100 MHz. Bands run from the top down, and each delay is
    * predicted from the band above, whose tail is one DAC unit (I_0/4) larger, and a fast end
    * from its slow end with the ratio of the band above (the fine span is 4.5 units).
    let predicted = 0
    if $vc > 1
      if okslow[k] > 0
        let predicted = dslow[k]*1n*(4 + k)/(8.5 + k)
        if k < 15
          if okslow[k+1] > 0 and okfast[k+1] > 0
            let predicted = dslow[k]*1n*dfast[k+1]/dslow[k+1]
          end
        end
      end
    else
      if k = 14
        if okslow[15] > 0
          let predicted = dslow[15]*1n*19/18
        end
      end
      if k < 14
        if okslow[k+1] > 0 and okslow[k+2] > 0
          let predicted = dslow[k+1]*1n*dslow[k+1]/dslow[k+2]
        end
      end
    end
    let period = 3.125n
    let bound = 4n
    if predicted > 0
      if predicted > period
        let period = predicted
      end
      let bound = 1.1*predicted + 0.2n
    end
    let pulse_width = period/2 - 100p
    alter @Vsrc[pulse] = [ 0 $&supply 0.2n 100p 100p $&pulse_width $&period ]

    * The edge of the third source period is followed node by node. The first two edges from the
    * operating point run up to 17 % and 9 % slow, and at a period near the delay the first pulse
    * can be swallowed in the line, so counting edges at P8 would pair the wrong ones.
    let start = 0.2n + 2*period
    * Node 0 follows the source by the reference buffer and three cells, about three eighths of the line
    * delay, and the run ends half a period after node 8 but not before its buffer has switched
    * (up to 2.6 ns at ss on the drawn line).
    let tail = period/2
    if tail < 3n
      let tail = 3n
    end
    let tstop = start + 0.2n + 1.4*bound + tail
    let tmax = period/200
    tran $&tmax $&tstop 0 $&tmax

    * A failed measure leaves its sentinel in place, because ngspice keeps the old value.
    let half = supply/2
    let u0 = -1
    meas tran u0 when v(xline.n0p)=v(xline.n0n) rise=1 from=$&start
    let previous = u0
    let ok = 1
    foreach node 1 2 3 4 5 6 7 8
      let u{$node} = -1
      let crossing = -1
      if ok > 0 and previous > 0
        meas tran crossing when v(xline.n{$node}p)=v(xline.n{$node}n) rise=1 from=$&previous
      end
      if crossing > previous
        let previous = crossing
        let u{$node} = crossing
      else
        let ok = 0
      end
    end
    let t0 = -1
    let t8 = -1
    if ok > 0
      meas tran t0 when v(p0)=$&half rise=1 from=$&u0
      meas tran t8 when v(p8)=$&half rise=1 from=$&u8
    end
    * A buffered edge belongs to its node edge when it comes before the next one, a period later.
    if t0 < u0 or t0 > u0 + period or t8 < u8 or t8 > u8 + period
      let ok = 0
    end

    * swing of node 1 and node 8, each over the period centred on its crossing
    let s1 = -1
    let s8 = -1
    if ok > 0
      let dn1 = v(xline.n1p) - v(xline.n1n)
      let dn8 = v(xline.n8p) - v(xline.n8n)
      let from1 = u1 - period/2
      let to1 = u1 + period/2
      let from8 = u8 - period/2
      let to8 = u8 + period/2
      if to8 <= tstop
        meas tran s1 pp dn1 from=$&from1 to=$&to1
        meas tran s8 pp dn8 from=$&from8 to=$&to8
      end
    end

    * supply currents of the top band at the fast end, over the last period of the run
    if ok > 0 and k = 15 and $vc > 1
      let wstart = tstop - period
      let iline = 1
      let irep = 1
      if wstart >= u0
        meas tran iline avg i(Vline) from=$&wstart to=$&tstop
        meas tran irep avg i(Vrep) from=$&wstart to=$&tstop
      end
    end

    let j = k
    if $vc > 1
      let dfast[k] = (t8 - t0)*1e9
      let okfast[k] = ok
      let j = k + 16
    else
      let dslow[k] = (t8 - t0)*1e9
      let okslow[k] = ok
    end
    if s1 > 0.1 and s8 > 0
      let swing[j] = 100*s8/s1
      let swok[j] = 1
    end
    let k = k - 1
  end
end

* delay table
let k = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let d = dslow[k]
  if okslow[k] > 0
    echo "delay_b{$band}_slow_ns = $&d"
  else
    echo "delay_b{$band}_slow_ns = nan"
  end
  let d = dfast[k]
  if okfast[k] > 0
    echo "delay_b{$band}_fast_ns = $&d"
  else
    echo "delay_b{$band}_fast_ns = nan"
  end
  let k = k + 1
end

* range and overlap
if okfast[15] > 0
  let d = dfast[15]
  echo "line_delay_min_ns = $&d"
else
  echo "line_delay_min_ns = nan"
end
if okslow[0] > 0
  let d = dslow[0]
  echo "line_delay_max_ns = $&d"
else
  echo "line_delay_max_ns = nan"
end
let allok = vecmin(okslow) * vecmin(okfast)
if allok > 0
  let overlap = vector(15)
  let k = 0
  while k < 15
    let overlap[k] = 100*(dslow[k+1] - dfast[k])/dslow[k]
    let k = k + 1
  end
  let d = vecmin(overlap)
  echo "band_overlap_min_pct = $&d"
else
  echo "band_overlap_min_pct = nan"
end
* supply currents, top band at the fast end
* The line figure holds the cells and the last inverter of each output buffer.
if okfast[15] > 0 and iline < 0 and irep < 0
  let d = -iline*1e3
  echo "line_current_max_ma = $&d"
  let d = -irep*1e3
  echo "replica_current_max_ma = $&d"
else
  echo "line_current_max_ma = nan"
  echo "replica_current_max_ma = nan"
end
if vecmin(swok) > 0
  let d = vecmin(swing)
  echo "swing_ratio_min_pct = $&d"
else
  echo "swing_ratio_min_pct = nan"
end
.endc
.end
