# Bias start-up oscillating at -40 °C with high resistors

The bias start-up raises the start node when en rises, and the start node pulls pgate down through XSU_K and pcasc down through XSU_C until vbg is high enough for XSU_D to outrun the pull-up XSU_P. After that the error amplifier holds the core at its operating point, with vbg at 1.20 V. With XSU_K and XSU_C at l=2, as in analog/bias.spice, the block never starts at three cold crossings.

Not mended yet. A weaker kick (l=8) starts the block at all eight conditions in a copy of the design, but slows the start-up beyond the sequencer's bias wait at ss, so it is not taken in (last section).

## Seen

`make crossings` at commit 9d3583f ran the bias testbench at the five crossings. At ss_cold_low, ss_cold_high and ff_rc_high (all at -40 °C with resistors and capacitors high) `startup_ns` and `vsw_settle_ns` came out nan, and the averages over 1.7 to 2 µs were off (vbg 0.963, 1.137 and 1.208 V). Copies of the testbench run for 20 µs showed vbg cycling between about 0.5 and 1.7 V, with rising crossings of 1.0 V 110 to 120 ns apart, and the start node going from rail to rail in every cycle. With en held high from the operating point the same copies stayed at 1.201 V (ss_cold_low) and 1.195 V (ff_rc_high), and a ±1 µA, 20 ns pulse into vbg died away. So the operating point was stable and the block never reached it from off.

## Cause

We probed a copy of the bias testbench at ss_cold_low, run for 3 µs with every core node written out. The first cycle after en (at 100 ns) goes like this.

| time (ns) | vbg (V) | start (V) | pgate (V) | va (V) | vb (V) | vq (V) | tail (V) | DAC current (µA) |
|---|---|---|---|---|---|---|---|---|
| 158 | 0.62 | 1.71 | 0.65 | 0.85 | 0.63 | 0.45 | 0.40 | 27.7 |
| 166 | 1.28 | 0.00 | 0.60 | 0.87 | 1.22 | 0.82 | 0.66 | 37.1 |
| 190 | 1.65 | 0.00 | 0.61 | 0.87 | 1.18 | 0.82 | 0.31 | 34.0 |
| 210 | 1.59 | 0.00 | 0.86 | 0.82 | 0.93 | 0.80 | 0.23 | 9.1 |
| 234 | 1.23 | 0.01 | 1.00 | 0.62 | 0.67 | 0.69 | 0.06 | 1.8 |
| 258 | 0.84 | 0.02 | 1.10 | 0.38 | 0.50 | 0.52 | 0.00 | 0.40 |
| 278 | 0.58 | 0.98 | 1.11 | 0.22 | 0.38 | 0.40 | 0.00 | 0.26 |

At the operating point pgate sits at 0.866 V and the DAC current is 7.83 µA. The sequence is:

1. vbg follows the core current only through R3 and its 0.2 pF plus the gate loads, so it lags by tens of nanoseconds. The start node therefore stays high until about 165 ns, and by then XSU_K has pulled pgate to 0.60 V. The core current overshoots to 4.8 times its final value (3.4 times in later cycles) and vbg to 1.65 V.
2. The error amplifier pulls pgate back up to 1.1 V within about 60 ns. On the way down vq, the node of the eight PNPs, discharges more slowly than va, so vq sits above vb and R1 feeds current into vb. vb stays 0.04 to 0.12 V above va, and the amplifier keeps reading too much current long after the core has passed its operating point.
3. When va falls below about 0.4 V the input pair runs out of headroom and its tail node drops to 0 V. The amplifier stops, pgate is left at 1.1 V and the core carries 0.3 µA, which is its zero state.
4. vbg decays through R3, and at about 0.65 V XSU_D lets the start node rise again, so the next cycle begins.

So each cycle is ended by the error amplifier, which drives the core through its operating point and down to zero on a false error from the slow vq node, and then turns itself off. It happens at -40 °C with high resistors because VBE is highest there (va is 0.82 V at the operating point, against 0.52 V at ss) and the resistive time constants are longest, so the overshoot is largest and the fall reaches the pair's limit before vq catches up.

## Candidate fix, tried in a copy

The smallest change that removed the cycling is a weaker kick, with XSU_K and XSU_C from l=2 to l=8 at the same minimum width. pgate then comes down more slowly, the core overshoots to about 2.3 times its current at ss_cold_low (18.5 µA), and the amplifier recovers without the pair turning off. We tried these alternatives on copies of the schematic with the probe deck. The figure is the number of times the start node rose in 3 µs, so 1 means a clean start. The first row is the old sizing.

| XSU_K l | XSU_C l | ss_cold_low | ss_cold_high | ff_rc_high | ss start-up (ns) |
|---|---|---|---|---|---|
| 2 | 2 | 24 | cycles | cycles | 344 |
| 4 | 2 | 4 | 23 | 5 | 374 |
| 4 | 4 | 2 | 22 | 7 | 426 |
| 6 | 2 | 2 | 4 | 3 | 419 |
| 6 | 4 | 2 | 6 | 3 | 441 |
| 8 | 2 | 1 | 3 | 2 | 457 |
| 8 | 4 | 1 | 3 | 2 | 471 |
| 8 | 8 | 1 | 1 | 1 | 557 |
| 12 | 2 | 1 | 2 | 1 | 520 |
| 12 | 4 | 1 | 1 | 1 | 531 |
| 16 | 2 | 1 | 1 | 1 | not run |

Widening XSU_D to 2 or 4 µm, which releases the start node at a lower vbg, kept the block cycling at ss_cold_low. Shrinking XCB to 0.1 pF still left it cycling at ss_cold_high and ff_rc_high. With both devices at l=6 the bias testbench gave 855 ns at ss_cold_high, which points to a retry, so l=8 leaves a margin of only about 1.3 in kick strength. l=12 and l=16 on both also started at the cold crossings we ran, but cost another 100 to 200 ns at ss.

The enabled operating point does not move. A copy of the testbench that runs .op, with a 0 V source in series with every consumer diode, gives the same figures to five digits before and after.

| figure | tt | ss | ff |
|---|---|---|---|
| vbg (V) | 1.2040 | 1.1997 | 1.1947 |
| VDD - vref (V) | 0.40079 | 0.40046 | 0.39821 |
| i_dac (µA) | 8.5894 | 7.2094 | 10.151 |
| i_rep, i_cp, i_lf, i_wd, i_vreg, each (µA) | 10.111 | 8.4658 | 11.970 |
| supply current (µA) | 108.12 | 86.505 | 129.91 |

## Runs

Each condition is one `signoff sim build/crossings/crossings.toml bias --corner NAME` in its own folder, three at a time, on a copy of 1383a4b in which analog/bias.spice has `l=8` in place of `l=2` on XSU_K and XSU_C and nothing else changed. The "before" start-up times at tt, ss and ff are from the same command on commit 1383a4b, and at ff_hot_low and ss_rc_low from `doc/crossings.md`.

| condition | vbg (V) | DAC current (µA) | start-up before (ns) | start-up after (ns) | swing settling after (ns) |
|---|---|---|---|---|---|
| tt | 1.2040 | 8.589 | 241 | 370 | 482 |
| ss | 1.1997 | 7.209 | 344 | 557 | 621 |
| ff | 1.1947 | 10.151 | 172 | 253 | 329 |
| ss_cold_low | 1.2009 | 7.827 | nan | 404 | 596 |
| ss_cold_high | 1.2029 | 7.829 | nan | 324 | 574 |
| ff_hot_low | 1.1807 | 9.313 | 254 | 380 | 393 |
| ss_rc_low | 1.1945 | 9.551 | 300 | 474 | 400 |
| ff_rc_high | 1.1952 | 7.664 | nan | 453 | 616 |

Start-up is the time from en to the last sample outside 1 % of the final vbg, and swing settling the same for VDD - vref. Before the change the swing settled in 188, 305 and 242 ns at tt, ss and ff.

## Why it is not taken in yet

The start-up is slower everywhere with the weaker kick. At ss the swing takes 621 ns, longer than the sequencer's bias wait of 40 clk_logic cycles (0.5 µs at 80 MHz, the top of the clock range), while at 200 MHz (0.8 µs) it still has room. The model bench measures the bias start from the same circuit (bias_settle_ns), so the model's cold start, the logic bench's parameter files and possibly the bias wait's reset value must follow, with a CI run of their own. The margin in kick strength is also thin (about 1.3). None of that was done in this pass.

## Why CI does not see it

The vcdl, pfd, cp and loopfilter testbenches tie the bias enable to a supply, so they start from the DC operating point. Only the bias testbench steps en, and CI does not run it.
