* sampler testbench: P8 decision threshold against P0 and supply current at 250 MHz
.include ../analog/sampler.spice

.param vdd=1.8
.param period=4n
.param start=1n
.param shift=0

Vdd vdd 0 {vdd}

* ammeter for the sampler alone
Vsampler vdd vdd_sampler 0

* phase sources
* The driver inverts, so each source falls where its phase rises. P1 to P7 sit at their lock positions.
Vp0 p0_source 0 pulse({vdd} 0 {start} 100p 100p {period/2-100p} {period})
Vp1 p1_source 0 pulse({vdd} 0 {start+period/8} 100p 100p {period/2-100p} {period})
Vp2 p2_source 0 pulse({vdd} 0 {start+2*period/8} 100p 100p {period/2-100p} {period})
Vp3 p3_source 0 pulse({vdd} 0 {start+3*period/8} 100p 100p {period/2-100p} {period})
Vp4 p4_source 0 pulse({vdd} 0 {start+4*period/8} 100p 100p {period/2-100p} {period})
Vp5 p5_source 0 pulse({vdd} 0 {start+5*period/8} 100p 100p {period/2-100p} {period})
Vp6 p6_source 0 pulse({vdd} 0 {start+6*period/8} 100p 100p {period/2-100p} {period})
Vp7 p7_source 0 pulse({vdd} 0 {start+7*period/8} 100p 100p {period/2-100p} {period})
Vp8 p8_source 0 pulse({vdd} 0 {start+shift} 100p 100p {period/2-100p} {period})

Rp0 p0_source p0_drive 100
Rp1 p1_source p1_drive 100
Rp2 p2_source p2_drive 100
Rp3 p3_source p3_drive 100
Rp4 p4_source p4_drive 100
Rp5 p5_source p5_drive 100
Rp6 p6_source p6_drive 100
Rp7 p7_source p7_drive 100
Rp8 p8_source p8_drive 100

* last inverter of each output buffer
XB0 p0_drive 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_4
XB1 p1_drive 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_4
XB2 p2_drive 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_4
XB3 p3_drive 0 0 vdd vdd p3 sky130_fd_sc_hd__inv_4
XB4 p4_drive 0 0 vdd vdd p4 sky130_fd_sc_hd__inv_4
XB5 p5_drive 0 0 vdd vdd p5 sky130_fd_sc_hd__inv_4
XB6 p6_drive 0 0 vdd vdd p6 sky130_fd_sc_hd__inv_4
XB7 p7_drive 0 0 vdd vdd p7 sky130_fd_sc_hd__inv_4
XB8 p8_drive 0 0 vdd vdd p8 sky130_fd_sc_hd__inv_4

* ADC switch or dummy load on every phase
XC0 p0 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC8 p8 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* detector input or its dummy gate
XG0 p0 0 0 vdd vdd g0 sky130_fd_sc_hd__inv_1
XG1 p1 0 0 vdd vdd g1 sky130_fd_sc_hd__inv_1
XG2 p2 0 0 vdd vdd g2 sky130_fd_sc_hd__inv_1
XG3 p3 0 0 vdd vdd g3 sky130_fd_sc_hd__inv_1
XG4 p4 0 0 vdd vdd g4 sky130_fd_sc_hd__inv_1
XG5 p5 0 0 vdd vdd g5 sky130_fd_sc_hd__inv_1
XG6 p6 0 0 vdd vdd g6 sky130_fd_sc_hd__inv_1
XG7 p7 0 0 vdd vdd g7 sky130_fd_sc_hd__inv_1
XG8 p8 0 0 vdd vdd g8 sky130_fd_sc_hd__inv_1

Xsampler p1 p2 p3 p4 p5 p6 p7 p8 p0 s1 s2 s3 s4 s5 s6 s7 s8 vdd_sampler 0 sampler

* controller inputs
XL1 s1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
XL2 s2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
XL3 s3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
XL4 s4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
XL5 s5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
XL6 s6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
XL7 s7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
XL8 s8 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1

* Vectors made before the first run live in the const plot and survive every reset.
let per = 4e-9
let tstep = per / 50
* Hold the internal step to 8 ps, because 80 ps steps moved the threshold by 11 ps.
let tmax = per / 500
let tstop = 3 * per
let tfrom = 4 * per
let half = 0
let last = 0
let decision = 0
let early = -300e-12
let late = 300e-12
let middle = 0
let bracket = 1
let step = 0
let lead = 0
let lead_early = 1e99
let lead_late = 1e99
let threshold = 0
let current = 1e99
alterparam period = $&per

* bracket the flip
* Each run takes three cycles and reads s8 at the end. P8 keeps its lock waveform, so the
* master latch holds the low half of P8 before every decision, as it does in the loop.
alterparam shift = $&early
reset
tran $&tstep $&tstop 0 $&tmax
let half = v(vdd)[0] / 2
let last = length(time) - 1
if v(s8)[last] < half or time[last] < 0.999 * tstop
  let bracket = 0
end

alterparam shift = $&late
reset
tran $&tstep $&tstop 0 $&tmax
let last = length(time) - 1
if v(s8)[last] > half or time[last] < 0.999 * tstop
  let bracket = 0
end

* bisection, 0.04 ps at the end
while step < 14 and bracket > 0
  let middle = (early + late) / 2
  alterparam shift = $&middle
  reset
  tran $&tstep $&tstop 0 $&tmax
  let last = length(time) - 1
  let decision = v(s8)[last]
  if time[last] < 0.999 * tstop
    let bracket = 0
  end

  * A failed measure leaves lead at 1e99.
  let lead = 1e99
  meas tran tclk when v(p0)=$&half rise=3
  meas tran tp8 when v(p8)=$&half rise=3
  let lead = tclk - tp8

  if decision > half
    let early = middle
    let lead_early = lead
  else
    let late = middle
    let lead_late = lead
  end
  let step = step + 1
end

if bracket > 0 and lead_early < 1e98 and lead_late < 1e98
  let threshold = (lead_early + lead_late) / 2 * 1e12
  echo "sampler_threshold_ps = $&threshold"
else
  echo "sampler_threshold_ps = nan"
end

* supply current in lock, P8 on the P0 edge
alterparam shift = 0
reset
let tstop = 20 * per
tran $&tstep $&tstop 0 $&tmax
meas tran iavg avg i(Vsampler) from=$&tfrom to=$&tstop
let current = iavg * 1e6
let last = length(time) - 1
if current > 0 and current < 1e98 and time[last] > 0.999 * tstop
  echo "sampler_current_ua = $&current"
else
  echo "sampler_current_ua = nan"
end
.endc

.end
