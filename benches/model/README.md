# Model and compare benches

`run.sh` characterises every block that the loop model needs at one corner, on transistors through the corner's signoff header and netlist, and writes the parameter file `$SIGNOFF_DIR/bridl.params` in the format of the model's README. As the `model` bench the noise script (`benches/noise/run.sh`) then appends the noise tables and the script goes on to `build/model/bridl_model figures`. As the `compare` bench it goes straight on to the step comparison with the transistor loop, which needs no noise tables. Both benches measure everything themselves, so nothing is shared between runs or corners.

```
bash benches/model/run.sh model      # inside signoff: the model's figures
bash benches/model/run.sh compare    # inside signoff: model against transistors
```

## Measurements

Each deck is rendered into `$SIGNOFF_DIR/charac` by `charac.py plan` and run once. The start band comes from `benches/start_bands.txt`.

| keys | deck | how |
|---|---|---|
| `pump_up_ua_bK`, `pump_dn_ua_bK`, tail current | `currents.sp` | One cell copy and two pumps (UP held, DN held) on a transient staircase: band 0 and band 15 over vctrl 0.40 to 1.30 V in 0.1 V steps and every band at 0.90 V, 60 ns a level, read over its last 6 ns. At each vctrl a current is taken as affine in the band's coarse current, which gives every band from those three rows, and the tables are read on the 0.05 V grid by linear interpolation. |
| `loop_cap_pf` | `currents.sp` | A 20 mV ramp of vctrl over 20 ns at 0.90 V, current through the loop filter's meter. The wire load of vctrl is on the loop filter's side. The pump's output capacitance is not included. |
| `line_delay_ns_bK`, `p0_delay_ns_bK`, `line_delay_period_slope` | `line.sp`, `lock.sp` | The first edge from the operating point (settled levels) at five tail currents spread evenly in log current over the whole table gives the settled law, log delay as a quadratic in log current. Each run stops on a breakpoint once P8 has risen. The law of the four outer points is checked against the middle one, which sits near the lock currents. Two runs at 4.0 and 4.2 ns, at the vctrl where the law expects about 4 ns, give the delay's slope against the period and the ratio that turns the settled law into the delay of a line clocked at its own delay. They run in the band that reaches 4 ns nearest mid range. The table is that ratio times the law at each band and vctrl, and the slope is the period slope. |
| `v2i_tau_ns` | `static.sp` | A 20 mV step of vctrl at the lock point of `lock.sp`, in its band, with the line still. The delay is taken as Vsw/I from the tail current and the low level of node 4. Its response is not first order (the replica rings), so the time constant is the response's mean delay, the area between it and its final value, which sets the phase lag a slow loop sees. |
| `bias_settle_ns` | `static.sp` | Enable rising with vctrl held at 0.85 V, to the last time the line current is 1 % off its final value. |
| `preset_*_v`, `preset_tau_ns` | `loopfilter.sp` | vctrl on its own capacitor with an idle pump, presets mid, slow, fast and mid again for 300 ns each. The level is the last tenth of each hold, and the time constant the time to cover 1 - 1/e of the step, the worst of the three. |
| `vc_low_v`, `vc_high_v` | `loopfilter.sp` | A second loop filter on ramps of 15 mV/us through each threshold from the inside. |
| `pfd_error_ps`, `pfd_up_ps`, `pfd_dn_ps`, `pump_width_ns`, `pump_*_charge_ratio`, `pfd_stall_ns` | `pfd.sp` | The detector, fed from the last inverters of two output buffers, drives an UP-only and a DN-only pump in the start band at 0.90 V, so each of its lines carries one pump input as in the loop. P8 sweeps one cycle an error from -500 to 500 ps, finer near lock, and each cycle gives the error and both widths at the detector and each pump's charge over the whole period. The charge of each side against its own width is read at widths from the overlap up, 10 ps apart near it and wider apart beyond, and divided by the DC current and the width. P8 then stops, the stall time runs from the lone UP pulse, and the run ends on a breakpoint once the watchdog fires. |
| `sampler_window_ps` | `sampler.sp` | Bisection on the first decision after the operating point, to 0.6 ps. |

Every edge and pulse is timed at a maximum step of at most T/200 (20 ps at 250 MHz, 8 ps in the sampler). The decks that read currents and levels use Gear integration, and the decks that time edges use trap.

The pump's charge is taken from the detector's own pulses rather than from a pulse generator. The pump's input stage loses more of a short pulse than of a long one, and how much depends on the pulse's shape, so trapezoids of the same width at the pump's input gave about 15 % less incremental charge near the overlap than the detector's pulses (doc/notes/model-loop-gain.md). The detector never sends a pulse shorter than its overlap, so the table starts there.

Apart from the parameter file the bench prints the figures of the characterisation itself:

| figure | meaning |
|---|---|
| `line_delay_check_error_ps` | law of the four outer points minus the middle point |
| `line_delay_period_slope` | change of the line delay for a change of the period, at fixed vctrl near 4 ns, as in the parameter file |
| `line_delay_lock_ratio` | delay of a line clocked at its own delay over the settled edge's delay |
| `loop_cap_pf`, `v2i_tau_ns`, `bias_settle_ns`, `sampler_window_ps`, `pfd_stall_ns` | as in the parameter file |

## Comparison with the transistors

`compare.sh` runs `bridl_model step` in the start band with the step at cycle 20 and 30 cycles after it, takes the model's lock vctrl as the initial condition of `benches/loop/compare.sh`, which runs the transistor loop with the controller and the same stimulus (pump held off for its first 12 cycles, step at cycle 36, 30 cycles after it), and compares the two records with `charac.py compare`. Each error is taken from its own lock error (the mean of the 10 cycles before the step). The transistor step is found where the reference periods change from 4.0 to 4.2 ns.

| figure | meaning |
|---|---|
| `model_step_time_ns`, `transistor_step_time_ns` | from the step cycle until the error is within 1/e of 200 ps, interpolated between cycles |
| `step_time_error_pct` | \|model - transistors\| / transistors of those times |
| `step_wave_error_pct` | worst difference of the two errors over the cycles both records hold after the step, as a share of 200 ps |

## Caveats

The period slope and the lock ratio are measured at one point near 4 ns and used for every band and vctrl. The V2I's lag is measured at the lock point of the start band and used at every reference. The transistor side starts some 10 to 40 ps from lock and has 24 cycles in lock before the step (doc/notes/compare-start-hold.md).

## CPU time

User time from `/usr/bin/time` in the runs of the present decks (`bash benches/model/run.sh model` outside sign-off, with the corner's header and the netlist of `signoff sim`, on a machine that seven to eight other simulations were loading):

| deck | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| currents | 20 | 20 | 20 |
| loopfilter | 12 | 12 | 9 |
| pfd | 86 | 84 | 68 |
| sampler | 17 | 20 | 17 |
| line | 65 | 70 | 55 |
| lock | 67 | 60 | 74 |
| static | 17 | 14 | 22 |
| noise script | 192 | 181 | 245 |
| whole bench | 482 | 466 | 517 |

On this machine the same deck's CPU time changes by up to a third from run to run with the load, so the simulator's own counts are the better guide. At tt the decks take 47 800 transient Newton iterations, 14 800 of them in the detector sweep, and twelve operating points of about a thousand iterations each. The noise script's share at ff includes a second pre-run, because the lock point of the table missed the noise deck's line by more than 2 %. The compare bench runs the same decks and skips the noise script. doc/notes/charac-bench-cpu.md says where the time goes.

The processing takes a few seconds. `python3 -m unittest discover -s benches/model -p 'test_*.py'` runs the tests of `charac.py`.
