# Loop model

The loop model is an event-driven simulation of the DLL built around the Verilated controller (`rtl/bridl_ctrl.sv`). Every analog block is a function of the characterisation tables of one corner, and the controller is the real RTL, clocked by `clk_logic` and fed with the sampler's snapshots, the window comparators and the detector's stall. The model gives the rows the transistor benches can't reach in CI time: bandwidth, cold-start lock time and the random-jitter estimate. It also gives the stimulus for the model-against-transistor comparison and the band search for `benches/start_bands.txt`, and it is the plant that the logic bench closes the controller around.

## Blocks and equations

Each block is one function in `blocks.cpp`, named as in the architecture. Tables over Vctrl are interpolated linearly and held at their end values outside the grid.

| block | behaviour in the model |
|---|---|
| refbuf | buffered P0 rises `p0_delay_ns_bK(Vfine)` after the `ref_in` rise |
| line | buffered P0 to buffered P8 takes `line_delay_ns_bK(Vfine)` corrected for the period (below), one eighth in each cell, each cell timed by the fine current at the moment the edge enters it |
| V2I | the line follows Vctrl with the time constant `v2i_tau_ns` (Vfine below is the Vctrl it has settled to) |
| outbuf | P1 to P8 are the cell outputs, high for half the reference period of their edge |
| pfd | tri-state, P8 against buffered P0, UP and DN widths from the measured curve, retimed enable and watchdog |
| cp | source and sink currents of band K over Vctrl, and each pulse's charge from the charge of one-sided detector pulses against width (RL4) |
| loopfilter | Vctrl on `loop_cap_pf`, presets with `preset_tau_ns`, comparators at `vc_low_v` and `vc_high_v` |
| sampler | P_i reads high when its rise comes less than `sampler_window_ps` after the P0 rise and its fall does not (DR10) |
| bias | the line current reaches 1 % of its final value `bias_settle_ns` after enable rises, as a single time constant |
| div4 | `clk_logic` rises on every fourth `ref_in` edge and falls two edges later, whether or not the bias is up |

Between events Vctrl integrates the pump current exactly, so within an interval with a net pump current I and no preset

    Vctrl(t) = Vctrl(0) + I t / C
    Vfine(t) = Vctrl(t) - (I/C) tau + (Vfine(0) - Vctrl(0) + (I/C) tau) exp(-t/tau)

and with a preset at level Vp, Vctrl relaxes onto Vp + I tau_p / C with the preset time constant while Vfine follows it. Vctrl is held between 0 and `vdd_v`.

The lag is that of the line's delay, not of the fine current alone. A cell's delay follows its load resistance, so after a change of tail current the delay moves only as fast as the replica resets the loads. The characterisation therefore takes the mean delay of Vsw/I after a small Vctrl step, which is 10 to 16 ns over the corners, against the few ns of the V2I itself.

### Line delay and the reference period

Half a period is only four cell delays, so a node has not settled when its next edge arrives, and the delay at a fixed Vctrl grows with the time since the last edge. The table holds the delay of a line clocked at its own delay, which is the lock condition, and the characterisation measures the slope s (`line_delay_period_slope`) from runs at 4.0 and 4.2 ns. An edge launched by reference edge n, with T the interval from edge n - 1 to edge n, takes

    D = D_table(Vfine) + s (T - D_table(Vfine))

so D - T = (1 - s)(D_table - T) keeps the sign of the table's error and the lock point stays where the table puts it. The correction is held at a quarter of the delay, because s is only measured within 5 % of lock. At 250 MHz s is about 0.3, which has two effects. The loop gain at a fixed reference is 1 - s of the table's slope. After a lasting period step the line takes up s of the step by itself, from the first edge that follows a longer interval.

### Detector and pump near lock

The detector sends both pulses in every cycle, and the later one is as long as its reset path (the overlap, about 160 ps at ff, 175 ps at tt and 200 ps at ss). UP minus DN grows about 1.4 times as fast as the error within 50 ps of lock and about 1.0 times beyond 100 ps (the `pfd_*` tables). The pump's input stage loses part of every pulse, and it loses more of a short pulse than of a long one. Near the overlap width the charge therefore grows by 1.1 to 1.4 times the current for each ps of width at tt, about 1.0 times at ff and up to 3.6 times at ss, where the input stage barely passes an overlap-width pulse. From about 0.3 ns on it grows by about 1.0 times at every corner.

The charge table comes from the detector's own pulses. In the characterisation an UP-only and a DN-only pump hang on one detector while P8 sweeps through the errors, so each table point is a pulse of the shape and width that the loop will send. Each pulse of the model then delivers the charge of its own width, with the charge interpolated linearly between the measured widths. Near lock the pair of pulses gives about 1.65 times the pump current for each ps of error at tt, 1.4 at ff and 3.5 to 4 at ss. A pump on both pulses of a second detector gave the same slope within 5 % at tt and ff in development runs, so the two sides of the pump hardly interact (doc/notes/model-loop-gain.md).

### Loop equations

Per reference cycle n, with e[n] the error of P8 launched by edge n against buffered P0 of edge n + 1, the loop is

    w_up, w_dn = pfd(e[n])                                    (overlap included)
    Vctrl[n+1] = Vctrl[n] + (I_up q_up(w_up) - I_dn q_dn(w_dn)) / C
    D[n+1]     = line(band, Vfine[n+1], T[n+1])

where q(w) is the measured charge of a pulse of width w over I. The difference from I times width is put on the capacitor when the pulse ends. Linearised near lock this is a first-order loop of gain

    g = G (1 - s) I |dD_table/dVctrl| / C

a cycle, where G is the slope of I_up q_up - I_dn q_dn against e over I, and the tracking transfer is H(z) = g / (z - 1 + g). The V2I's lag adds peaking, which raises the -3 dB frequency by about a third at tt. A higher Vctrl gives a shorter line, and UP (P8 late) raises Vctrl.

Outside the measured errors the detector is ideal: the leading pulse grows one for one. The line runs only once the bias has reached half its current, and its delay is divided by the bias share until then. The delay scale is 1 except in the temperature cases of the logic bench, where it stands for the architecture's 8 % over 165 °C at a fixed code because each parameter file holds one temperature. Only the table delay is scaled, before the period correction.

## Events

A single queue orders the events by time, and events at the same time run in the order they were scheduled.

| event | what it does |
|---|---|
| `ref_in` rise | records the period, clocks the controller on every second edge (rising on every fourth), launches buffered P0 after the refbuf delay |
| buffered P0 rise | clocks the sampler (the decision is taken `sampler_window_ps` later when the window is positive), meets the waiting P8 at the detector, enters cell 1 |
| cell output | records P_i and enters the next cell, or at P8 meets the waiting P0 at the detector |
| UP or DN end | switches the pump current off and applies the charge correction |
| watchdog | a pulse still unpaired after `pfd_stall_ns` resets the detector and raises stall, which clears lock at once |
| controller clock | applies a queued register write, settles the RTL and applies coarse, preset, pump_en, lock and cal_fail |

`pump_en` reaches the detector through its retiming flop, so the detector leaves reset just after a buffered P0 edge, which it does not see. `pump_en` low resets the detector and clears the stall latch at once. Stall, reset and enable also settle the RTL without a clock edge.

## Parameter file

The file is plain text written by the characterisation script. `#` starts a comment, and every other line is `key = value [value ...]`, with numbers in the unit that the key's suffix names. A missing key, a wrong count of values, a number that does not parse, a repeated key or an unknown key is an error that names the file, the line and the key. N is the number of grid points, P the number of pulse widths, Q the number of detector errors and M the number of noise frequencies.

| key | values | meaning |
|---|---|---|
| `corner` | 1 word | corner name |
| `vdd_v`, `temp_c` | 1 each | supply and temperature of the measurements |
| `vctrl_grid_v` | N ≥ 3, ascending | control voltages of the tables (0.40 to 1.30 V) |
| `line_delay_ns_b0` .. `_b15` | N each | buffered P0 to buffered P8, open loop, band K |
| `p0_delay_ns_b0` .. `_b15` | N each | `ref_in` rise to buffered P0 rise, band K |
| `line_delay_period_slope` | 1, from 0 to below 1 | s, ns of line delay for each ns of period at fixed Vctrl near lock |
| `v2i_tau_ns` | 1 | settling of the line delay after a small Vctrl step |
| `pump_up_ua_b0` .. `_b15`, `pump_dn_ua_b0` .. `_b15` | N each | pump source and sink currents, band K |
| `pump_width_ns` | P, ascending | widths of one-sided detector pulses at 250 MHz, at the detector output |
| `pump_up_charge_ratio`, `pump_dn_charge_ratio` | P each | charge a cycle over I times width |
| `pfd_error_ps` | Q ≥ 2, ascending | buffered P8 minus buffered P0 of the next cycle, signed |
| `pfd_up_ps`, `pfd_dn_ps` | Q each | UP and DN widths at the detector output, overlap included |
| `pfd_stall_ns` | 1 | watchdog time |
| `sampler_window_ps` | 1 | P8 reads high when t(P8) - t(P0) is below this |
| `loop_cap_pf` | 1 | capacitance on Vctrl |
| `preset_fast_v`, `preset_mid_v`, `preset_slow_v`, `preset_tau_ns` | 1 each | preset levels and their settling |
| `vc_low_v`, `vc_high_v` | 1 each | comparator trip points |
| `bias_settle_ns` | 1 | enable to the line current within 1 % |
| `noise_freq_hz` | M, covering 1e4 to 1.25e8 | offsets of the noise tables |
| `noise_sources` | names | lower-case source names |
| `noise_<name>_class` | 1 word | `error`, `tracking`, `pass` or `vctrl` |
| `noise_<name>_psd` | M | s²/Hz of P8 timing in open loop, or A²/Hz into Vctrl for class `vctrl` |

The noise keys are needed by `figures` only. `step` and `search` read a file without them, and a file that holds any noise key must hold them all.

## Programs

`build/model/bridl_model` prints every figure as `name = number`. Errors go to stderr, with exit code 2 for bad arguments and 1 for a parameter file that can't be read or a figure that could not be taken (which is printed as `nan`).

Every run starts cold: `rst_n` low from time zero and released at 50 ns, `enable` raised at 200 ns, and the reference running from 1 ns. Lock time is counted from the enable edge.

### figures

`bridl_model figures --params FILE [--noise-csv FILE]` cold-starts the loop at 200, 225, 250, 285 and 320 MHz with the band search and measures each locked loop's bandwidth.

| figure | meaning |
|---|---|
| `ref_<F>mhz_band` | band the search picked at F MHz |
| `ref_<F>mhz_lock_time_us` | enable to lock at F MHz |
| `ref_<F>mhz_bandwidth_mhz` | -3 dB frequency of the tracking transfer at F MHz |
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | least and greatest of those |
| `lock_time_us` | worst lock time of those |
| `rj_rms_ps` | random-jitter estimate of buffered P8, 10 kHz to 125 MHz, at 250 MHz |
| `rj_<source>_ps` | each source's share (they add in power) |

The bandwidth is found on the model itself. After 500 cycles in lock, buffered P0 at the detector only is moved by a 2 ps sinusoid, and the P8 errors are correlated with it over a whole number of modulation periods that fits a whole number of reference cycles, after 400 cycles of settling at each frequency. The -3 dB point is bracketed from 2 MHz in octaves and then bisected. A loop that loses lock during a measurement gives `nan`.

`--noise-csv` writes the estimated phase noise L(f) in dBc/Hz by source and in total, 20 points a decade. `doc/plots/phase_noise.py` draws it.

### Random jitter

Random jitter is an estimate. ngspice's devices are silent in a transient, so the noise tables come from `.noise` at the cycle's bias points and impulse sensitivities (`benches/noise/`), and the model only shapes them by the loop and integrates. The loop is taken as the first-order H(z) above, with g fitted to the bandwidth measured at 250 MHz, so any peaking from the V2I's lag is not in the shaping.

| class | shaping of the source's PSD on P8 |
|---|---|
| error | \|1 - H\|², the loop removes slow delay errors |
| tracking | \|H\|², P8 follows the detector's reference edge |
| pass | none, upstream of all the loop sees |
| vctrl | (K_dl / (2π f C))² \|1 - H\|², a current on the capacitor through the line gain at the lock point, 1 - s of the table's slope |

### step

`bridl_model step --params FILE --band K --out FILE [--step-cycle N] [--cycles M]` gives the compare bench's stimulus (defaults N = 20, M = 200). The loop starts at 250 MHz with the band override set to K, locks, and settles for 1500 cycles. Cycle 0 of the record is then two reference edges ahead. The reference period is 4.0 ns up to edge N of the record and 4.2 ns for every interval after it, so cycle N is the first to pair across a 4.2 ns interval.

The error of cycle k is the buffered P8 rise launched by reference edge k minus the buffered P0 rise of edge k + 1, the pair that meets at the detector in lock. It is negative when P8 is early, so the step gives about -200 ps at cycle N. The line has then had a longer interval, so at cycle N + 1 it has taken up s of the step by itself and the error is about -(1 - s) 200 ps before the loop's own correction. The record has a header naming its generator and then `cycle time_ns error_ps` rows, with time counted from the buffered P0 of cycle 0.

| figure | meaning |
|---|---|
| `band` | band of the run |
| `lock_vctrl_v` | Vctrl just before the record starts, the transistor run's starting point |
| `lock_error_ps` | mean error over the 50 cycles before the record |
| `step_error_ps` | error at cycle N |
| `step_time_ns` | from cycle N to the first cycle whose error is within 1/e of the step, from the lock error |

### search

`bridl_model search --params FILE --ref-mhz F` prints `band` (the coarse code when the search ended), `cal_fail`, `locked` and `lock_time_us` of a cold start at F MHz.

### trace

`bridl_model trace --params FILE --ref-mhz F --out FILE [--after-lock-ns N]` runs the same cold start as `search` and writes it down, one row a reference period, from time zero until N ns after lock (default 1000). When the loop never locks, the trace ends where `search` would give up, or at `cal_fail`. It prints the same four figures as `search`, and a file without noise tables will do. `doc/plots/plot.py cold` draws the trace.

| column | meaning |
|---|---|
| `time_ns` | time of the row, from time zero (`enable` rises at 200 ns) |
| `state`, `coarse`, `preset`, `pump_en`, `lock`, `cal_fail` | the controller's state code and outputs |
| `vctrl_v` | voltage on the loop capacitor |
| `line_delay_ns` | buffered P0 to buffered P8 at the running period, `nan` until the bias lets the line run |
| `error_ps` | the latest P8 rise against the buffered P0 of the next edge, `nan` in a period with no new pair |

The rows are written by actions queued before the run starts, so the cold start, its band and its lock time are exactly those of `search`.

## Logic bench

`bash model/logic.sh` builds the model if needed and runs `build/model/bridl_logic` on `tests/cases/model/{tt,ss,ff}.params` (written by `make characterise`) and on `tests/cases/model/design_range.params`, and checks `benches/start_bands.txt`. It prints a `pass` or `FAIL` line for each case, with a few figures of the run in parentheses, then `failures = N` and `cases = M`. Every failed case also goes to stderr with its reasons. A missing input fails the cases that need it and gives exit code 1. `bash model/logic.sh --build` only builds, which is the fault's build command. `--only PART` runs the cases whose name holds PART.

Every case also checks that each pump release came after a too-short snapshot and that the first detector pairing after it was P8 of one edge, early, against P0 of the next (DR9), and that no pairing in lock was wrong. "Within the limits" below means lock held, no `cal_fail`, and the mean and the worst error of the last 50 cycles within 40 ps.

| case | run | pass |
|---|---|---|
| `cold_<corner>_<F>` | cold start at 200, 250, 320 MHz, each corner | lock within 5 µs, the band the tables give (sampler window and period slope included), within the limits 2 µs later, Vctrl off the rails |
| `cal_fail_180`, `cal_fail_340` | cold start on a line that spans only 2.975 to 5.15 ns | `cal_fail` set, lock and pump never on, sequencer held |
| `harmonic_<corner>` | in lock at 320 MHz the line is stepped to 30 ps beyond twice the period until lock drops | harmonic flagged in status, lock low within 4 logic cycles, relock within 5 µs, within the limits |
| `stopped_reference_<corner>_<F>` | reference stopped for 1 µs in lock at 200 and 320 MHz (DR8) | stall within `pfd_stall_ns` of the last P8, lock low at once with it and within `pfd_stall_ns`, the buffered P0 delay and 0.5 ns of the first missing edge, relock within 5 µs of the restart, stall flagged, within the limits |
| `drift_ss_312_cooling` | lock at 312 MHz on the ss tables, line delay ramped down 8 % over 20 µs (125 to -40 °C) (DR7) | every loss relocks within 5 µs, no 50 cycles in lock beyond 40 ps, within the limits at the end |
| `rail_low_tt`, `rail_high_tt` | the same ramp, sized to take Vctrl more than 20 mV past vc_low or vc_high in the locked band | rail flagged, then as above |
| `search_drift_<corner>_320` | cold start at 320 MHz with the line 12 °C cooler from the end of the search on (R2-2) | no `cal_fail`, lock within 5 µs, within the limits |
| `late_release_tt_320` | band override on a band whose fast preset leaves P8 late | pump and lock never on |
| `sampler_window_ss_320`, `sampler_window_<corner>_199` | cold start at both range ends (DR10) | as `cold_` |
| `start_band_<corner>` | search at 250 MHz for each corner of `benches/start_bands.txt` (RL2) | the listed band, and lock |
| `reg_band_override_tt` | cold start with the override on the band of the tables | no search or check, coarse held, registers read back, within the limits |
| `reg_lock_count` | lock_count of 8 against the reset value | reads back, lock 24 logic cycles sooner |
| `reg_sticky_bits` | a 200 ns stop in lock, then writes of 1 to each bit | stall and lock-lost kept through relock, each cleared by its own bit only |
| `reg_restart` | restart written in lock | bit clears itself, lock drops, search runs, relock within 5 µs |
| `reg_relock_off` | automatic relock off, then a stall | held with lock low, lock-lost set, a restart relocks |
| `reset_during_search` | `rst_n` low for 100 ns during the search | reset values on every output, then the same band and lock within 5 µs |

The planted fault `tests/faults/harmonic_wrong_bit.patch` makes the harmonic check read P7 where it should read P5, and the harmonic cases then fail.

`sampler_window_ff_199` failed on an earlier design, where band 0 at the slow preset was only 77 ps longer than the period at ff and 199 MHz, short of the 84 ps sampler window (doc/notes/model-slow-check-ff.md). On the parameter files of the drawn line it passes (band 0, lock in 3.64 µs, in the clean-clone CI run of d6cab5f).

## Build and tests

```
cmake -S model -B build/model
cmake --build build/model
ctest --test-dir build/model
```

CMake runs the Verilator of the PATH on `rtl/*.sv` (top `bridl_ctrl`, with `--public-flat-rw` so a bench can read the sequencer state). CTest runs four programs, and each ends with a line `N passed, N failed`. `params_test` reads a good file and rejects garbled, missing, repeated and unknown keys with file, line and key, a period slope outside 0 to 1, and a partial set of noise keys. `blocks_test` checks each block function against hand-worked answers, including the detector's sign, the sampler window's sign, the period correction on both sides and the snapshot decisions. `loop_test` runs the linear test loop (gain 1/12 a cycle) with the controller: the search band, the error after a 200 ps step cycle by cycle with and without a period slope of 0.3, the bandwidth against the closed form (also with 0.7 of the gain for that slope), a doubled pump current, a pump charge of half I times width, the worst over references in both orders, the noise shaping of each class against closed-form integrals, and the watchdog. `cli_test` runs both programs on good and broken inputs, and `step` and `search` on a file without noise tables. For `trace` it checks that the band and lock time are those of `search`, that the file has one row a period and ends the given time after lock with the line at one period, that P8 is early at the first pairing after the release, and that a missing option, a missing parameter file and an unwritable output fail.

`tests/cases/model/linear.params` and `design_range.params` are synthetic inputs written by `model/tests/make_params.py`.
