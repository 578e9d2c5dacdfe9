Bridl refbuf testbench
.include ../analog/refbuf.spice

.param vdd=1.8
.param vq={vdd-0.3}
.param per=4n
.param vrip=0
.param qrip=0
.param tedge=100p
.param td=1n

* supplies
* The regulator is another block, so vdd_quiet comes from a clean source 0.3 V below vdd here
* (1.41 V at ss, against the regulator's 1.35 V worst case). Its ripple is reported separately as
* a delay change per mV on vdd_quiet.
Vdd vdd 0 dc {vdd} sin({vdd} {vrip} 10meg)
Vq vq 0 dc {vq} sin({vq} {qrip} 10meg)
Vsense_vq vq vq_buf 0

* reference from a driver on vdd, 100 ps edges, through 100 Ohm
Vunit unit 0 pulse(0 1 {td} {tedge} {tedge} {per/2-tedge} {per})
Bref src 0 v = v(vdd)*v(unit)
Rref src ref_in 100

Xref ref_in ref_p ref_n vq_buf 0 refbuf

* conditioning cell input pair, about 17 fF of gate each, plus wire
XMload_p cond_n ref_p cond_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_n cond_p ref_n cond_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Icond cond_tail 0 95u
Rcond_p vdd cond_p 4.2k
Rcond_n vdd cond_n 4.2k
Cwire_p ref_p 0 3f
Cwire_n ref_n 0 3f

.options method=trap

.control
set num_threads=1

* results kept across runs
setplot const
let fail = 0
let djfail = 0
let nedge = 20
let first = 3
let clean = vector(nedge)
let rippled = vector(nedge)
let quiet = vector(nedge)

* 250 MHz
* The internal step is held to 5 ps. With only the period/50 print step the crossings moved by up to 8 ps.
tran 80p 44n 0 5p
let vin_half = v(vdd)[0]/2
let vq_half = v(vq)[0]/2
let vdiff = v(ref_p) - v(ref_n)
let per = 4e-9
let tstart = 1e-9 + 5*per
let tstop = tstart + 4*per

let tp = 1
let tn = 1
let up = 1
let un = 1
let dly = 1
let iq = 1
meas tran tp when v(ref_p)=$&vq_half rise=6
meas tran tn when v(ref_n)=$&vq_half fall=6
meas tran up when v(ref_p)=$&vq_half fall=6
meas tran un when v(ref_n)=$&vq_half rise=6
meas tran dly trig v(ref_in) val=$&vin_half rise=6 targ vdiff val=0 rise=6
meas tran iq avg i(Vsense_vq) from=$&tstart to=$&tstop

if tp > 1e-6 or tn > 1e-6 or up > 1e-6 or un > 1e-6 or dly > 1e-9 or dly <= 0
  let fail = 1
end
if iq <= 0 or iq > 1e-3
  let fail = 1
end
if fail = 0
  let skew_rise = abs(tp - tn)*1e12
  let skew_fall = abs(up - un)*1e12
  let skew_ps = skew_rise
  if skew_fall > skew_rise
    let skew_ps = skew_fall
  end
  let delay_ps = dly*1e12
  let current_ua = iq*1e6
  echo "refbuf_skew_ps = $&skew_ps"
  echo "refbuf_delay_ps = $&delay_ps"
  echo "refbuf_current_ua = $&current_ua"
end

* 200 MHz, clean, then 20 mV on vdd (reaching ref_in through its driver), then 10 mV on vdd_quiet
* Delays run from the ideal source edge, so the ripple on the reference swing is counted, and
* every edge over one ripple period is compared with the same edge of the clean run.
alterparam per=5n
reset
tran 25p 112n
let vdiff = v(ref_p) - v(ref_n)
let k = 0
while k < nedge
  let edge = first + k
  let dd = 1
  meas tran dd trig v(unit) val=0.5 rise=$&edge targ vdiff val=0 rise=$&edge
  if dd > 1e-9 or dd <= 0
    let djfail = 1
  end
  let clean[k] = dd
  let k = k + 1
end

alterparam vrip=0.02
reset
tran 25p 112n
let vdiff = v(ref_p) - v(ref_n)
let k = 0
while k < nedge
  let edge = first + k
  let dd = 1
  meas tran dd trig v(unit) val=0.5 rise=$&edge targ vdiff val=0 rise=$&edge
  if dd > 1e-9 or dd <= 0
    let djfail = 1
  end
  let rippled[k] = dd
  let k = k + 1
end

alterparam vrip=0
alterparam qrip=0.01
reset
tran 25p 112n
let vdiff = v(ref_p) - v(ref_n)
let k = 0
while k < nedge
  let edge = first + k
  let dd = 1
  meas tran dd trig v(unit) val=0.5 rise=$&edge targ vdiff val=0 rise=$&edge
  if dd > 1e-9 or dd <= 0
    let djfail = 1
  end
  let quiet[k] = dd
  let k = k + 1
end

if djfail = 0
  let dj_ps = maximum(abs(rippled - clean))*1e12
  let dj_vq_ps_per_mv = maximum(abs(quiet - clean))*1e12/10
  echo "refbuf_dj_ps = $&dj_ps"
  echo "refbuf_dj_vq_ps_per_mv = $&dj_vq_ps_per_mv"
end
.endc
.end
