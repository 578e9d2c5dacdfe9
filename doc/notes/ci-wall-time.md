# CI wall time

CI ends in `signoff run signoff/bridl.toml`, with the drawn line's signoff/vcdl.toml beside it. Signoff
turns every bench into jobs, one for each corner and one for each mismatch sample, and runs them on a
pool of eight slots. Jobs are queued in the order of the rows in the locked limits file (vcdl, loop,
spacing with its 20 samples ahead of its three corners, supply, model, compare, logic, reset) and then of
the project's own rows (pfd, cp), and each job takes the next free slot. The planted faults start once
every row is done. Each fault gets 8 // 2 = 4 cores, patches a copy of the project, runs its build and
then reruns its row's bench at every corner.

The aim is 45 minutes (2700 s) for the whole of CI. The drawn line's configuration and a slightly larger
extracted line in every bench add to it, so the rows and faults of signoff/bridl.toml must come down to
about 2300 s.

## The clean-clone run of fe9be95

The run took 2859 s: 2323 s for the rows, 469 s for the faults and the remaining 67 s for the builds
and unit tests ahead of them.
We took each job's start and end from the file times of its folder under `build/signoff/bridl/spec`
(the command file is written when the job starts and the log last). A short script that replays the
pool of eight in row order with those durations ends the rows at 2322 s, as the run did, and the
what-if figures below come from that replay.

| jobs | start (s) | end (s) | wall time of each (s) |
|---|---|---|---|
| vcdl tt, ss, ff | 0 | 669 to 689 | 669 to 689 |
| loop tt, ss, ff | 0 | 788 to 945 | 788, 800, 945 |
| spacing, samples 1 to 20 at tt | 0 to 805 | 104 to 1062 | 81 to 280 (3037 in all) |
| spacing tt, ss, ff | 855 to 907 | 892 to 957 | 37 to 51 |
| supply tt, ss, ff | 915 to 937 | 1479 to 1498 | 549 to 584 |
| model tt, ss, ff | 945 to 999 | 1403 to 1560 | 458, 454, 561 |
| compare tt, ss | 1035, 1062 | 1907, 1940 | 872, 879 |
| compare ff | 1403 | 2322 | 919 |
| logic, reset | 1411 | 1413 | 1.5 |
| pfd tt, ss, ff | 1413 to 1497 | 1543 to 1630 | 127 to 133 |
| cp tt, ss, ff | 1498 to 1560 | 1805 to 1938 | 261 to 378 |

The slots were busy for 14964 slot-seconds, which would take 1870 s if they were packed perfectly. The
end is set by one slot, which ran loop at ff (0 to 945 s), then model at tt (945 to 1403 s) and then
compare at ff (1403 to 2322 s). Compare at ff is the longest job (287 s of block characterisation, then
631 s of transistor loop) and the 38th of 46 in the queue, so it can't start before a model job hands
over its slot. From 1940 s on it runs alone, and seven slots idle for 382 s. That is 2674 of the 3613
idle slot-seconds of the rows.

The faults took 469 s:

| step | wall time (s) |
|---|---|
| patch of both copies | 1 |
| `bash model/logic.sh --build` in both copies at once | 56 |
| harmonic_wrong_bit, logic bench | 2 |
| loop_capacitor_two_plates, model bench at tt, ss and ff side by side | 351, 360, 410 |

`model/logic.sh` configures a copied build folder afresh, since its CMake cache names the original's
path, and builds with two jobs. While the loop-capacitor fault runs its three model benches, five of the
eight cores are idle.

## What a saved second is worth

A second saved in a bench moves CI's end only when the bench sits on the critical slot or in the
fault's model run. The replay gives these rates (rows) and the fault phase follows the model bench at
ff one for one.

| cut | rows | faults | total |
|---|---|---|---|
| block characterisation (`benches/model`), 30 s at every corner | 60 s | 30 s | 90 s |
| noise stage of the model bench, 30 s at every corner | 30 s | 30 s | 60 s |
| transistor loop of the compare bench at ff, 30 s | 30 s | | 30 s |
| loop bench at ff, 30 to 100 s | 8 to 13 s | | 8 to 13 s |
| vcdl bench, 30 s at every corner | 5 s | | 5 s |
| supply, pfd or cp, 30 s at every corner | 0 | | 0 |
| spacing samples, 10 % of each | 23 s | | 23 s |
| spacing samples, 40 % of each | 144 s | | 144 s |

The characterisation counts three times, because it runs in the model bench at tt on the critical slot,
in the compare bench at ff and in the fault's model bench at ff. The rate holds up to a cut of at least
200 s a corner. Supply, pfd and cp run beside the critical slot and gain nothing.

## Model bench at ff

The model bench is the block characterisation of `benches/model` followed by the noise script of
`benches/noise`. From the file times of the CI run:

| corner | characterisation (s) | noise (s) | whole bench (s) |
|---|---|---|---|
| tt | 253 | 205 | 458 |
| ss | 253 | 200 | 454 |
| ff | 286 | 275 | 561 |

Most of the extra time at ff is in the noise script. Its line pre-run at the lock point that the
parameter table gives (0.7775 V in band 0) measured a line delay of 4.0837 ns. That is 2.1 % off the
period, above the script's 2 % tolerance, so it solved the IP operating point and ran the pre-run again
at a corrected vctrl, which cost 48 s. At tt (4.0669 ns, 1.7 %) and ss (4.0304 ns) one pre-run was
enough. The characterisation's lock deck runs where the settled law times a fixed ratio of 0.85 gives
4 ns, while the ratio it then measures is 0.80 at tt, 0.85 at ss and 0.78 at ff. So at ff it clocks the
line at 0.8878 V, where it reads 3.776 ns at a 4.0 ns period, 110 mV from the lock point, and the table
is scaled from there. At ss, where the deck sat at 3.990 ns, the pre-run still read 0.8 % long, so part of
the miss is a difference between the two decks' lines. No single fixed ratio suits all three corners, so
we left the lock deck alone.

The characterisation decks cost about the same at every corner. Their CPU times swing with the load on
the host by up to a factor of two (the lock deck at ff took 77 s in the rows, 40 s with the same 2538
time points in the fault, and 75 s alone on this machine), so we compare time points and Newton
iterations. A rerun of the ff decks of the CI run alone, on its netlist:

| deck | time points | iterations | of which operating points | CPU (s) |
|---|---|---|---|---|
| currents | 1111 | 4332 | 688 | 16.5 |
| loopfilter | 685 | 3125 | 677 | 13.1 |
| pfd | 4193 | 15827 | 1054 | 78.5 |
| sampler | 3665 | 10830 | 732 | 13.9 |
| line (five operating points) | 1596 | 9792 | 3940 | 57.5 |
| lock (two) | 2538 | 13157 | 1608 | 75.4 |
| static (two) | 414 | 4306 | 2423 | 24.3 |

The operating points take about 50 s of the 279 s. We tried two cuts and kept neither:

- Nodesets from a solved operating point bring the line circuit's operating point at ff down from 804 to
  12 iterations at the same band and vctrl, but the line deck's five points sit at different bands and
  levels, where nodesets from another point took 625 (band 0, 0.4 V) and 994 (band 15, 1.3 V)
  iterations. Only the lock deck's second run would gain, about 4 s a corner, for an extra deck.
- The lock deck reads the fifth P8 edge and checks it against the fourth. At ff and a 4.0 ns period the
  two differ by 1.4 ps (3.7761 against 3.7747 ns), so reading the fourth would move the period slope by
  about 2 %.

`benches/model` is therefore unchanged.

## Spacing samples

A mismatch sample searches vctrl until P8 - P0 = T within 1 ps, and each step of the search is a fresh
transient from its own operating point at T/200, read on the sixth wavefront. A full run simulates about
28 ns and costs 1450 to 1530 time points and about 6400 Newton iterations (30 to 40 s of CPU), and a
sample's first run stops at the fourth wavefront (20.5 ns). The 78 to 278 s of the samples are the number
of runs:

| runs | samples | wall time in CI (s) |
|---|---|---|
| 3 | 2, 4, 7, 10, 11, 12, 13, 14, 20 | 81 to 112 |
| 4 | 16, 19 | 136, 141 |
| 5 | 1, 5, 6, 8 | 147 to 188 |
| 6 | 9 | 181 |
| 7 | 3, 15, 18 | 242 to 276 |
| 8 | 17 | 280 |

Four things set the count:

1. Mismatch moves the lock point by up to 200 mV, so the first run starts up to 385 ps from lock
   (sample 13).
2. On the fast side the first steps fall short. The short first run reads 7 to 42 ps above its settled
   error, and the first two full steps take the corner's nominal slope of 2 ps/mV, while the samples'
   lines give 0.7 to 1.6 ps/mV there. Samples 3, 5, 6, 8 and 15 took 5 to 7 runs.
3. Near lock the sixth wavefront's error is not smooth in vctrl to better than a picosecond or two
   (sample 1 reads 0.88 ps/mV between 1.0090 and 1.0135 V and 1.88 ps/mV between 1.0135 and 1.0192 V),
   so a secant step hits the 1 ps window only about half of the time. Part of this is a slow swing of
   P8 - P0 that is still moving after the sixth wavefront (doc/notes/ci-spacing-settling.md).
4. The samples without a lock point (9, 12 and 17) stop only when the curve has turned or a pulse is
   lost, after 6, 3 and 8 runs.

The search itself is close to what fresh runs allow, and two small cuts were made in
`benches/spacing/spacing.sp`:

| change | effect |
|---|---|
| `.options noopiter` | the plain Newton start never converges on this deck, and skipping it saves about 100 iterations an operating point |
| reference's first edge at 0.2 ns instead of 1 ns | 40 time points fewer a run, with every wavefront at the same place after the first edge |

The runs below are `bash benches/spacing/run.sh` of fe9be95 on fe9be95's netlist and the corner's
header, with the old and the new deck back to back on this machine.

| run | old: iterations, time points, CPU | new: iterations, time points, CPU | figures |
|---|---|---|---|
| tt, nominal | 6499, 1528, 38.3 s | 6318, 1488, 30.9 s | identical to the last digit |
| tt, sample 7 | 18780, 4189, 87.9 s | 18237, 4069, 84.8 s | same three runs, identical figures |

The new deck also gave fe9be95's figures to the last digit at ss and ff (one run each), and the same
runs and figures for samples 8 and 15 (5 and 7 runs). That is about 3 % of the samples' work, or about
5 s of CI's wall time.

We also tried, in a copy of the bench, a search that runs one transient per sample and changes vctrl
between wavefronts (ngspice's `stop`, `alter` and `resume`), so that a step costs five periods instead of
a fresh run with its operating point. After a step of 30 mV or more the error rings for about six periods
(sample 1 read 3.3, 13.6, 9.0 and 8.6 ps on successive wavefronts after a 38 mV step), so each step waits
until two wavefronts agree within 0.5 ps or 10 %. Near lock the error then follows the slow swing of
doc/notes/ci-spacing-settling.md instead of settling, and the search chases it:

| sample | fresh runs (this deck): runs, iterations, CPU | one transient: steps, last wavefront, iterations, CPU | spacing_error_ps, fe9be95 against one transient |
|---|---|---|---|
| 8 | 5, 30438, 148 s | 4, 27, 24804, 134 s | 40.61, 41.0 |
| 15 | 7, 43483, 221 s | 9, 55, 50535, 196 s | 52.85, 54.1 |

It saved 18 % of the iterations on sample 8, took 16 % more on sample 15 and moved the figures by 0.4 and
1.25 ps, so it was dropped.

## Proposals

| change | file | expected saving |
|---|---|---|
| drop `build` from the loop_capacitor_two_plates fault: its patch touches `analog/loopfilter.spice` only, and the model binary comes with the copied build folder (to be checked with one fault run) | signoff/bridl.toml | 56 s of the fault phase |
| accept the characterisation's lock point at ff, or take the pre-run's first correction from the lock deck's measured delay, so that the noise script runs one pre-run | benches/noise | 48 s of the fault phase |
| `.options noopiter` in the noise decks, the loop and compare decks and the supply bench, which still take the plain Newton start | benches/noise, benches/loop, benches/supply | about 0.5 to 2 s an operating point; only the noise decks (about ten operating points a corner) reach CI's end, by about 10 s in the rows and 10 s in the faults |
| a buffer bias that settles in a few periods (`outbuf_bias` or vcasc), so that the spacing figures stop drifting after the sixth wavefront (doc/notes/ci-spacing-settling.md) | analog/outbuf_bias.spice | accuracy of the spacing rows rather than time |
| an extracted netlist of the drawn line with its fingers merged, given to signoff as the line's own, once it simulates like Magic's finger by finger (below) | layout/, the `extracted` key of the line in both configurations | about 45 % of every run on the drawn line |
| `make test` now starts `signoff run signoff/vcdl.toml` beside bridl.toml, so its jobs share the cores with loop at ff at the head of the critical slot and delay it by about their CPU time / 8. Started under `nice -n 19` they would run mostly in the idle tail and fault phase (about 4700 idle core-seconds), but then the drawn line's spacing bench needs a larger `patience` to keep clear of its 20-minute time-out | Makefile, signoff/vcdl.toml | about its CPU time / 8 (some 40 s with one spacing run a corner, some 200 s while its searches run 12 runs) |

The spacing change and the first two proposals take the rows and faults from 2791 to about 2680 s in
the replay, well short of 2300 s. The rest has to come from the critical slot and the fault's model run:
150 s off the compare bench's transistor loop at ff brings it to about 2530 s, and 100 s a corner off the
noise stage as well to about 2330 s.

The drawn line will cost much more than that. One 28.5 ns run of the spacing deck at tt and 0.9705 V took
25.3 s of analysis (6500 iterations, 1525 time points) on fe9be95's schematic and 40.9 s (5536
iterations, 1523 time points) on the extracted line of 9957a7d, back to back on this machine, so each
iteration costs 1.9 times as much on the extracted netlist. If the line's benches grow like that
(estimated from the share of the line in each bench: vcdl and spacing 1.6 times, supply 1.5, loop 1.4,
compare 1.3, model 1.25), the replay ends the rows alone at about 3200 s. Most of the extra cost is
device evaluation: the extracted line has 727 MOSFET instances, one a finger, against 252 in the
schematic, and merging the fingers that share their four nodes and size leaves 270. A quick merge of that
kind (w summed over the fingers, nf the finger count, areas and perimeters summed) ran the same 28.5 ns
in 28.5 s instead of 52.6 s (a second pair of runs back to back), with the same 1523 time points, but
moved the first P0 to P2 edges by 4 to 13 ps, probably because the kit's models take stress and diffusion
sharing from nf (not checked). A merged netlist of the drawn line, given to signoff as its own extracted
netlist, would need to keep the fingers' geometry as Magic extracts it before it can be used.

## The drawn line in every bench: runs of 484bf63, f5bdf8a and aaf498c

With the extracted line in every bench, the clean-clone run of 484bf63 took 3112 s (about 60 s of builds
and layout, 41.2 minutes of rows and 9.6 minutes of faults). The run of f5bdf8a showed the same timeline in
its folders' file times: the rows ended with compare at tt and ss, started 20 minutes in, and with cp at tt,
which started 30 minutes in and took 8.3 minutes because every transient's operating point fell back to
ngspice's transient operating point (doc/notes/cp-bench-klu-fallback.md). The fault phase was one model
bench: characterisation and noise decks one after another, about 9 minutes.

Changes in aaf498c:
- `benches/model/run.sh` runs the loop filter, detector and sampler decks beside the chain of currents,
  line and lock decks, and the static deck beside the lock deck.
- The noise script runs the line's kick and cell decks in a second thread beside the buffer, bias and pump
  decks, each deck its own ngspice process, and takes each deck's CPU time from its own process.
- The cp bench shunts every node with 1 TOhm so that KLU solves its operating points.

`signoff sim signoff/bridl.toml model --corner tt` then took 5 minutes 45 s of wall time, with the same
figures to the last digit as the CI run of 484bf63 (random jitter 14.728 ps, bandwidth 4.7432 to 5.4295
MHz). In the clean-clone run of aaf498c the cp bench took 290, 261 and 352 s of CPU at tt, ss and ff, and the
fault phase 380 s. The run as a whole took 2992 s, with another flow job of two OpenROAD threads and other
simulations on the machine for most of it, so its wall time is not that of CI alone. Its rows ended with
compare at ff, which started 26.5 minutes in and took 15.7 minutes: 3.7 for the characterisation and 12 for
the transistor loop, which waited for the model's lock point.

Changes after aaf498c:
- The compare bench starts its transistor loop from a table of the model's lock points
  (`benches/model/compare_start.txt`) beside the characterisation, and fails when the model's lock point
  moves more than 10 mV from the entry. The entries are the lock points that the model printed in the run of
  aaf498c, so the transistor run starts exactly where it did.
- The line deck runs one deck a point and the lock deck one deck a period, side by side. At ff the five line
  points gave the same edges to the last printed digit as the run of aaf498c, and took 11 to 18 s of CPU
  each instead of 70 s in a row.
- The compare bench's block measurements run at nice 10, so that on a loaded machine the transistor loop,
  the bench's longest chain, keeps its core.

The clean-clone run of d6cab5f, with the controller's flow and the detector fault added and nothing else on
the machine, took 2276 s: 1.2 minutes of builds, unit tests and layout, 30.9 of rows and 5.9 of faults. Compare
at ff started 20.6 minutes into the rows and ended with them, 10.2 minutes later. Every figure is the same as
in the run of aaf498c, apart from model_step_time at ff (12.87 against 12.88 %).
