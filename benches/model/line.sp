Bridl characterisation: line and reference-path delay of a settled edge against tail current
.include common.inc
.include line_circuit.inc

* reference through 100 Ohm with 100 ps edges
* Each run times the first edge from the operating point, which starts from fully settled levels.
* That is the delay of a line clocked slowly, and lock.sp scales it to a line clocked at its own delay.
Vsrc ref_src 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)

.options method=trap klu

.control
set num_threads=1
let supply = @Vdd[dc]
let half = supply/2

* point
let band = @BAND@
let level = @VCTRL@
let current = @CURRENT@
let b0 = (band - 2*floor(band/2))*supply
let b1 = (floor(band/2) - 2*floor(band/4))*supply
let b2 = (floor(band/4) - 2*floor(band/8))*supply
let b3 = floor(band/8)*supply
alter Vc0 dc = $&b0
alter Vc1 dc = $&b1
alter Vc2 dc = $&b2
alter Vc3 dc = $&b3
alter Vctrl dc = $&level

* The run stops as soon as P8 has risen. The stop time, twice the delay that the design's delay-current
* product gives and 5 ns for the reference path, is a generous bound in case it never does.
let expected = @PRODUCT@/current
let tstop = 5n + 2*expected
let tmax = 20p
let trip = 0.8*supply
stop when v(p8) > $&trip
tran $&tmax $&tstop 0 $&tmax

* A failed measure leaves its sentinel in place.
let t_ref = -1
let t_p0 = -1
let t_p4 = -1
let t_p8 = -1
meas tran t_ref when v(ref_in)=$&half rise=1
meas tran t_p0 when v(p0)=$&half rise=1
meas tran t_p4 when v(p4)=$&half rise=1
meas tran t_p8 when v(p8)=$&half rise=1
let tend = time[length(time) - 1]

* result: band, vctrl, tail current, the four edges, step and end time
echo "point $&band $&level $&current $&t_ref $&t_p0 $&t_p4 $&t_p8 $&tmax $&tend"
echo "line_done = 1"
.endc
.end
