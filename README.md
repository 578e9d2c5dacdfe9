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

Every figure below is from the transistor schematic (kit devices with junction areas and estimated wire
loads), since nothing is drawn yet. The run that made each figure is named beside it.

RESULTS_TABLE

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
