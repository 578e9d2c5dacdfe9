# A clock tree leaf of the controller drove 19 registers

The controller's SDC sets a fanout limit of 16, because the sky130hd Liberty has none. After routing, the
final report of `flow/run.sh` counted two fanout violations, both on leaves of the clock tree:
`clkbuf_3_1__f_clk_logic` with 19 registers and `clkbuf_3_2__f_clk_logic` with 17.

TritonCTS builds an H-tree and stops splitting it when the mean number of sinks a leaf region falls below
its limit (15, or the clock buffer's fanout limit when that is lower). 99 registers over 8 leaves is 12.4 on
average, but the placement is uneven, so one leaf took 19. On a copy of the placed design, rerunning only the
CTS step:

| setting | clock buffers | worst leaf |
|---|---|---|
| stock | 9 | 19 |
| CTS_CLUSTER_SIZE 12 or 8 | 9 | 19 |
| CTS_CLUSTER_DIAMETER 20 | 9 | 19 |
| CTS_BUF_DISTANCE 30 | 15 | 19 |
| fanout limit 10 while the tree is built | 17 | 7 (root 16) |

Sink clustering only starts above 200 sinks, which is why the cluster settings change nothing here.

Fix: `flow/pre_cts.tcl` sets a fanout limit of 10 before CTS. The tree then has 16 leaves of 6 or 7
registers, the root drives exactly 16, and `flow/post_cts.tcl` reads the SDC again, which restores 16 for
repair and the final report.
