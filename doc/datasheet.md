# Bridl datasheet

Bridl is an eight-phase delay-locked loop for SKY130 (sky130A) at 1.8 V. It takes a CMOS reference of 200 to
320 MHz and gives eight CMOS phases P1 to P8, 45° apart, that clock the decision switches of a
time-interleaved sigma-delta ADC. At 250 MHz the eight phases give 2 GS/s in aggregate, one phase every 500 ps.

The IP has two parts. The analog top `bridl` (hand-written SPICE on kit devices) holds the reference buffer, the
delay line with its output buffers, the detector, the pump, the loop filter, the sampler, the bias and the logic
clock divider. The controller `bridl_ctrl` (SystemVerilog) brings the loop up, watches it in lock and holds a
small register block. The delay line and its nine output buffers are drawn, and the other analog blocks are
still schematics.

## How it works

The line is a chain of replica-biased differential cells. Each cell is an NMOS source-coupled pair with
triode PMOS loads. A replica amplifier holds the low output level at VDD - 0.40 V, so the cell delay follows
its tail current alone. The tail is split in
two. A 4-bit current DAC sets the coarse part and picks one of 16 bands, and the loop sets the fine part
through a V-to-I converter on the loop capacitor voltage (Vctrl). A higher Vctrl gives more fine current and
a shorter delay.

A tri-state detector compares buffered P8 with buffered P0 of the next reference edge, and a current-steering
pump integrates the difference on a 2.4 pF MIM capacitor. In lock the line delay from P0 to P8 is exactly one
reference period, so the eight cells split it into eighths. For example, at 250 MHz the line holds 4 ns and
Pi rises i × 500 ps after P0. We take the rising edge at the output of the P0 buffer as the reference of every
phase figure below.

The detector only pairs P8 with the right reference edge when P8 starts early, so the controller never lets
the pump run with P8 late. It first finds the band by a binary search on sampled phases, then sets Vctrl to
its fast end, and enables the pump only once the sampler reads the line as shorter than a period. The same
snapshots qualify lock, catch the harmonic lock at twice the period and flag a loss of lock.

## Block diagram

```
                 +--------+ ref_p/n +---------------------------------------+
  ref_in ---+--->| refbuf |-------->| line: cond x2, cells 0 to 8, dummy    |
            |    +--------+         +-------------------+-------------------+
            |                                           | nodes 0 to 8
            |                           +---------------+---------------+
            |                           | output buffers P0 to P8       |------> p1 .. p8
            |                           +------+----------------+-------+
            |                                  | P0 .. P8       | P0, P8
            |                            +-----v-----+    +-----v-----+
            |                            |  sampler  |    |    pfd    |---> stall
            |                            +-----+-----+    +-----+-----+
            v                                  | snap[8:1]      | up, dn
        +------+   clk_logic   +---------------v---+      +-----v-----+
        | div4 |-------------->|    bridl_ctrl     |      |    cp     |
        +------+               +--+--------+----+--+      +-----+-----+
                      coarse[3:0] |  preset|    | pump_en       | vctrl
                                  |   [1:0]|    +--> pfd        |
                           +------v-----+  |      +-------------v-------------+
                           | coarse_dac |  +----->| loopfilter: MIM, V2I,     |---> vc_low,
                           +------+-----+         | presets, comparators      |     vc_high
                                  | vbn_c         +-------------+-------------+
                           +------v-----+                       | vbn_f
                           |  replica   |---> vbp               v
                           +------------+              fine tails of the cells

  bias: bandgap, V_bg/R currents, vref             vreg: vdd_quiet for the CMOS stages
```

`stall`, `vc_low` and `vc_high` return to the controller. `rst_n`, `enable`, the register port, `lock` and
`cal_fail` are the controller's pins, and `enable` also starts the bias. Two conditioning cells turn the
splitter's CMOS edge into a line edge ahead of cell 0, and a dummy cell after cell 8 gives node 8 the load of
every other node. Each node carries one output-buffer input. The P0 buffer clocks the sampler and is the
detector's reference, and P1 to P8 leave the IP. The CMOS stages of the reference buffer, the detector and the
output buffers' first stages run from `vdd_quiet`, and only the last inverter of each output buffer runs
from VDD.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.8 V ±5 % and ground |
| `ref_in` | input | reference | CMOS reference, 200 to 320 MHz |
| `p1` .. `p8` | output | reference | phases, CMOS, Pi rising i·T/8 after buffered P0, each for one 30 fF sampling switch |
| `clk_logic` | output | reference | f_ref/4 from `div4`, runs whenever `ref_in` toggles, clocks the controller and the register port |
| `rst_n` | input | asynchronous | controller reset, active low |
| `enable` | input | asynchronous | starts the bias directly and the sequencer through a synchroniser |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_we` | input | `clk_logic` | register write port, sampled on the rising edge |
| `reg_rdata[7:0]` | output | `clk_logic` | read data, decoded from `reg_addr` without a clock |
| `lock` | output | `clk_logic` | locked, dropped at once without a clock edge by `stall` |
| `cal_fail` | output | `clk_logic` | the chosen band failed its check, and the sequencer is held |

The analog top brings out the signals between itself and the controller. They stay inside the IP.

| signal | from, to | domain | description |
|---|---|---|---|
| `coarse[3:0]` (`coarse0` .. `coarse3`) | controller, coarse DAC | `clk_logic` | band code |
| `preset[1:0]` (`preset0`, `preset1`) | controller, loop filter | `clk_logic` | Vctrl preset: 00 none (Vctrl floats), 01 mid, 10 slow, 11 fast |
| `pump_en` | controller, detector | `clk_logic` | pump enable, retimed in the detector on buffered P0 |
| `snap[8:1]` (`snap1` .. `snap8`) | sampler, controller | buffered P0 | P1 to P8 sampled on each rising edge of buffered P0 |
| `vc_low`, `vc_high` | loop filter, controller | asynchronous | Vctrl below 0.45 V or above 1.25 V |
| `stall` | detector, controller | asynchronous | UP or DN held high for longer than the watchdog time |

Every input of the controller but the register port passes a two-flop synchroniser into `clk_logic`, and
every flip-flop is reset asynchronously by `rst_n`.

## Registers

The register port is written on the rising edge of `clk_logic` while `reg_we` is high. Reads need no clock.

| address | name | bits | reset | access | contents |
|---|---|---|---|---|---|
| 0 | ctrl | 0 | 0 | write 1 | restart, reads 1 only in the cycle after the write |
| | | 1 | 1 | read, write | automatic relock after a loss of lock |
| | | 2 | 0 | read, write | band override enable |
| 1 | band_override | 3:0 | 0 | read, write | band used when the override is on (search and check are skipped) |
| 2 | status | 0 | 0 | read | lock |
| | | 1 | 0 | read | cal_fail |
| | | 2 | 0 | sticky, write 1 to clear | harmonic seen, in pull-in with the pump on or in lock |
| | | 3 | 0 | sticky, write 1 to clear | lock lost |
| | | 4 | 0 | sticky, write 1 to clear | stall seen while the pump is enabled |
| | | 5 | 0 | sticky, write 1 to clear | Vctrl rail (`vc_low` or `vc_high`) seen in lock |
| 3 | band | 3:0 | 0 | read | coarse code in use |
| | | 6:4 | 0 | read | sequencer state (0 reset, 1 bias wait, 2 search, 3 check, 4 pull-in, 5 locked, 6 held) |
| 4 | lock_count | 7:0 | 32 | read, write | clean snapshots in a row needed for lock |
| 5 | bias_wait | 7:0 | 40 | read, write | `clk_logic` cycles of the bias wait |
| 6 | settle | 7:0 | 8 | read, write | `clk_logic` cycles given to a preset or band change before snapshots are taken |

Address 7 reads 0. A restart written during reset or the bias wait is ignored. A new sticky event in the same
cycle wins over its clear. A change of `band_override` or
of the override enable takes effect at the next restart or relock.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.71 to 1.89 V (1.8 V ±5 %) |
| temperature | -40 to 125 °C |
| reference frequency | 200 to 320 MHz, so the locked line spans 3.125 to 5 ns |
| reference input | CMOS, driven in every testbench through 100 Ω with 100 ps edges |
| load of each phase | one sampling switch of 30 fF |
| `clk_logic` | 50 to 80 MHz |

The results below are simulated at three corners of process, supply and temperature.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | -40 °C | low |

## Internal levels

The model bench measures these levels on transistors at each corner, with the extracted line, in the
clean-clone CI run of aaf498c. They are the parameters that the loop model runs on.

| level | tt | ss | ff |
|---|---|---|---|
| fast preset | 1.310 V | 1.282 V | 1.322 V |
| mid preset, used in the band search | 1.024 V | 1.003 V | 1.032 V |
| slow preset | 0.482 V | 0.472 V | 0.486 V |
| `vc_low` trip | 0.454 V | 0.434 V | 0.454 V |
| `vc_high` trip | 1.261 V | 1.246 V | 1.260 V |
| loop capacitance on Vctrl | 2.44 pF | 2.74 pF | 2.15 pF |
| detector watchdog time | 7.94 ns | 10.27 ns | 5.97 ns |
| sampler threshold, P8 after P0 | 95.5 ps | 108.7 ps | 83.9 ps |
| `enable` to the line current within 1 % | 177 ns | 319 ns | 218 ns |

## Start-up

A host brings Bridl up in this order:

1. Apply VDD and start the reference. `clk_logic` runs from the first reference edges, whether or not the
   bias is on.
2. Pulse `rst_n` low. Registers may be written after its release, for example a shorter `lock_count`.
3. Raise `enable`. The bias starts at once and the sequencer runs by itself.
4. Wait for `lock`, or for `cal_fail` if no band can reach the reference.

The sequencer goes through these states after `enable` rises.

| state | what happens | exit |
|---|---|---|
| reset | pump off, band 0, mid preset | `enable` seen high |
| bias wait | waits `bias_wait` cycles for the bandgap, regulator, replica and DAC | to the search, or to pull-in when the band override is on |
| band search | binary search of the band, MSB first, Vctrl at the mid preset, a majority of four snapshots a step | after four decisions, keeps the slowest band that is still too short |
| check | the band must read too long at the slow preset and too short at the fast preset | pull-in, or held with `cal_fail` |
| pull-in | Vctrl at the fast preset, then the pump is enabled on the first too-short snapshot | `lock_count` clean snapshots in a row |
| locked | pump on, `lock` high | loss of lock, back to the search (or held when automatic relock is off) |
| held | pump off, mid preset | restart, or `enable` low |

The band is held while locked, so a large move of the die temperature after the search (for example from
-40 to 125 °C at tt and 250 MHz) can take Vctrl past `vc_high` or `vc_low` and end lock; with automatic
relock the search then runs again, and the phases are out of place until lock returns.

Each search and check step waits `settle` cycles plus three for the sampler and the synchroniser, then takes
four snapshots. With the reset values the logic's own count from `enable` to lock is as below.

| step | cycles | at 200 MHz | at 320 MHz |
|---|---|---|---|
| synchroniser and leaving reset | 3 | 0.06 µs | 0.04 µs |
| bias wait | 41 | 0.82 µs | 0.51 µs |
| band search, four steps of 8 + 3 + 4 | 60 | 1.20 µs | 0.75 µs |
| check, two steps of 8 + 3 + 4 | 30 | 0.60 µs | 0.38 µs |
| pull-in to pump release | 12 | 0.24 µs | 0.15 µs |
| lock qualification | 32 | 0.64 µs | 0.40 µs |
| total | 178 | 3.56 µs | 2.23 µs |

The loop model runs the same RTL around each corner's parameters, so its cold starts include both the count
above and the loop's own settling. In the clean-clone CI run of aaf498c the model bench gives these times from
`enable` to lock, with the band that the search picked in parentheses. At 200 MHz the three corners lock
within three `clk_logic` cycles of the count above, because the clean window is wide enough that the
qualification runs while the loop is still settling.

| reference | tt | ss | ff |
|---|---|---|---|
| 200 MHz | 3.601 µs (band 0) | 3.541 µs (band 3) | 3.621 µs (band 0) |
| 225 MHz | 3.161 µs (band 1) | 3.161 µs (band 4) | 3.232 µs (band 0) |
| 250 MHz | 2.841 µs (band 2) | 2.841 µs (band 5) | 2.889 µs (band 0) |
| 285 MHz | 2.496 µs (band 3) | 2.496 µs (band 7) | 2.496 µs (band 1) |
| 320 MHz | 2.214 µs (band 5) | 2.214 µs (band 9) | 2.214 µs (band 2) |

The cold-start plot below shows the search at 250 MHz and tt. The search tries bands 7, 3, 1 and 2, keeps
band 2, checks it at the slow and fast presets, and locks 2.84 µs after `enable`.


## Results

Every figure in this section comes from one run, the clean-clone CI run of commit d6cab5f (`make test`, which
ends in `signoff run` on the IP's configuration and on the drawn line's). The earlier clean-clone run of
aaf498c, from which the plots are drawn, gave the same figures to the digits shown, apart from the model's
agreement at ff (12.88 % there). In every transistor bench the delay
line and its output buffers are the extracted layout (capacitance only), and every other block is its
transistor schematic with estimated wire loads. Sign-off labels these figures "on the schematic", because
those other blocks are not drawn yet. The loop model runs on parameters that its bench measures on the same
netlist at the same corner. Random jitter is an estimate from device noise at the cycle's bias points and
measured sensitivities, since ngspice has no periodic noise analysis, and it is marked as one.

A row is unmet when any corner misses its limit. Every unmet row stands on the sign-off pending list with its
reason, and the IP's sign-off ends in SIGNOFF OPEN for that reason.

### Rows of the specification

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| shortest line delay P0 to P8, top band, Vctrl 1.3 V | at most 3.125 ns | 1.976 | 2.479 | 1.604 | vcdl bench, extracted line | met |
| longest line delay P0 to P8, band 0, Vctrl 0.4 V, each band clocked at a period equal to its delay | at least 5 ns | 8.948 | 11.79 | 6.948 | vcdl bench, extracted line | met |
| least overlap of neighbouring bands | at least 10 % | 13.11 | 15.01 | 13.41 | vcdl bench, extracted line | met |
| static phase error, \|mean P8 - P0\| in lock | at most 40 ps | 2.336 | 2.075 | 2.853 | loop bench with the controller, extracted line | met |
| transistor loop locked at 250 MHz | 1 | 1 | 1 | 1 | loop bench with the controller, extracted line | met |
| P8 early at the pump release, corrected | at least 200 ps | 457.4 | 227.2 | 660.1 | loop bench with the controller, extracted line | met |
| power in lock at 250 MHz | at most 10 mW | 7.703 | | | loop bench with the controller, extracted line | met |
| phase spacing, no mismatch | at most 30 ps | 21.31 | 20.17 | 18.82 | spacing bench, extracted line | met |
| phase spacing, 20 mismatch samples | at most 30 ps | 15 samples at 47.4 to 135.2 (median 66.6), samples 5, 9, 10, 11 and 15 with no value | | | spacing bench at tt, seeds 1 to 20, extracted line | **unmet** |
| deterministic jitter on P8, 20 mV of 10 MHz on VDD | at most 8 ps | 25.38 | 33.83 | 21.82 | supply bench at 200 MHz, extracted line | **unmet** |
| closed-loop bandwidth, 200 to 320 MHz | 1.5 to 7.5 MHz | 4.74 to 5.43 | 4.89 to 5.62 | 4.79 to 5.65 | model bench, loop model | met |
| random jitter on P8, 10 kHz to 125 MHz, estimate | at most 6 ps | 14.73 | 9.734 | 18.11 | model bench, estimate | **unmet** |
| cold-start lock, band search included, worst of 200 to 320 MHz | at most 5 µs | 3.601 | 3.541 | 3.621 | model bench, loop model | met |
| model against transistors, 1/e time after the period step | at most 20 % | 1.847 | 35.90 | 12.87 | compare bench, loop model and transistor loop | **unmet** (ss) |
| model against transistors, worst error after the step | at most 20 % | 9.252 | 25.00 | 14.24 | compare bench, loop model and transistor loop | **unmet** (ss) |
| logic bench failures and cases | 0 failures, at least 5 cases | 0 of 40 | | | logic bench, Verilated RTL around the loop model | met |
| outputs unknown after reset | 0 | 0 | | | reset test, RTL in Icarus | met |
| controller flow: setup slack, hold slack, violations | at least 0 ns, at least 0 ns, 0 | 0.50 ns, 0.14 ns, 0 | | | flow bench, ORFS on sky130hd at 80 MHz, worst of its slow and fast corners | met |
| outputs unknown after reset, routed netlist | 0 | 0 | | | flow bench, reset test on the kit's cell models in Icarus | met |
| stretch: phase spacing, 20 mismatch samples | at most 15 ps | no figure, 5 samples with no value | | | spacing bench at tt, extracted line | stretch, missed |
| stretch: random jitter, estimate | at most 4 ps | 14.73 | 9.734 | 18.11 | model bench, estimate | stretch, missed |

With a 200 MHz reference the slowest bands pass no edge to P8 near the bottom of the Vctrl window at tt and ss
and on fast silicon at 125 °C, and the sampler reads such a line as all zeros; the long end of the lock range
is reached at a higher Vctrl.

The bands behind the first three rows are drawn in the tuning plots, and the mismatch samples in the spacing
plot. In the mismatch run, samples 5 and 11 end with a search that did not settle within 1 ps (sample 11 turns
over 2.35 ps short of the period), samples 9 and 10 lose a pulse in the line, and sample 15 comes no closer than
245.7 ps to the period. The compare bench steps the reference period from 4.0 to 4.2 ns in both the model and
the transistor loop. At ss the transistor loop takes 83.0 ns to cover 1 - 1/e of the step against the model's
53.2 ns, so the model's bandwidth at ss may read high until that is found.

The transistor loop has locked at 250 MHz only, since `make loop-range` (200 MHz at ff and 320 MHz at ss, with
the controller's own search) has not been run on this design. The lock range rows above therefore rest on the
vcdl bench's open-loop band table and on the loop model.

### Crossings of the operating range

`make crossings` ran each block's shortest bench once at five crossings that CI does not reach (commit
9d3583f, doc/crossings.md): ss at -40 °C and 1.71 or 1.89 V, ff at 125 °C and 1.71 V, ss with low resistors
and capacitors, and ff with high ones. Every row that gave a figure held there. Three failures are not mended
yet and stand on the pending list:

| crossing | block | what fails |
|---|---|---|
| ss at -40 °C (both supplies), ff with high passives | bias | does not start after enable; vbg cycles every 110 to 120 ns |
| ss at -40 °C (both supplies) | drawn output buffers | stop toggling at 320 MHz, so the vcdl bench gives no figure there |
| ss at -40 °C and 1.71 V | loop filter | the mid preset ends 6.4 mV from its level after 320 ns |

Until these are mended, Bridl is specified from -40 to 125 °C only where the CI corners and the crossings that
passed reach.

### Design targets of the project

| row | target | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| longest line delay of band 0, each band clocked at a period equal to its delay | at least 5.35 ns | 8.948 | 11.79 | 6.948 | vcdl bench, extracted line | met |
| swing at node 8 over node 1, every band at both fine ends | at least 95 % | 99.50 | 99.57 | 99.76 | vcdl bench, extracted line | met |
| UP and DN overlap with coincident inputs | at most 350 ps | 216.9 | 251.3 | 187.4 | pfd bench, schematic | met |
| pump mismatch over Vctrl 0.4 to 1.3 V | at most 1.5 % | 0.0117 | 0.0113 | 0.0174 | cp bench, schematic | met |
| spread of buffered P0's period on a clean supply at the supply bench's step | at most 1 ps | 0.53 | 0.92 | 1.22 | supply bench, extracted line | **unmet** (ff) |

The last row is the supply bench's check of its own time step (design review, finding RL3).

### The drawn line

The drawn line's own configuration judges the layout. It ends in SIGNOFF PASS in the same run.

| check | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 505 devices and 18 ports match |
| extraction, capacitance only | 5528 fF of wiring |
| phase spacing on the extracted line, no mismatch (spacing bench) | 21.31, 20.17 and 18.82 ps at tt, ss and ff, at most 30 ps, met |
| planted fault, crossed inputs of buffer 4 | caught by LVS |

The IP's configuration also carries three planted faults, and all were caught. A harmonic check that reads
the wrong phase gave 3 failures in the logic bench, a loop capacitor of two plates instead of four gave
12.43 MHz of bandwidth at ff, and the detector's reset gate drawn ten times long gave 584.8 to 950.7 ps of
overlap.

### Random jitter by source

The estimate splits by source as below (model bench, buffered P8, 10 kHz to 125 MHz, ps rms). The sources
add in power. The P0 side is the same block's noise on the path of the detector's reference.

| source | tt | ss | ff |
|---|---|---|---|
| delay cells | 13.49 | 7.68 | 17.10 |
| replica (vbp) | 4.14 | 3.50 | 4.43 |
| output buffers | 2.54 | 3.17 | 1.90 |
| bias | 2.25 | 2.82 | 1.82 |
| V-to-I converter | 1.91 | 1.52 | 2.14 |
| pump, reference buffer, regulator and the P0 side of every source, root sum | 1.66 | 1.78 | 2.10 |
| total, estimate | 14.73 | 9.734 | 18.11 |

The cells dominate because each node is still settling when the next edge arrives, so a cell's noise carries
into the following edges. The noise script runs the schematic cells with each node's extracted capacitance
lumped to ground, which makes the split an estimate for the drawn line's node loads.

## Area

The drawn line, with its two conditioning cells, nine cells and dummy, the ten output buffers and their bias,
is 809.76 by 116.30 µm, 94,175 µm² (sign-off's `vcdl.area_um2` in the same run). The other blocks are not
drawn yet, so the macro area is an estimate. `layout/area.py` takes every other block's transistor footprints
at the 9.74 times that the drawn line needed for its routing, and its MIM capacitors, resistors and bipolars at
1.3 times their own footprint.

| block | transistors (µm²) | passives (µm²) | drawn or estimated (µm²) |
|---|---|---|---|
| delay line and buffers, drawn | 9041 | 4713 | 94,175 |
| bias | 1432 | 8202 | 24,607 |
| vreg | 555 | 18,316 | 29,220 |
| refbuf | 245 | 0 | 2382 |
| coarse_dac | 700 | 260 | 7152 |
| replica | 423 | 512 | 4782 |
| pfd | 699 | 52 | 6880 |
| cp | 3096 | 1433 | 32,009 |
| loopfilter | 2130 | 2501 | 23,992 |
| sampler | 168 | 0 | 1633 |
| div4 | 186 | 0 | 1807 |
| macro, estimate | | | 228,639 (about 0.23 mm²) |

The controller `bridl_ctrl`, routed by the flow in the same run, is 599 cells (99 flip-flops) in 6475 µm² of
cell area, taps included, on a die of 117.08 by 117.08 µm (13,708 µm²). It is not in the macro estimate above.

## Power

The loop bench measures the supply power of the whole analog top in lock at 250 MHz, averaged over its
measuring window. Only the row at tt is judged.

| corner | power in lock at 250 MHz | run |
|---|---|---|
| tt | 7.703 mW (4.28 mA from 1.80 V) | loop bench with the controller, extracted line |
| ss | 7.155 mW | loop bench with the controller, extracted line |
| ff | 8.513 mW | loop bench with the controller, extracted line |

No bench in CI prints or logs each block's supply current at tt and 250 MHz, so no split by block can be
given yet. The loop bench reads the `vdd` source of the whole top alone. Three benches print the current of
one block, each at its own operating point, and these do not add up to the total:

| bench | figure at tt | operating point |
|---|---|---|
| pfd | 49.1 µA | the detector's `vdd_quiet` current in lock at 250 MHz |
| cp | 253.5 µA | an idle pump at Vctrl 0.85 V, operating point only |
| vcdl | 3.00 mA for the cells and the last inverter of each output buffer, 0.305 mA for the replica | band 15 at Vctrl 1.3 V, the line's fastest point, not the 250 MHz lock point |

A split would need the loop bench to read each block's supply branch in its window.

## Plots

Every plot is drawn from a copy of the clean-clone CI run of aaf498c and names that run in its title.
`bash doc/plots/draw.sh collect` copies what the plots need out of a finished run into a folder outside the
project, and `bash doc/plots/draw.sh draw` draws them all from it with `doc/plots/plot.py`,
`doc/plots/phase_noise.py` and `layout/plot.py` (matplotlib, and klayout.db for the layout).

### Tuning

![tuning at tt](plots/tuning_tt.png)
![tuning at ss](plots/tuning_ss.png)
![tuning at ff](plots/tuning_ff.png)

The delay of every band at both ends of the fine range, from the vcdl bench's run log at tt, ss and ff on the
extracted line (`plot.py tuning`), each band clocked at a period equal to its delay. The bench measures only
the two ends, so the dashed lines between them are no more than a guide. The dotted lines mark the lock range
of 3.125 to 5 ns, and every corner covers it with overlapping bands.

### Lock transient

![lock at tt](plots/lock_tt.png)
![lock at ss](plots/lock_ss.png)
![lock at ff](plots/lock_ff.png)

Vctrl and the P8 error of the transistor loop with the controller at 250 MHz, from the loop bench's data file
at tt, ss and ff on the extracted line (`plot.py lock`). The run starts in pull-in in the corner's start band,
where the fast preset drives Vctrl up from its mid level. The controller releases the pump on a too-short snapshot, with P8 457, 227 and
660 ps early, and declares lock after 11 clean snapshots (the bench shortens `lock_count` to fit its CPU
time). The static phase error is taken over the grey window.

### Cold start

![cold start](plots/cold_start_tt.png)

The loop model's cold start at 250 MHz and tt, band search included, written by `bridl_model trace` on the
parameter file of the model bench at tt and drawn by `plot.py cold`. Its band and lock time (band 2, 2.841 µs)
are the model bench's own. The line delay before the search is long because the bias is still starting.

### Phase noise

![phase noise](plots/phase_noise_tt.png)

Estimated phase noise of buffered P8 by source at tt and 250 MHz, from `bridl_model figures --noise-csv` on
the parameter file of the model bench at tt, drawn by `phase_noise.py`. This is the same estimate as the
random-jitter row, and its figures match the bench's log.

### Phase spacing under mismatch

![spacing under mismatch](plots/spacing_mismatch_tt.png)

The error of each phase (Pi - P0 - i·T/8) in each of the 20 mismatch samples of the spacing bench at tt on the
extracted line, from the bench's sample folders (`plot.py spacing`). The black bar marks each sample's worst
phase. Samples 5, 9, 10, 11 and 15 found no lock point and are shown in grey with the reason that the bench
gave.

### Layout

![layout of the delay line](plots/layout_vcdl.png)

The drawn delay line and its output buffers, from the GDS that `make layout` wrote in the same run
(`layout/plot.py`). The cells run along the bottom row and the buffers above them.
