# Bridl controller

`bridl_ctrl` brings the DLL up and watches it once it is locked. It runs on `clk_logic`, a quarter of the
reference (50 to 80 MHz), and sees the line through the sampler's snapshot of buffered P1 to P8, taken on
every rising edge of buffered P0. It drives the coarse band, the loop-filter preset and the pump enable,
and holds a small register block. The RTL is `bridl_ctrl.sv` and the two-flop synchroniser `bridl_sync.sv`.

## Ports

| port | direction | description |
|---|---|---|
| `clk_logic` | input | f_ref/4 from div4 |
| `rst_n` | input | asynchronous reset, active low |
| `enable` | input | start (the same pin enables the analog bias directly) |
| `snap[8:1]` | input | sampler snapshot of buffered P1 to P8, P0 domain |
| `vc_low`, `vc_high` | input | Vctrl below 0.45 V or above 1.25 V, asynchronous |
| `stall` | input | detector watchdog, asynchronous |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_we` | input | register write port, synchronous to `clk_logic` |
| `reg_rdata[7:0]` | output | register read data, decoded from `reg_addr` without a clock |
| `coarse[3:0]` | output | band code to the coarse DAC |
| `preset[1:0]` | output | loop-filter preset: 00 none (Vctrl floats), 01 mid, 10 slow, 11 fast |
| `pump_en` | output | pump enable, retimed on buffered P0 in the detector |
| `lock` | output | locked |
| `cal_fail` | output | the chosen band failed its check |

Every input but the register port crosses into `clk_logic` through `bridl_sync`, and every flip-flop has an
asynchronous reset on `rst_n`. `stall` also drops `lock` at once without a clock edge, because `clk_logic`
stops together with the reference. While `enable` is low every sequencer register sits at its reset value,
so the release of `rst_n` needs no synchroniser of its own.

## Snapshot decisions

A snapshot is "too short" when it reads all zeros or a single run of ones that ends at P8, and "too long"
otherwise. It is clean when P1 and P2 read low and P5 to P7 read high, and it shows the harmonic when P3 reads
high and P5 low. For example, with the line at 0.9 T the snapshot reads P5 to P8 high (too short and clean), at
1.1 T it reads P4 to P7 high and P8 low (too long and clean), and at 2 T it reads P3 and P7 high with P5 low.
P3 and P4 are not read for a clean snapshot, because the buffered phases are high for about 60 % of the period,
so in lock P3 falls within a setup time of the sampling edge and P4 rises with it. The harmonic's signature
holds for any duty cycle between 25 % and 75 %.

The search and the check decide on a majority of four consecutive snapshots, one per `clk_logic` cycle. A
2-2 tie counts as too short. In the search a tie means the line sits at T with Vctrl at mid, so keeping the
slower band puts the lock near the middle of the fine range. In the slow check a tie fails, because a band
that only just reaches T at the slow preset would lock against `vc_low`.

The snapshot bits are synchronised one by one, so a snapshot caught while it changes can mix two P0 cycles.
Only the bits near a decision threshold change from one cycle to the next, and the majority vote and the run
counts absorb them.

## Sequencer

| state | code | what happens | exit |
|---|---|---|---|
| reset | 0 | pump off, coarse 0, mid preset | `enable` high |
| bias wait | 1 | mid preset, waits `bias_wait` cycles | to band search, or to pull-in with the override band |
| band search | 2 | binary search of `coarse`, MSB first, at the mid preset | four decisions, then check |
| check | 3 | the band must read too long at the slow preset and too short at the fast preset | pull-in, or held with `cal_fail` |
| pull-in | 4 | fast preset, then preset none and `pump_en` on the first too short snapshot | `lock_count` clean snapshots in a row |
| locked | 5 | preset none, pump on, `lock` high | loss of lock, to band search or held |
| held | 6 | pump off, mid preset | restart, or `enable` low |

Each search step and each check step first waits `settle` cycles plus three more for the sampler and the
synchroniser, then takes its four snapshots. During the search the bit under test is 0 and the bits below it
are 1. A too short majority clears the bit and a too long majority sets it, so the search ends on the slowest
band that is still too short at the mid preset. For example, if bands 0 to 5 are too long and 6 to 15 too
short, the search tries 7 (short), 3 (long), 5 (long) and 6 (short), and picks 6. If every band is too long
the search ends on 15 without trying it, and the check decides.

Pull-in holds the fast preset for `settle` plus three cycles and then waits for a single too short snapshot
before it lets Vctrl float and enables the pump, so the detector never starts with P8 late. Once the pump is
on, a stall or a harmonic snapshot sends the sequencer back to the band search (or straight to pull-in when
the band override is on). `vc_high` is ignored during pull-in, because the fast preset (1.30 V) sits above
its trip point. Pull-in has no time-out. A band that never reads too short at its fast preset (a wrong
override, for example) leaves the sequencer waiting in pull-in with the pump off.

In lock, any of these ends lock at once: `stall`, `vc_low`, `vc_high` or a harmonic snapshot. Four bad
(not clean) snapshots in a row do the same. After a loss the sequencer goes back to the band search when
automatic relock is on, or to pull-in with the override band when the override is on too, and to held
otherwise. Writing 1 to the restart bit does the same from search, check, pull-in, locked or held, and
clears `cal_fail`. A restart during reset or the bias wait is ignored. `enable` low returns to reset from
any state.

The band is held while locked, so a large move of the die temperature after the search (for example from
-40 to 125 °C at tt and 250 MHz) can take Vctrl past `vc_high` or `vc_low` and end lock; with automatic
relock the search then runs again, and the phases are out of place until lock returns.

Outputs are registered and follow the state that the sequencer enters on the same edge.

## Registers

| addr | name | bits | reset | contents |
|---|---|---|---|---|
| 0 | ctrl | 0 | 0 | restart (write 1, reads 1 only in the cycle after the write) |
| | | 1 | 1 | automatic relock |
| | | 2 | 0 | band override enable |
| 1 | band_override | 3:0 | 0 | band used when the override is on (search and check are skipped) |
| 2 | status | 0 | 0 | lock (live) |
| | | 1 | 0 | cal_fail (live) |
| | | 2 | 0 | harmonic seen, in pull-in with the pump on or in lock (sticky) |
| | | 3 | 0 | lock lost (sticky) |
| | | 4 | 0 | stall seen while `pump_en` is high (sticky) |
| | | 5 | 0 | rail seen, `vc_low` or `vc_high` in lock (sticky) |
| 3 | band | 3:0 | 0 | coarse code in use (read only) |
| | | 6:4 | 0 | sequencer state (read only) |
| 4 | lock_count | 7:0 | 32 | clean snapshots in a row needed for lock |
| 5 | bias_wait | 7:0 | 40 | `clk_logic` cycles of the bias wait |
| 6 | settle | 7:0 | 8 | `clk_logic` cycles given to a preset or band change before snapshots are taken |

The sticky bits are cleared by writing 1 to them. A new event in the same cycle wins over the clear. Address 7
reads 0. A change of `band_override` or of the override enable takes effect at the next restart or relock.

The bias wait of 40 cycles is 0.5 µs at 80 MHz, the bias start budget, and the settle wait of 8 cycles is
100 ns at 80 MHz against 65 ns of preset settling to 10 mV. Both only grow at lower reference frequencies.

## Shortening a run

A bench may write smaller values into `bias_wait`, `settle` and `lock_count` before it raises `enable`. With
`bias_wait` 0 and the override on, the sequencer enters pull-in on the fourth `clk_logic` edge after `enable`
rises, and enables the pump `settle` + 4 cycles later if the snapshot then reads too short.

The sequencer state can also be preloaded by hierarchical assignment to `state` in the scope of
`bridl_ctrl` (for example `dut.state` in an Icarus testbench), a plain 3-bit register coded as in the table
above. It carries `/* verilator public_flat_rw */`, so a Verilator testbench can write it as well. A preload
should be made after `enable` has been high for two cycles, otherwise the next edge returns to reset. The wait counter
(`wait_count`, 9 bits, also public) keeps counting through a preload, so a bench that preloads pull-in
should clear it too. The outputs follow on the next `clk_logic` edge.

## Cold-start budget

At 200 MHz (`clk_logic` at 50 MHz, 20 ns) with the reset values, the count from `enable` to lock is:

| step | cycles | time |
|---|---|---|
| enable synchroniser and leaving reset | 3 | 0.06 µs |
| bias wait | 41 | 0.82 µs |
| band search, four steps of 8 + 3 + 4 | 60 | 1.20 µs |
| check, two steps of 8 + 3 + 4 | 30 | 0.60 µs |
| pull-in to pump release | 12 | 0.24 µs |
| lock qualification | 32 | 0.64 µs |
| total | 178 | 3.56 µs |

That leaves 1.44 µs of the specification's 5 µs for the loop to bring P8 into the clean window, which
covers line delays from 0.8 T to 8/7 T. At 320 MHz the same count takes 2.23 µs.

## Checks

| check | command | result |
|---|---|---|
| lint | `verilator --lint-only -Wall rtl/*.sv --top-module bridl_ctrl` | clean, no waivers |
| synthesis | `yosys -p "read_slang rtl/*.sv --top bridl_ctrl; synth -top bridl_ctrl; stat"` | no latches, 605 generic cells of which 99 are flip-flops |
| reset test | `bash benches/reset/run.sh build/reset` | `unknown_outputs = 0` |

The only warning in the synthesis log is ABC's note that the network it maps is combinational, which is
how Yosys hands the logic between the flip-flops to ABC.

The reset test (`benches/reset/`) runs the RTL in Icarus with `rst_n` unknown at first. It pulls `rst_n`
low at 1 ns, holds it for five cycles and releases it a quarter period after a clock edge. From the fall of
`rst_n` on, it samples every output bit at each falling edge of `clk_logic` for about 300 cycles and counts
those that are X or Z. The inputs are held at `enable` 1, `snap` 8'b1111_0000, `vc_low`, `vc_high`,
`stall` and `reg_we` 0 and `reg_wdata` 0, while `reg_addr` steps through all eight addresses, one a cycle,
so every register is read back. With these inputs the sequencer runs through the bias wait, the search
(band 0) and the slow check, which fails, and waits in held with `cal_fail` high.

The planted case `tests/faults/reset_register_left_out.patch` leaves the sticky `rail_seen` bit out of the
reset. `make reset-fault` applies it to a copy of `rtl/` and `benches/` under `build/reset-fault` and runs the
test there. It printed `unknown_outputs = 38` on 2026-12-21, which is bit 5 of `reg_rdata` at every read of the
status register. The case is run by hand outside CI, so that the two planted faults of the sign-off
configuration (the logic bench's and the loop capacitor's) get the cores that the model bench needs.
