Bridl characterisation: line delay clocked near its own delay, at 4.0 and 4.2 ns
.include common.inc
.include line_circuit.inc

* reference through 100 Ohm with 100 ps edges
* The first edges from the operating point start from settled levels and run slow, and the drawn line
* with its buffers still moved by 66 ps (tt) to 268 ps (ff) a period at the fourth P8 rise, so the
* seventh is read and checked against the one before.
Vsrc ref_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)

.options method=trap klu

.control
set num_threads=1
let supply = @Vdd[dc]
let half = supply/2

* start band at the vctrl that the settled law puts near 4 ns
alter Vc0 dc = @BIT0@
alter Vc1 dc = @BIT1@
alter Vc2 dc = @BIT2@
alter Vc3 dc = @BIT3@
alter Vctrl dc = @VCTRL@

foreach period @PERIODS@
  let width = $period/2 - 100p
  alter @Vsrc[pulse] = [ 0 $&supply 0.2n 100p 100p $&width $period ]
  let tmax = $period/200
  let tstop = 0.3n + 8*$period + 2.5n
  tran $&tmax $&tstop 0 $&tmax

  * P8's last rise, then the P4, P0 and reference rises before it, each less than a period earlier,
  * and the same chain one period before, to show that the edges have settled
  let period_s = $period
  let t_p8 = -1
  let t_p4 = -1
  let t_p0 = -1
  let t_ref = -1
  meas tran t_p8 when v(p8)=$&half rise=last
  meas tran t_p4 when v(p4)=$&half rise=last to=$&t_p8
  meas tran t_p0 when v(p0)=$&half rise=last to=$&t_p4
  meas tran t_ref when v(ref_in)=$&half rise=last to=$&t_p0
  let before = t_p8 - period_s/2
  let u_p8 = -1
  let u_p4 = -1
  let u_p0 = -1
  meas tran u_p8 when v(p8)=$&half rise=last to=$&before
  meas tran u_p4 when v(p4)=$&half rise=last to=$&u_p8
  meas tran u_p0 when v(p0)=$&half rise=last to=$&u_p4
  let tend = time[length(time) - 1]
  echo "lock $&period_s $&t_ref $&t_p0 $&t_p4 $&t_p8 $&u_p0 $&u_p4 $&u_p8 $&tmax $&tend"
  destroy all
end
.endc
.end
