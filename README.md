# Bridl

Bridl is an eight-phase delay-locked loop for SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 °C. It takes a
200 to 320 MHz reference and gives eight phases, 45° apart, that clock the decision switches of a
time-interleaved sigma-delta ADC. At 250 MHz the eight phases give 2 GS/s in aggregate.

The line is a chain of replica-biased differential cells. Each cell is an NMOS source-coupled pair with triode
PMOS loads and a tail split into a coarse part, set by a 4-bit current DAC, and a fine part, set by the loop. A
replica amplifier holds the low output level at VDD - 0.40 V, so the delay follows the tail current alone. A
tri-state detector compares buffered P8 with buffered P0, and a current-steering pump integrates the difference
on a 2.4 pF MIM capacitor (four plates) whose voltage (Vctrl) a V-to-I converter turns into the fine tail current. The loop
holds P8 on the reference edge one period after P0.

```
          +--------+ ref_p/n  +-----------------------------------------------------+
ref_in -->| refbuf |--------->| cond -> cell0 -> cell1 -> ... -> cell8 -> dummy     |
     |    +--------+          +-----------+--------+------------+--------------------+
     |                                    | P0     | P1 .. P7   | P8
     |                                +---+--------+------------+---+
     |                                | outbuf x9, one on each node |
     v                                +---+-----------+-------------+
 +------+  clk_logic                      | P0        | P1..P8
 | div4 |----------->                 +---+----+   +--+-----+   +-----+
 +------+                             |sampler |   | p[8:1] |   | pfd |<- P0, P8
                                      +---+----+   +--------+   +--+--+ watchdog -> stall
                            snap[8:1] |                  up, dn    |
                                      v                        +---+--+
            coarse[3:0], preset[1:0], pump_en (controller)     |  cp  |
               |              |                                +---+--+
        +------+-----+   +----+-----------------+                  | vctrl
        | coarse_dac |   | loopfilter: MIM, V2I,|<-----------------+
        +------+-----+   | presets, vc_low/high |--> controller
               | vbn_c   +----------+-----------+
        +------+-----+              | vbn_f
        |  replica   |--> vbp       v (fine tails)
        +------------+
  bias (bandgap, V_bg/R currents, vref)     vreg (quiet rail for the CMOS stages)
```

## Results

Every figure below is from the clean-clone CI run of commit d6cab5f on 2026-12-21 (`.ci/run`, which ends in
`signoff run` on `signoff/bridl.toml` and `signoff/vcdl.toml`), unless the run column says otherwise. The
clean-clone runs of 484bf63 and aaf498c gave the same figures to the digits shown, apart from model_step_time at
ff (12.88 % there). The delay
line and its nine output buffers are simulated as extracted from their layout (capacitance only,
`build/layout/vcdl.spice`), and every other block as its transistor schematic with estimated wire loads.
Signoff's own tables call these runs "on the schematic", because the other blocks are not drawn yet.
Bandwidth, lock time and random jitter come from the loop model, whose parameters the model bench measures on
the same netlist at each corner. Random jitter is an estimate: device noise from .noise at the cycle's bias
points, shaped by each node's impulse sensitivity and by the loop.

Rows of the specification (limits as locked in `signoff/bridl.limits.toml` and `signoff/vcdl.limits.toml`):

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_short, shortest line delay | at most 3.125 ns | 1.976 | 2.479 | 1.604 | `vcdl` bench |
| range_long, longest line delay, each band clocked at a period equal to its delay | at least 5.0 ns | 8.948 | 11.79 | 6.948 | `vcdl` bench |
| band_overlap, least overlap of neighbouring bands | at least 10 % | 13.11 | 15.01 | 13.41 | `vcdl` bench |
| static_phase_error | at most 40 ps | 2.336 | 2.075 | 2.853 | `loop` bench with the controller |
| lock_tt and lock_all, locked at 250 MHz | 1 | 1 | 1 | 1 | `loop` bench with the controller |
| lock_pull_in, P8 early at the pump release | at least 200 ps | 457.4 | 227.2 | 660.1 | `loop` bench with the controller |
| power in lock at 250 MHz | at most 10 mW | 7.703 | | | `loop` bench, tt |
| spacing_error_nominal | at most 30 ps | 21.31 | 20.17 | 18.82 | `spacing` bench, no mismatch |
| drawn_spacing_error | at most 30 ps | 21.31 | 20.17 | 18.82 | `spacing` bench in `signoff/vcdl.toml` |
| spacing_error, 20 mismatch samples | at most 30 ps | missed: 15 samples 47.4 to 135.2 (median 66.6), 5 with no value | | | `spacing` bench, tt, seeds 1 to 20 |
| deterministic_jitter, 20 mV of 10 MHz | at most 8 ps | missed: 25.38 | missed: 33.83 | missed: 21.82 | `supply` bench |
| bandwidth_low and bandwidth_high | 1.5 to 7.5 MHz | 4.743 to 5.429 | 4.892 to 5.624 | 4.785 to 5.652 | `model` bench, model |
| random_jitter, estimate | at most 6 ps | missed: 14.73 | missed: 9.734 | missed: 18.11 | `model` bench, estimate |
| lock_time, cold start with the band search | at most 5 us | 3.601 | 3.541 | 3.621 | `model` bench, model |
| model_step_time | at most 20 % | 1.847 | missed: 35.90 | 12.87 | `compare` bench, transistors and model |
| model_step_wave | at most 20 % | 9.252 | missed: 25.00 | 14.24 | `compare` bench, transistors and model |
| logic_bench and logic_cases | 0 failures, at least 5 cases | 0 of 40 | | | `logic` bench (`bash model/logic.sh`), model |
| reset_unknowns | 0 | 0 | | | `reset` test in Icarus |
| flow_setup_slack, worst over the flow's slow and fast corners | at least 0 ns | 0.50 | | | `flow` bench |
| flow_hold_slack, worst over the flow's slow and fast corners | at least 0 ns | 0.14 | | | `flow` bench |
| flow_violations, routing DRC, antenna, slew, capacitance and fanout | 0 | 0 | | | `flow` bench |

Design targets kept as the project's own rows:

| row | target | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_long_target, slow end, each band clocked at a period equal to its delay | at least 5.35 ns | 8.948 | 11.79 | 6.948 | `vcdl` bench |
| swing_ratio, node 8 over node 1 | at least 95 % | 99.50 | 99.56 | 99.76 | `vcdl` bench |
| pfd_overlap, coincident inputs | at most 350 ps | 216.9 | 251.3 | 187.4 | `pfd` bench |
| cp_mismatch over Vctrl 0.4 to 1.3 V | at most 1.5 % | 0.0117 | 0.0113 | 0.0174 | `cp` bench |
| supply_time_step, P0 period spread at the supply bench's step | at most 1 ps | 0.53 | 0.92 | missed: 1.22 | `supply` bench |
| netlist_reset_unknowns, reset test on the routed netlist | 0 | 0 | | | `flow` bench |

With a 200 MHz reference the slowest bands pass no edge to P8 near the bottom of the Vctrl window at tt and ss
and on fast silicon at 125 °C, and the sampler reads such a line as all zeros; the long end of the lock range
is reached at a higher Vctrl.

### Before and after extraction

The same rows on the schematic line, from the clean-clone CI run of commit 4769267 (node MIM 73 fF, estimated
wire loads, 10 uA of DAC reference, one conditioning cell), beside the extracted line above. The layout needed
the changes that the section on the drawn line describes, so the two columns are not the same circuit: each is
the line as it stood when it was judged.

| row | schematic, tt / ss / ff | extracted, tt / ss / ff |
|---|---|---|
| range_short (ns) | 1.802 / 2.309 / 1.409 | 1.976 / 2.479 / 1.604 |
| range_long (ns) | 7.430 / 9.850 / 5.740 | 8.948 / 11.79 / 6.948 |
| band_overlap (%) | 11.68 / 11.10 / 12.48 | 13.11 / 15.01 / 13.41 |
| swing_ratio (%) | 98.09 / 97.57 / 98.66 | 99.50 / 99.56 / 99.76 |
| static_phase_error (ps) | 6.82 / 0.28 / 10.27 | 2.336 / 2.075 / 2.853 |
| lock_pull_in (ps) | 460 / 268 / 875 | 457.4 / 227.2 / 660.1 |
| power at tt (mW) | 7.05 | 7.703 |
| spacing_error_nominal (ps) | 5.09 / 11.8 / 19.7 | 21.31 / 20.17 / 18.82 |
| spacing_error, 20 samples at tt (ps) | 17 lock at 22.0 to 87.2, 3 without a lock point | 15 lock at 47.4 to 135.2 (median 66.6), 5 with no value |
| deterministic_jitter (ps) | 13.5 / 18.2 / 12.2 | 25.38 / 33.83 / 21.82 |
| supply_time_step (ps) | 0.14 / 0.19 / 0.23 | 0.53 / 0.92 / 1.220 |
| bandwidth (MHz) | 3.78 to 3.94 / 3.55 to 3.78 / 4.62 to 5.10 | 4.743 to 5.429 / 4.892 to 5.624 / 4.785 to 5.652 |
| random_jitter, estimate (ps) | 12.6 / 9.2 / 11.8 | 14.73 / 9.734 / 18.11 |
| lock_time (us) | 3.60 / 3.54 / 3.62 | 3.601 / 3.541 / 3.621 |
| model_step_time (%) | 35.9 / 2.79 / 131 | 1.847 / 35.90 / 12.87 |
| model_step_wave (%) | 9.39 / 5.03 / 20.23 | 9.252 / 25.00 / 14.24 |

Range, overlap, swing, lock and power hold with margin on the extracted line. The spacing and supply rows got
worse, and neither has been split by block on the extracted line yet. Two measured differences bear on them:
the drawn buffers take 1.75 to 2.6 ns from node to phase, against 1.15 to 1.65 ns on the schematic, and each
drawn node carries 10 to 12 fF of wiring to the substrate beside only 20 fF of MIM to VDD. Without mismatch,
P1 to P5 read 15 to 21 ps early, because the node swing still falls along the line and the first stages run fast
(doc/notes/layout-p0-lag.md). The model and the transistor loop now agree after the period step at tt and ff and
differ at ss, where the transistor loop settles more slowly than the model.

The controller runs in the transistor loop through ngspice's d_cosim (Icarus), loads the corner's start band
(`benches/start_bands.txt`: band 2 at tt, 5 at ss, 0 at ff, the bands the model's search picks at 250 MHz)
through its band override register, and releases the pump itself. The loop bench's window opens 56 reference
cycles after the release, so part of the static error is the end of the settling tail. At ff the fast preset of
band 0 leaves P8 660 ps early, more than the 200 to 600 ps aimed at, because 250 MHz sits near the slow end of
band 0 there.

The compare bench steps the reference period from 4.0 to 4.2 ns in the model and in the transistor loop. On the
extracted line the two agree at tt and ff, while at ss the transistor loop takes 83 ns to cover 1 - 1/e of the
step against the model's 53 ns. Until that is found, the model's bandwidth at ss may read high.

Random jitter by source, estimate (model bench, P8, 10 kHz to 125 MHz, ps rms):

| source | tt | ss | ff |
|---|---|---|---|
| delay cells | 13.5 | 7.7 | 17.1 |
| replica (vbp) | 4.1 | 3.5 | 4.4 |
| bias | 2.2 | 2.8 | 1.8 |
| output buffers | 2.5 | 3.2 | 1.9 |
| V2I | 1.9 | 1.5 | 2.1 |
| pump, reference buffer, regulator and the P0 side of each source, root sum | 1.7 | 1.8 | 2.1 |
| total | 14.7 | 9.7 | 18.1 |

The split is from `bridl_model figures` on the parameter files that the CI run's model bench wrote at each
corner. The noise script runs the schematic cells, since the drawn line arrives flat, with each node's extracted
capacitance lumped to ground, so the figure is an estimate for the drawn line's node loads. The phase noise by
source at tt is drawn in `doc/plots/phase_noise_tt.png`.

Deterministic jitter by block at ss on the schematic line, before the layout (supply bench split, `make supply-split`,
2026-12-20, 10 MHz amplitude of P8's deviation with the ripple on one block's supply at a time). It has not been
run on the extracted line yet.

| ripple on | ps |
|---|---|
| bias with the line and replica (vbp misses VDD by 0.84 mV) | 12.9 |
| coarse DAC (unit sources without cascode) | 4.2 |
| P8 buffer's last inverter | 2.2 |
| vreg input (reference buffer and buffer pre-stages) | 1.8 |
| V2I (loop filter) | 0.7 |
| every supply at once | 18.1 |

A first attempt at the supply path (PMOS replica follower, cascoded DAC units) reached 6.3, 6.9 and 4.6 ps in
a copy of the design, but its replica loop peaks 8.8 dB at ff and it was not taken in
(doc/notes/jitter-attempt-1.md).

`make loop-range` runs the transistor loop at 200 MHz at ff and 320 MHz at ss with the controller's own band
search, outside CI. On the design before the pump change, 200 MHz at ff ended in cal_fail with the snapshot
11111100 in band 0 at the slow preset (doc/notes/loop-range-200-ff.md). Neither end has been run on this
design, and 320 MHz at ss has never run on transistors.

`make crossings` runs each block's shortest bench at the five crossings of the supply and temperature
ranges that CI does not reach, and writes `doc/crossings.md` (run at commit 9d3583f). Every row with a
figure held there, and three failures are not mended yet. The bias oscillates after enable at -40 °C
with high resistors (doc/notes/crossings-bias-cold-startup.md). At ss and -40 °C the drawn output
buffers stop toggling at 320 MHz, so the vcdl bench gives no figure there
(doc/notes/crossings-vcdl-buffers-cold.md). The mid preset does not settle within 320 ns at ss, -40 °C
and 1.71 V (doc/notes/crossings-loopfilter-preset-cold.md).

![lock transient](doc/plots/lock_tt.png) ![tuning](doc/plots/tuning_tt.png) ![phase noise](doc/plots/phase_noise_tt.png)

The plots are drawn by `doc/plots/draw.sh` from a copy of the clean-clone CI run of aaf498c, whose figures are
the same as those of d6cab5f above, and each names that run in its title. The datasheet shows them all, with
every corner.

Figures that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI
prints at the end of every run.

### Bench CPU time

CPU time of each bench at each corner in the same CI run, with every bench of both configurations running
together on eight cores (user and system time of the processes of each run folder, read from /proc every 3 s),
against the bench's limit in `signoff/bridl.toml` or `signoff/vcdl.toml`. The whole run took 2276 s (37.9
minutes) of wall time: about 1.2 minutes for the builds, unit tests and layout, 30.9 for the rows and 5.9 for
the planted faults. The flow's CPU time is the sum of the CPU times that ORFS logs for each of its steps, since
its processes work outside the run folders that the monitor reads.

| bench | tt | ss | ff | limit |
|---|---|---|---|---|
| vcdl | 511 s | 484 s | 521 s | 35 min |
| loop | 654 s | 633 s | 661 s | 35 min |
| compare | 813 s | 787 s | 775 s | 40 min |
| model | 493 s | 466 s | 529 s | 20 min |
| spacing, nominal | 78 s | 79 s | 99 s | 20 min |
| spacing, one mismatch sample at tt | 48 to 306 s (2652 s for all 20) | | | 20 min |
| supply | 483 s | 475 s | 491 s | 25 min |
| cp | 211 s | 185 s | 241 s | 15 min |
| pfd | 106 s | 110 s | 94 s | 10 min |
| flow, no corners | 447 s (7.2 minutes of wall time) | | | 25 min |
| spacing in `signoff/vcdl.toml` | 89 s | 84 s | 101 s | 20 min |
| logic, reset | under 3 s | | | 10 and 5 min |

Every bench stays below half its limit at every corner. The model bench at ff comes closest, at 44 % of its
20 minutes. The run is inside the 45 minutes aimed at, because the model bench runs its independent decks side
by side, the compare bench starts its transistor loop beside its block measurements, and the cp bench's
operating points no longer fall back to a transient (doc/notes/ci-wall-time.md, doc/notes/cp-bench-klu-fallback.md).

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a
passing item into a failing one.

| fault | the slip | caught by |
|---|---|---|
| `harmonic_wrong_bit` | the controller's harmonic check reads P7 where it should read P5 | `logic` bench, `logic_bench` |
| `loop_capacitor_two_plates` | the loop capacitor built from two of its four MIM plates | `model` bench, `bandwidth_high` (9.92 to 12.43 MHz in the fault run of the CI run of d6cab5f) |
| `pfd_reset_gate_long` | the detector's reset-gate pull-downs drawn 1.5 um long instead of 0.15 um | `pfd` bench, `pfd_overlap` (584.8 to 950.7 ps over the corners in the fault run of the CI run of d6cab5f) |
| `crossed_buffer_inputs` (`signoff/vcdl.toml`) | buffer 4's inputs crossed in the layout script | LVS of the drawn line |

## The drawn delay line

The delay line and its nine output buffers are drawn by `layout/vcdl.py` (`make layout`). Magic's sky130
procedures draw each kit device once, with its own guard ring, and the script places them in two rows a
block and wires them by coordinates: metal3 stubs drop from every terminal to metal2 tracks in a channel
beside each row, and metal4 connectors join the nets that both channels carry. The two conditioning cells,
cells 0 to 8 and the dummy sit in one row of equal columns, so each node leaves its stage on the same tracks,
jogs into the next column in the same place and climbs to its buffer on the same metal4 link. The buffers form
the row above, with the buffer bias over the first conditioning cell, a spare buffer over the second and the
dummy's load over the dummy. The
input pairs are four units of four fingers in ABBA order, the loads and the buffers' pairs the same. The GDS
and the project's extraction go to `build/layout/` and are never committed; `doc/plots/layout_vcdl.png` is
drawn from the GDS by `layout/plot.py`.

The drawn block is 809.76 by 116.30 um, 94,175 um2 (the figure `vcdl.area_um2` of `signoff/vcdl.toml`). The
whole macro is about 0.23 mm2 by estimate: `python3 layout/area.py 94175` takes every other block's
transistor footprints at the 9.7 times that the drawn line needed for its routing, and its MIM capacitors,
resistors and bipolars at 1.3 times their own.

| block | transistors (um2) | passives (um2) | drawn or estimated (um2) |
|---|---|---|---|
| vcdl, drawn | 9041 | 4713 | 94175 |
| bias | 1432 | 8202 | 24607 |
| vreg | 555 | 18316 | 29220 |
| refbuf | 245 | 0 | 2382 |
| coarse_dac | 700 | 260 | 7152 |
| replica | 423 | 512 | 4782 |
| pfd | 699 | 52 | 6880 |
| cp | 3096 | 1433 | 32009 |
| loopfilter | 2130 | 2501 | 23992 |
| sampler | 168 | 0 | 1633 |
| div4 | 186 | 0 | 1807 |
| macro, estimate | | | 228639 |

`signoff/vcdl.toml` judges the drawn line alone: DRC with no error in the kit's KLayout deck and in Magic's
full rules, LVS, extraction, and the row `drawn_spacing_error` with the spacing bench on the extracted line at
every corner. A planted fault crosses the inputs of buffer 4, which LVS must catch. It simulates the project's
own extraction, `build/layout/vcdl.spice`, which `layout/vcdl.py` writes with Magic: the sign-off's
capacitance-only extraction, with the parallel fingers of each device merged into one instance with m and
the fingers' mean junction areas. It runs in a third of the time of the sign-off's, which keeps one instance a
finger (doc/notes/layout-back-in-the-loop.md). In the CI run of d6cab5f it ends in SIGNOFF PASS: DRC clean in both
decks, LVS matched, `drawn_spacing_error` 21.31, 20.17 and 18.82 ps at tt, ss and ff, and the planted fault
caught by LVS.

The IP's configuration, `signoff/bridl.toml`, lists the drawn line as its cell with the same layout key, so
every bench there simulates the extracted line. The drawn nodes carry about 60 fF of wiring and contact
capacitance each, against the schematic's 5 fF estimate, so the node MIM came down from 79 to 20 fF (3 um
square). The top bands at ss then overlapped by only 9.6 %, and since they ran faster than the specification
asks, the coarse current came down to 13/16 (the bias block's DAC output, 8.1 uA) and the fine tail device
grew to 10 um (doc/notes/layout-node-parasitics.md). The first layout ran the two halves of each node on
neighbouring tracks, and the line's delay then followed the clock period at up to 1.4 ns/ns, so the halves now
run on either side of the tail track (doc/notes/layout-node-coupling.md). After one conditioning cell node 0
still swung 12 % more than the others and the drawn P0 buffer ran about 20 ps late, so a second conditioning
cell with a spare buffer on its node now sits ahead of cell 0. The drawn leaves have lost their estimated wire
loads, as LVS requires.

## The controller's flow

`flow/run.sh` takes the controller `bridl_ctrl` through the stock OpenROAD-flow-scripts (ORFS) flow under
`FLOW_HOME` for the sky130hd platform, from the same `rtl/*.sv` that the logic bench verilates (Yosys reads
them with its built-in `read_slang`). The run goes to `build/flow/` and is never committed. The flow is
configured by `flow/config.mk` and constrained by `flow/bridl_ctrl.sdc`, and it runs on two cores
(`NUM_CORES=2`, which also sets OpenROAD's threads) because CI runs it beside the simulations.

Timing is closed at the top of the controller's range, `clk_logic` at 80 MHz (12.5 ns), against the kit's
`ss_100C_1v60` and `ff_n40C_1v95` Liberty files together (`CORNERS = slow fast`), with a 5 % derate early and
late on cells and nets. Port delays count from the mean clock arrival of the built tree (`at_mean_arrival`
of signoff's `sdc.tcl`), so the timing repair after CTS runs in `flow/post_cts.tcl`, once the SDC has been
read again with the tree in place. Hold is repaired with 0.1 ns of margin (`HOLD_SLACK_MARGIN`).

| ports | budget in the SDC | why |
|---|---|---|
| `reg_addr`, `reg_wdata`, `reg_we` in, `reg_rdata` out | 4.0 ns outside the macro each way, 0 for hold | the chip drives and samples the register port on `clk_logic`, and the read is combinational, so 4.5 ns stay for the read mux |
| `coarse`, `preset`, `pump_en`, `lock`, `cal_fail` out | 6.25 ns outside, 0 for hold | levels that the analog blocks take without a clock of their own, or that the detector retimes on buffered P0 |
| `snap[8:1]`, `vc_low`, `vc_high`, `stall`, `enable`, `rst_n` in | 2 ns from the port, no hold check | asynchronous, and they reach only the first stage of `bridl_sync` (or reset pins), so they get a bound instead of a setup check |
| `stall` to `lock` and to `reg_rdata[0]` | 2 ns and 4.5 ns inside the macro | `stall` clears `lock` without a clock, and `lock` is also status bit 0 |

Inputs are driven by `sky130_fd_sc_hd__buf_2`, outputs see 20 fF, and the fanout limit is 16, since the
kit's Liberty sets none. While the clock tree is built the limit is 10 (`flow/pre_cts.tcl`), because
TritonCTS sizes its leaves by the mean and put 19 registers on one leaf at 16
(doc/notes/flow-clock-leaf-fanout.md). A tie cell gets one free site on either side before every
legalisation (`flow/padding.tcl`), because `conb_1` beside some cells breaks the npc.2 rule. The final
netlist of this run has no tie cell.

The flow bench prints the worst setup and hold slack over both corners from the final report's path
sections, and the sum of the routing DRC entries, antenna nets, and slew, capacitance and fanout violations
after routing. It then runs the reset test (`benches/reset/`) on the routed netlist `6_final.v` with the kit's
sky130_fd_sc_hd Verilog cell models in Icarus and prints `netlist_unknown_outputs`, which the project's row
`netlist_reset_unknowns` holds at 0. A failed step, a missing report, a report it can't read or a netlist
that doesn't simulate makes the bench fail.

The routed block, from the flow bench in the clean-clone CI run of d6cab5f:

| figure | value |
|---|---|
| cells, without fill and tap cells | 599 (99 flip-flops, 370 multi-input gates, 71 repair buffers, 30 clock buffers, 29 inverters) |
| tap and fill cells | 172 and 1116 |
| cell area, tap cells included | 6475 um2 |
| die | 117.08 by 117.08 um, 13,708 um2 (51 % of the core is cells) |
| worst setup slack | 0.50 ns, `stall` to `lock`, slow corner |
| worst hold slack | 0.14 ns, `bridl_sync` first to second stage, fast corner |
| violations after routing | 0 |
| unknown outputs after reset, routed netlist | 0 |

![routed controller](doc/plots/flow_bridl_ctrl.png)

The picture is drawn from the routed GDS of `signoff sim signoff/bridl.toml flow` on commit deaa036, whose
figures are the same as the CI run's, by `doc/plots/flow_layout.py` (`make flow-plot`). In the CI run the
flow bench took 447 s of CPU and 7.2 minutes of wall time against its 25-minute limit. Detailed routing takes
about 300 s of it. The bounds on `stall` first came out negative
(doc/notes/flow-stall-bounds.md).

## Building and testing

The project needs the machine's ngspice 45, Icarus Verilog, Verilator, Magic, the klayout module of `PYTHON_EXE`, the sky130A kit under `PDK_ROOT`, CMake,
Yosys with its built-in `read_slang`, OpenROAD with the OpenROAD-flow-scripts (ORFS) flow under `FLOW_HOME` and KLayout for the controller's flow,
a C++17 compiler, `/usr/bin/python3` with numpy and yaml, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

On a fresh machine, two commands set up and run everything:

```
make loop     # builds the measurement, runs the transistor loop at the typical corner and prints its figures
make test     # everything CI runs: unit tests and lint, the line's layout, then signoff run on signoff/bridl.toml and signoff/vcdl.toml
```

`.ci/run` installs the packages that the build uses and calls `make test`.

Other targets:

| target | what it runs |
|---|---|
| `make vcdl`, `pfd`, `cp`, `supply`, `reset` | one bench at the typical corner |
| `make spacing` | the spacing bench without mismatch at tt |
| `make logic` | the controller's scenario cases around the loop model |
| `make layout` | the delay line's GDS in `build/layout/` |
| `make unit`, `make lint` | the C++ and Python unit tests, and Verilator's lint of the controller |
| `make characterise` | the model bench at tt, ss and ff, keeping the parameter files in `tests/cases/model/` |
| `make spacing-mismatch` | 20 mismatch samples of the spacing bench and of the line mismatch deck, outside CI |
| `make supply-split` | the supply bench with the ripple on one block at a time at ss, outside CI |
| `make loop-range` | the transistor loop at 200 MHz at ff and 320 MHz at ss, outside CI |
| `make flow` | the controller through ORFS and the reset test on its routed netlist (`build/flow/`) |
| `make flow-plot` | the picture of the routed controller from the last flow run |
| `make crossings` | each block's shortest bench at the five crossings of the supply and temperature ranges, outside CI, written to `doc/crossings.md` (needs `PYTHON_EXE` for the layout) |
| `make reset-fault` | the reset test on a copy of the RTL with a register left out of reset, outside CI |
| `make loop-behavioural` | the development loop whose line, detector and pump are behavioural |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE on kit devices, and the two levels above (`vcdl.spice`, `bridl.spice`) |
| `benches/` | ngspice testbenches, the sign-off benches and the block benches |
| `layout/` | the delay line's layout script, its plot and the macro's area estimate |
| `rtl/` | the controller `bridl_ctrl` in SystemVerilog |
| `flow/` | the controller's ORFS configuration, SDC, hooks and run script |
| `model/` | the C++ loop model around the Verilated controller, and the logic bench |
| `measure/` | C++ phase measurement used by the loop bench, with its tests |
| `sim/` | the behavioural development loop |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes (`doc/notes/`, one design failure a note) |
| `tests/cases/` | test inputs written for the project, among them the model's parameter files |
| `tests/faults/` | planted faults, each a patch that a test applies to a copy |

The design follows "A DLL-based Poly-phase Sampler for a Sigma-Delta ADC" (sections II.C and III) for the line,
replica, detector and pump, and "A Fast-lock Mixed-mode DLL Using a 2-b SAR Algorithm" for the coarse search
with sampled phases.
