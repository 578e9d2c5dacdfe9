# Mid preset not settled within 320 ns at ss, -40 °C, 1.71 V

Not mended yet.

## Seen

`make crossings` at commit 9d3583f ran the loopfilter testbench at the five crossings. At ss_cold_low the
testbench printed `preset_settle_ns = -NAN`, because the mid preset ended on different values from the
two rails after 320 ns of the preset:

| preset | from 0 V (V) | from VDD (V) |
|---|---|---|
| mid | 1.0450 | 1.0513 |
| slow | 0.4953 | 0.4953 |
| fast | 1.3456 | 1.3456 |

The testbench accepts at most 5 mV between the two, and the mid preset is 6.4 mV apart. The worst
settling time to 10 mV at the other crossings was 147 ns at ss_cold_high, 75 ns at ff_rc_high, 35 ns at
ss_rc_low and 31 ns at ff_hot_low. The presets were sized for about 60 ns at ss and at most 100 ns
(doc/notes/loopfilter-preset-settle.md), so ss_cold_high is over that as well, although its testbench
check passes.

## Likely cause

Not shown by the log, which holds only the end value of each case. The two cold crossings at ss are the
slowest, and only the mid preset is left unsettled.

## Effect

The controller's settle wait after a preset is set by its register, so a preset that takes longer than
that wait can give the band search a wrong Vctrl at ss and -40 °C. No row covers the preset time.
