# P0's period spread on a clean supply at ff

The supply bench's own check (design review RL3) holds the spread of buffered P0's period on a clean supply,
open loop, under 1 ps, so that a deterministic-jitter figure is not the bench's numerical noise. On the
extracted line it reads 0.53, 0.92 and 1.22 ps at tt, ss and ff at the bench's 12.5 ps step (clean-clone CI
run of d6cab5f), against 0.14 to 0.23 ps on the schematic line.

## Attempt 1: a finer time step

On the schematic line the spread had followed the step, 5.7 ps at ff with a 25 ps step and 0.1 ps at 12.5 ps,
because the output buffer's fast inner nodes were stepped too coarsely. A copy of the bench with a 10 ps step
(`.param step=10p` in benches/supply/supply.sp, `signoff sim signoff/bridl.toml supply` at each corner on
1383a4b) gave:

| corner | spread at 12.5 ps (ps) | spread at 10 ps (ps) | dj_peak_ps at 10 ps | CPU at 10 ps |
|---|---|---|---|---|
| tt | 0.53 | 0.55 | 25.44 | 490 s |
| ss | 0.92 | 0.89 | 33.79 | 491 s |
| ff | 1.22 | 1.23 | 21.71 | 529 s |

The spread does not follow the step any more, so on the drawn line it is a real drift of P0's period over the
measured window, not the bench's numerics. The step stays at 12.5 ps. The drift is the one that the spacing
bench sees after the sixth wavefront (doc/notes/ci-spacing-settling.md): the output buffers' bias and the
drawn nodes, which carry 10 to 12 fF of wiring to the substrate, are still settling. The next attempt belongs
to the buffer bias (pending outbuf_delay).
