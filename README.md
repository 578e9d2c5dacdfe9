# Bridl

Bridl is an eight-phase delay-locked loop for SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 °C. It takes a
200 to 320 MHz reference and gives eight phases, 45° apart, that clock the decision switches of a
time-interleaved sigma-delta ADC. At 250 MHz the eight phases give 2 GS/s in aggregate.

The line is a chain of replica-biased differential cells. Each cell is an NMOS source-coupled pair with triode
PMOS loads and a tail split into a coarse part, set by a 4-bit current DAC, and a fine part, set by the loop. A
replica amplifier holds the low output level at VDD - 0.40 V, so the delay follows the tail current alone. A
tri-state detector compares buffered P8 with buffered P0, and a current-steering pump integrates the difference
on a 2.4 pF MIM capacitor whose voltage (Vctrl) a V-to-I converter turns into the fine tail current. The loop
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

Every figure below is from the last clean-clone CI run, on the transistor schematic (kit devices with junction areas and estimated wire
loads), since nothing is drawn yet. The run that made each figure is named beside it.

Rows of the specification (limits as locked in `signoff/bridl.limits.toml`):

| figure | limit | tt | run |
|---|---|---|---|
| loop locked at 250 MHz (`lock_tt`) | 1 | 1 | `loop` bench, tt, schematic |
| initial error, P8 early at pump release | at least 200 ps | 514 ps | `loop` bench, tt, schematic |
| static phase error, P0 to P8 at the buffers | at most 40 ps | 6.7 ps (worst cycle 26.2 ps) | `loop` bench, tt, schematic |
| power in lock, 250 MHz | at most 10 mW | 6.05 mW | `loop` bench, tt, schematic |
| shortest line delay (top band, Vctrl 1.3 V) | at most 3.125 ns | 1.77 ns | `vcdl` bench, tt, schematic |
| longest line delay (band 0, Vctrl 0.4 V) | at least 5.0 ns | 6.94 ns | `vcdl` bench, tt, schematic |
| least band overlap | at least 10 % | 12.6 % | `vcdl` bench, tt, schematic |

Design targets kept as the project's own rows:

| figure | target | tt | run |
|---|---|---|---|
| longest line delay, against the 5.35 ns slow-end target | at least 5.35 ns | 6.94 ns | `vcdl` bench, tt, schematic |
| swing at node 8 over node 1 | at least 95 % | 98.3 % | `vcdl` bench, tt, schematic |
| UP and DN overlap, coincident inputs | at most 350 ps | 214 ps | `pfd` bench, tt, schematic |
| pump ΔI/I over Vctrl 0.4 to 1.3 V | at most 1.5 % | 0.015 % | `cp` bench, tt, schematic |

The transistor loop settles from P8 514 ps early to within 40 ps in 42 reference cycles and then holds within 27 ps for
the last 50 cycles of the run (`doc/plots/lock_tt.png`). The bench starts in band 0 at the fast preset and the loop settles with Vctrl near 0.99 V,
and `clk_logic` runs at a quarter of the reference (ratio 3.999, same run). One loop run takes about 10 minutes
on one thread.

The loop also locks at the slow and fast corners, although the specification's corner rows are not all met yet
(see `signoff/pending`):

| figure | ss (1.71 V, 125 °C) | ff (1.89 V, -40 °C) | run |
|---|---|---|---|
| locked | 1 | 1 | `loop` bench, schematic |
| initial error (P8 early) | 266 ps, band 3 | 1201 ps, band 0 | `loop` bench, schematic |
| static phase error | 12.1 ps | 3.6 ps | `loop` bench, schematic |
| power | 5.83 mW | 6.36 mW | `loop` bench, schematic |
| shortest and longest line delay | 2.33 and 8.81 ns | 1.37 and 5.60 ns | `vcdl` bench, schematic |
| least band overlap | 13.1 % | 12.9 % | `vcdl` bench, schematic |
| swing at node 8 over node 1 | 94.1 % (target 95 %) | 98.3 % | `vcdl` bench, schematic |

At ff the fast preset of band 0 leaves P8 1.2 ns early, more than the 200 to 600 ps the bench aims for, because
250 MHz sits near the slow end of band 0 there. The loop still pairs the right edges and locks.

![lock transient](doc/plots/lock_tt.png) ![tuning](doc/plots/tuning_tt.png)

The plots are drawn by `doc/plots/plot.py` from the `loop` and `vcdl` bench outputs named in their titles.

Bandwidth, random jitter, cold-start lock time and the model's agreement come from the loop model, and the
phase spacing and the supply jitter from their own benches. None of these is built yet.

Figures that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI
prints at the end of every run.

## Building and testing

The project needs the machine's ngspice 45, the sky130A kit under `PDK_ROOT`, CMake and a C++17 compiler, and
the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

On a fresh machine, two commands set up and run everything:

```
make loop     # builds the measurement, runs the transistor loop at the typical corner and prints its figures
make test     # everything CI runs: the measurement's unit tests, then signoff run on signoff/bridl.toml
```

`.ci/run` installs the packages that the build uses and calls `make test`.

Other targets: `make vcdl`, `make pfd` and `make cp` run one block bench at the typical corner, and
`make loop-behavioural` runs the development loop whose line, detector and pump are behavioural.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE on kit devices, and the two levels above (`vcdl.spice`, `bridl.spice`) |
| `benches/` | ngspice testbenches, the sign-off benches and the block benches |
| `measure/` | C++ phase measurement used by the loop bench, with its tests |
| `sim/` | the behavioural development loop |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes (`doc/notes/`, one design failure a note) |
| `tests/cases/` | test inputs written for the project |

The design follows "A DLL-based Poly-phase Sampler for a Sigma-Delta ADC" (sections II.C and III) for the line,
replica, detector and pump, and "A Fast-lock Mixed-mode DLL Using a 2-b SAR Algorithm" for the coarse search
with sampled phases.
