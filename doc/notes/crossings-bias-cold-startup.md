# Bias does not settle after enable at -40 °C with high resistors

Not mended yet.

## Seen

`make crossings` at commit 9d3583f ran the bias testbench at the five crossings. At the three cold ones
(ss_cold_low, ss_cold_high and ff_rc_high, all at -40 °C with resistors and capacitors high) both
`startup_ns` and `vsw_settle_ns` came out nan, and the averages over 1.7 to 2 µs were off their usual
values (vbg 0.963, 1.137 and 1.208 V, DAC reference current 6.71, 8.53 and 7.34 µA). At ff_hot_low and
ss_rc_low, and at the CI corners tt, ss and ff (`signoff sim` of the same configuration), the bias started
in 170 to 345 ns.

Copies of the testbench deck at each crossing, with only the control block changed, were then run for
20 µs after the same enable step:

| crossing | vbg from 15 to 20 µs (V) | start node from 15 to 20 µs (V) |
|---|---|---|
| ss_cold_low | 0.494 to 1.575 | -0.04 to 1.63 |
| ss_cold_high | 0.552 to 1.732 | -0.05 to 1.80 |
| ff_rc_high | 0.550 to 1.759 | -0.04 to 1.79 |
| ff_hot_low | 1.181, steady | 0.012 |
| ss_rc_low | 1.194, steady | 0.011 |
| ff (CI corner, resistors low) | 1.195, steady | 0.010 |

At the three cold crossings vbg keeps cycling, with rising crossings of 1.0 V 110 to 120 ns apart,
and the start node swings from rail to rail in every cycle. The same copies with en held high from the
operating point stay at 1.201 V (ss_cold_low) and 1.195 V (ff_rc_high) for 20 µs. A current pulse of
±1 µA for 20 ns into vbg (40 mV upward) dies away there in either direction. So the operating point is
stable, and the block never reaches it from the off state.

## Likely cause

The start-up and the core loop form a relaxation oscillator at -40 °C when the poly resistors are high.
Each time vbg falls to about 0.5 V the start node pulls pgate and pcasc down again, vbg overshoots to 1.6
to 1.8 V, and the loop then pulls the core current down past its operating point. Which device ends each
cycle has not been probed.

## Why CI does not see it

The vcdl, pfd, cp and loopfilter testbenches tie the bias enable to a supply, so they start from the DC
operating point, where vbg is 1.20 V at every crossing. Only the bias testbench steps en, and CI does not
run it. In the chip the bias is enabled from off, so at these crossings nothing downstream would get its
currents.
