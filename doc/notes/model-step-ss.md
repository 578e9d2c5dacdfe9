# Compare bench at ss: the transistor loop is stepped before it has locked

The compare bench steps the reference period from 4.0 to 4.2 ns in the loop model and in the transistor
loop with the controller, in the start band, and compares the two P8 error records from their own lock
errors. The transistor loop starts at the model's lock Vctrl from `benches/model/compare_start.txt`. At ss
(band 5) the model's band 5 table puts the lock 66 mV below the drawn line's own lock, so the transistor
loop is still pulling in when the step comes. That start accounts for most of the miss. The model's line
gain in band 5 is also about 1.4 times the drawn line's, which on its own would make the model too fast,
but with the transistor loop started in its own lock the original model is within 15 % on both
rows.

All runs below are on commit a0b9b43, extracted line, in a copy of the project (/work/sandbox/stepss,
where the compare run's folder is `build/signoff/bridl.sim.compare/spec/compare/ss`). The decks are the
characterisation's own templates rendered for band 5 and run one thread each, with the corner's signoff
header and netlist of the compare run.

## Seen

`signoff sim signoff/bridl.toml compare --corner ss` reproduced the clean-clone figures exactly.

| figure | value |
|---|---|
| `model_lock_vctrl_v` | 1.0113 |
| `model_lock_error_ps` | 21.2 |
| `model_step_time_ns` | 53.19 |
| `transistor_step_time_ns` | 82.98 |
| `step_time_error_pct` | 35.9 |
| `step_wave_error_pct` | 25.0 |

The transistor record (and Vctrl from `loop.dat` in the same folder) shows a loop that was not in lock at
the step. The first pair after the release read +106 ps. Over the last 12 pairs before the step the error
was still falling from 50 to 22 ps and Vctrl was still rising by 0.65 to 1.9 mV a cycle, to 1.066 V at the
step. The comparison takes the transistor's lock error as the mean of those last 10 pairs, 34.2 ps, which
is 27 ps above where the loop was heading (7.4 ps, the lock error of the second run below). So the
transistor record starts its step at -235.9 ps against the model's -200 ps, and its drift toward lock is
still under way after the step.

## Loop terms, model against transistors

The model's values come from the bench's `bridl.params`. The line table there is the settled edge's law
against tail current (five points, middle point check -694.2 ps) times one lock ratio, 0.7729, measured in
band 6 at 0.837 V.

| term | model | transistors | run |
|---|---|---|---|
| line delay at a fixed 4.0 ns period, slope over 0.91 to 1.06 V | 1.90, 1.82, 1.76 ps/mV | 1.34, 1.29, 1.26 ps/mV | lock deck, band 5 |
| line delay clocked at its own delay, slope over 0.91 to 1.06 V | 2.47, 2.36, 2.28 ps/mV | 1.75, 1.71, 1.64 ps/mV | lock deck, band 5 |
| line delay clocked at its own delay at 1.0113 V | 4.028 ns | 4.113 ns | lock deck, band 5 |
| period slope `line_delay_period_slope` | 0.2275 | 0.229 to 0.236 | lock deck, band 5 |
| settled edge at 0.9113, 0.9613, 1.0113, 1.0613 V | 5.523, 5.363, 5.211, 5.063 ns (law at the table's currents) | 5.132, 5.021, 4.915, 4.811 ns | line deck, band 5 |
| V2I mean delay (`v2i_tau_ns`) | 20.99 ns (band 6, 0.837 V) | 19.9 ns (+20 mV at 1.077 V), 20.2 ns (-20 mV at 1.077 V and +20 mV at 1.0113 V) | static deck, band 5 |
| Vctrl change a cycle against error, -200 to -100 ps | 0.036 mV/ps | 0.038 to 0.040 mV/ps | in the loop, both transistor runs |
| the same, -50 to -20 ps | 0.045 mV/ps | 0.044 to 0.045 mV/ps | in the loop, both transistor runs |
| error at which the pump's net charge is zero | +21 ps | +7 ps | in the loop |

The lock deck is `benches/model/lock.sp` at band 5 with the periods 4.0 and 4.2 ns, at Vctrl 0.9113,
0.9613, 1.0113 and 1.0613 V (52 to 55 s of CPU each). The line deck is `benches/model/line.sp` with one
point at band 5 at each of the same levels (7 to 11 s each). The static deck is the step part of
`benches/model/static.sp` at band 5, read with `charac.py`'s own mean delay. The in-loop figures are the
Vctrl change from 1.2 ns before to 1.2 ns after each buffered P0 edge in `loop.dat`, against that pair's
error. They hold the pump, the detector and the loop capacitance together.

What the table shows:

- The line gain is the term that differs. Over the Vctrl range of the step the model's band 5 table is
  1.38 to 1.42 times as steep as the drawn line, both at a fixed period and clocked at its own delay.
- The table's level is off too. At 1.0113 V the drawn line clocked at its own delay runs 85 ps longer than
  the table, and the quadratic through the four lock-deck points reaches 4.0 ns at 1.080 V. The transistor
  loop locks at 1.077 V, so it starts 66 mV from its own lock.
- The error is in the settled law, not in the single lock ratio. In band 5 the clocked delay over the
  settled delay is 0.835 to 0.838 at all four levels, while the law at the table's currents is 5 to 8 %
  long and 1.43 times as steep. The five fit points do not lie on one delay-current law at ss (the law
  misses the band 9 point at 0.9 V by 295 ps), so band 5, which has no point of its own, inherits the bend.
- The period slope, the V2I lag and the pump's gain agree within 5 to 10 %. The pump's net charge is zero
  at +7 ps on the transistors against +21 ps in the model, which moves the static error but not the
  response from each record's own lock.
- The step does not leave the tables' linear range. The drawn line's fixed-period slope changes by 6 %
  between 0.91 and 1.06 V, and Vctrl moved from 1.066 to 0.971 V in the bench run.

## Transistor loop started in its own lock

To separate the start from the gain, the transistor side was run again from 1.077 V instead of 1.0113 V
(`benches/loop/compare.sh 1.077 5 36 transistor_step.txt 50` with the compare run's header and netlist,
559 s of CPU). The first pair after the release read +23 ps, and the 10 pairs before the step held
7.7 to 7.9 ps with Vctrl at 1.0768 V. The step pair read -225.6 ps from that lock. After 50 cycles the
loop was locked again with a static error of 1.2 ps.

`charac.py compare` of that record against the models:

| model record | `model_step_time_ns` | `transistor_step_time_ns` | `step_time_error_pct` | `step_wave_error_pct` |
|---|---|---|---|---|
| bench's `bridl.params` (as in the bench) | 53.19 | 62.24 | 14.6 | 13.3 |
| `line_delay_ns_b5` replaced by the lock-deck fit | 68.85 | 62.24 | 10.6 | 12.8 |
| `line_delay_ns_b5` replaced, against the bench's transistor record | 68.85 | 82.98 | 17.0 | 17.9 |

The replaced table is the quadratic through the four clocked-at-own-delay points of the lock deck, on
the whole grid, with every other key unchanged. With it the model locks at 1.0632 V, 14 mV from the
transistors.

So with the transistor loop in its own lock, the original model is within 15 % on both rows. The model
with the drawn line's band 5 gain is slower than the transistors by 10.6 %. In the first 15 cycles after
the step the transistor loop corrects 93 ps against that model's 73 ps, and from cycle 21 on the two
records run within 4 ps. We have not attributed that early difference. The static deck's delay proxy
(swing over tail current) first moves about 60 % the wrong way and then overshoots by 27 % at 25 ns, so
the model's first-order lag of the same mean delay is a likely candidate, but it was not tested.

The buffered P0 interval across the step is 4.226 ns in both transistor runs, so the step pair reads 22
to 26 ps beyond the 200 ps that the model gives. The model's reference path has no period term. For the
model with the replaced table this is the worst wave difference, at the step cycle itself (25.6 ps, or
12.8 %). Which part of the reference path carries it (the reference buffer or P0's buffer) was not
measured.

## Not measured

- The pump current and the loop capacitance on their own. Only their ratio with the detector's gain was
  taken from the loop.
- Whether the band 5 tail-current table is right. The line deck does not print the current it runs at,
  so the settled law could not be checked against the drawn line at equal currents.
- The early difference between the transistors and the model with the band 5 table replaced.
- tt and ff with the same decks. The settled-law check was not looked at there.
- A rerun of the whole bench with a changed start or band 5 table. The 1.077 V start was run with the
  loop script alone and the band 5 table only in a copy of the parameter file, and nothing in the
  project was changed.
