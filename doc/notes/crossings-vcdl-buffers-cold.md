# Drawn output buffers stop toggling at 320 MHz at ss, -40 °C

Not mended yet.

## Seen

`make crossings` at commit 9d3583f ran the vcdl testbench on the extracted line at the five crossings. It
ran at ff_hot_low, ss_rc_low and ff_rc_high, where every row held (range_short 1.93 to 2.04 ns, range_long
8.14 to 9.33 ns, band_overlap at least 12.4 %, swing_ratio at least 99.1 %). At ss_cold_low and
ss_cold_high signoff voided the run, because measures that later figures rest on found nothing:

```
vcdl ss_cold_low: the measure t0, t8, crossing, u0 found nothing, and other figures rest on it
vcdl ss_cold_high: the measure t0, t8, crossing found nothing, and other figures rest on it
```

In the log of each run, 25 of the 32 band and end runs saw the line nodes cross in turn from node 0 to
node 8, while buffered P0 or P8 never rose after its node (`meas tran t0 when v(p0)=8.550000e-01 rise=1
from=7.611720e-09 failed!` in the first run). The other 7 runs, bands 0 to 4 at 0.4 V and band 0 at
1.3 V, lost the edge inside the line.

Copies of the ss_cold_low and ss_cold_high decks, with only the control block changed, were then run in
band 15 at 1.3 V for twelve reference periods:

| crossing | period (ns) | buffered P0 and P8 | P0 delay after node 0, rise and fall (ns) |
|---|---|---|---|
| ss_cold_low | 3.125 | held between 1.709 and 1.711 V from the fourth period | |
| ss_cold_low | 4.0 | toggle rail to rail | 2.36 and 3.29 |
| ss_cold_low | 5.0 | toggle rail to rail | 2.46 and 3.22 |
| ss_cold_high | 3.125 | held between 1.889 and 1.893 V | |

Nodes 0 and 8 crossed in every period of all four runs. The same copies in band 0 at 0.4 V with a 12 ns
period (ss_cold_low and ss_cold_high), band 4 at 0.4 V with 6 ns and band 0 at 1.3 V with 5 ns
(ss_cold_low) toggled every node and both buffered phases rail to rail. The edges lost in bands 0 to 4
therefore come from the testbench clocking those bands at 3.125 ns, which it does when the band above
gave no delay to predict from.

## Likely cause

At 320 MHz the low half period is 1.56 ns, and the drawn buffer's falling edge takes 3.3 ns at 250 MHz at
this crossing, so its output never falls again once it has risen. The schematic buffer in the outbuf
testbench takes 1.31 and 1.67 ns at ss_cold_low, so most of the extra time is the drawn wiring on its
inner nodes (the pending item outbuf_delay). Those nodes carry no names in the extraction, so the log
does not show which stage stops following.

## Effect

At ss and -40 °C the line's phases stop at 320 MHz, which the specification's lock range includes, and
the rows range_short, range_long, band_overlap and swing_ratio have no figure at these two crossings. At
250 MHz and below the buffers still switch. The symptom resembles the buffered P8 that rose once and then
stayed high in the loop deck at ss (doc/notes/loop-ss-band0-quiet.md).
