# Node capacitance of the drawn line

Seen: the first extraction of the drawn line (`signoff extract signoff/vcdl.toml vcdl`) put 114 fF of
capacitors on node 1 (n1p) besides its devices, against the 5 fF wire load that the schematic carried.
A C-only extraction of one stage cell in Magic, with coupling, split the stage's share: out_p to the
tail 10.5 fF, to vss 10.1, to in_n 9.0, to vdd 8.2 and to out_n 5.9 fF. The next stage's gate node
added 36.6 fF.

Cause: the first layout gave every finger of the 16-finger pair its own three metal3 stubs, so
parallel stubs 0.37 um apart ran over every device and down to the channel, and the node nets ran in
both of the stage's channels. A finger alone carries only 0.54 fF from drain to source and 0.08 fF
from gate to drain (Magic, one pair finger), so the stubs, not the devices, made most of it. Moving
the channel tracks from 0.62 to 1.2 um pitch changed out_p by 2.5 fF only.

Fixes, each checked by a new extraction of node 1:
- The pair became four units of four fingers, and the pair, the loads, the cascode and the node
  capacitors share one row and its channel: 114 to 81 fF.
- The buffer's first pair sits next to the link that brings the node up, and the buffer's short devices
  sit at their channel instead of hanging on 45 um stubs: 81 to 64 fF.

What is left: node 1 sees 13.7 fF to its own complement, which counts about twice in the differential
swing, 10 fF to vss and 6.7 fF to its stage's tail.

The node MIM was meant to shrink by the wiring it gained. The vcdl bench at ss and the drawn spacing
bench at tt on the extracted line, for each MIM tried (fine tail device 8 um unless noted):

| node MIM | band_overlap at ss | swing_ratio at ss | drawn spacing at tt |
|---|---|---|---|
| 9.5 fF (2 um) | 10.60 % | 94.37 % | no lock in band 1, P8 - P0 turns over 28 ps short |
| 14 fF (2.5 um), dummy 85 fF | 9.70 % | 94.84 % | no lock in band 1, 26 ps short |
| 14 fF, fine device 9 um | 10.61 % | 95.22 % | not run; the model at ff found no lock at 200 MHz |
| 14 fF, fine 9 um, cascode by the pair | 9.06 % | 95.19 % | 32.85 ps |
| 17 fF (2.75 um), fine 9 um | 9.77 % | 95.35 % | 11.77 ps |
| 20 fF (3 um), fine 9 um | 9.79 % | 95.38 % | 9.26 ps |
| 20 fF, fine 10 um | 9.90 % | 95.50 % | not run |
| 34 fF (4 um) | 10.11 % | 95.92 % | 22.25 ps |
| 73 fF (5.9 um), as the schematic | 13.22 % | 97.11 % | no lock in band 1, and none in the model's bands 4 (tt) and 6 (ss) |

Cause: below about 40 fF the extracted line's top bands crowd together at ss. The wiring couples each
node to its complement, its neighbours and its tail, and that charge does not scale with the tail
current, so the fast ends of the top bands gain less than the slow ends lose.

Second attempt: the band overlap is lowest at the top bands of ss, and those bands run faster than
320 MHz, where the vcdl bench clocks them at 3.125 ns and not at their own delay. The line had more speed at the
top than the specification asks (2.25 ns at ss against 3.125 ns), so the coarse current came down instead of the
node growing. The vcdl bench at ss on the extracted line (node MIM 20 fF, fine tail device 10 um, all four rows
on the layout before the channel order of doc/notes/layout-node-coupling.md):

| coarse current | band_overlap at ss | swing_ratio at ss | range_short at ss | range_long at ss |
|---|---|---|---|---|
| as before (i_dac 10 uA) | 9.64 % | 95.35 % | 2.249 ns | 9.93 ns |
| cell's coarse device 28 um instead of 32 (replica not following) | 9.49 % | 91.35 % | 2.265 ns | 9.51 ns |
| i_dac 8.75 uA (14:16 in the bias block) | 10.21 % | 95.49 % | 2.338 ns | 10.91 ns |
| i_dac 8.1 uA (13:16) | 12.87 % | 95.56 % | 2.378 ns | 11.47 ns |

Fix: the node MIM is 20 fF, the fine tail device 10 um (1.25 times the loop filter's fine diode), and the bias
block's DAC output 13:16 of its mirror, 8.1 uA. The model bench then found that the drawn line's delay followed
the clock period, which the channel order mended (doc/notes/layout-node-coupling.md). On that layout the vcdl
bench gives 13.08, 14.59 and 13.54 % of band overlap and 96.92, 95.95 and 97.56 % of swing ratio at tt, ss and ff
(`signoff sim signoff/bridl.toml vcdl` at each corner, one run each), and the IP's configuration now simulates
the extracted line.
