Design review
=============

Before any circuit was drawn, the plan of Bridl was worked through against the specification by readers who had
no part in it. Each finding below came with a concrete failing case, worked out by hand, and the plan was changed
to remove it. No limit of the
specification was eased. A second reading of the plan added the cases R2-1 to R2-5 at the end of the table.

The last column names the bench or run that covers the finding. Where that bench belongs to a part that is not
built yet, the row says so and names the planned test, and the part stands on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a fixed swing the cell gain scales as the square root of mobility over current. A pair sized for a
       gain of 1.5 at tt falls to about 1.0 at ss, 125 °C and 320 MHz, and the swing decays from P1 to P8.
     - high
     - Pair sized for a gain of at least 1.5 at ss, 125 °C, top band and full fine current. The high gain at ff
       and band 0 goes into the random-jitter estimate.
     - ``vcdl`` bench prints ``swing_ratio_min_pct`` (P8 over P1, every band at both fine ends), target 95.
       Runs at tt in this release. The ss and ff runs come with the corners.
   * - DR2
     - Tail drains and the kit's CMOS stages follow VDD, so 20 mV of ripple gives about 9 ps at tt and 14 ps
       at ss against 8 ps.
     - high
     - Cascoded tails and bias mirrors. Every CMOS stage on the timing path but each output's last inverter
       runs from ``vdd_quiet`` (vreg).
     - Planned ``supply`` bench at 200 MHz at every corner (not built yet, pending), plus one-block ripple runs
       at ss outside CI.
   * - DR3
     - A constant-gm bias gives a current of 1/(μR²). At ss and 125 °C the swing grows to 0.76 V and the
       overlap of bands 14 and 15 drops to 5.2 %.
     - high
     - Bandgap on the kit's PNP. I_0, the swing and the V2I window all come from V_bg and resistor ratios.
     - ``bias`` block bench (V_bg, I_0, Vsw) and the ``vcdl`` bench's ``band_overlap_min_pct``, at tt now.
   * - DR4
     - A chain-driven cell crosses at about 0.9 of its time constant, not ln 2, so the top band misses
       3.125 ns at ss when sized from the textbook law.
     - medium
     - Currents taken from the measured delay table of the line, not from the hand law.
     - ``vcdl`` bench, ``line_delay_min_ns`` at every corner.
   * - DR5
     - Cell 0 switched by the CMOS splitter gives P0 a 22 % steeper edge than P8, which the matched buffers turn
       into about 13 ps of static error at ss.
     - medium
     - Conditioning cell ahead of cell 0.
     - Planned ``spacing`` bench reporting each buffer's delay for P0 and P8 (not built yet, pending). The
       ``loop`` bench's static error includes the effect at tt.
   * - DR6
     - The delay at a fixed code follows κ·C·R, and res_high_po moves by ±14 %. The current range needed is
       4.3:1 against the 3.4:1 planned.
     - high
     - res_high_po for the bias, Vref and V2I resistors, DAC of I_0·(1 + k/5) and 0 to 0.8·I_0 of fine current
       (4.8:1).
     - ``vcdl`` bench at every corner. Crossing runs outside CI are planned with the corners.
   * - DR7
     - Cooling after lock at ss near 312 MHz pins Vctrl at its rail while the snapshot still reads clean, so
       lock stays asserted with 112 ps of error.
     - high
     - Window comparators at 0.45 V and 1.25 V in the loop filter, treated as loss of lock by the controller.
     - Comparators are in ``loopfilter`` and checked in its block bench. The model run and the logic-bench case
       come with the controller and the model (not built yet, pending).
   * - DR8
     - A stopped reference leaves lock high and DN draining Vctrl.
     - medium
     - Watchdog in the detector (own current-starved delay, 7.5 ns) resets it, disables the pump and raises
       ``stall``.
     - ``pfd`` bench prints ``stall_ns``. The logic-bench and model cases come with the controller (pending).
   * - DR9
     - A late P8 at pump release pairs P8 with the reference after next and runs the line to its slow end.
     - medium
     - Pump released only after a "too short" snapshot, through the flip-flop that retimes ``pump_en`` on
       buffered P0.
     - ``loop`` bench starts with P8 early and the pump held off for two periods (tt now, every corner with
       ``lock_all``). The logic-bench assertion comes with the controller (pending).
   * - DR10
     - The sampler's setup time shifts every decision by 50 to 120 ps, so a band can pass the range row and
       still fail the check.
     - medium
     - Sampler threshold measured and given to the model, 150 ps of margin at both range ends, slow check 5 %
       inside the slow end.
     - ``sampler`` block bench prints ``sampler_threshold_ps``. At tt it reads -95 ps, so P8 may trail the
       sampler clock by 95 ps and still read high, because the clock stage delays the sampling edge more
       than the setup time. The model must take the measured value with its sign. Model and logic-bench cases
       at 320 MHz and just below 200 MHz come with the model (pending).
   * - DR11
     - Kit flip-flops make the UP and DN overlap about 0.8 ns at ss, so 3 % of pump mismatch gives 24 ps.
     - high
     - Own detector flip-flops (overlap at most 350 ps at ss) and a servoed pump (ΔI/I at most 1.5 % over
       0.4 to 1.3 V).
     - ``pfd`` bench (``overlap_ps``) and ``cp`` bench (``cp_mismatch_pct``) as rows of the project's own
       configuration at tt. Every corner comes with the corners.
   * - DR12
     - Two buffer inputs on every node push C_node to 150 fF, or break the mismatch budget at 100 fF.
     - medium
     - One buffer input a node, the sampler clocked from a CMOS stage after the P0 buffer, dummy gates on the
       other buffers, C_node of 130 fF.
     - Planned mismatch runs of ``delay_cell`` and ``outbuf`` and the 20-sample ``spacing`` bench (not built
       yet, pending).
   * - R2-1
     - A 200 ps phase step of the reference is corrected in one period whatever the loop gain, so a model with
       half the pump current still agrees within 20 %.
     - high
     - The compare bench steps the reference period lastingly (4.0 to 4.2 ns), so the error decays only
       through the loop.
     - Planned ``compare`` bench (not built yet, pending). The rule is written into its pending entry.
   * - R2-2
     - With the search at 0.4·I_0 of fine current, a 12 °C drift can make the search pick a top band that then
       fails its own slow check, although the band below would lock.
     - medium
     - Band search at a mid preset of 0.55·I_0 of fine current.
     - The loop filter's mid preset is set to 0.55·I_0. The logic-bench case comes with the controller
       (pending).
   * - R2-3
     - A band 0 that just reaches 5.15 ns passes the range row, yet at 200 MHz the slow check fails, or lock
       needs Vctrl below the 0.45 V comparator.
     - medium
     - Slow-end design target raised to 5.35 ns at every corner and crossing.
     - ``vcdl`` bench ``line_delay_max_ns`` against the 5.35 ns design target (the locked row stays at
       5.0 ns).
   * - R2-4
     - The range and supply benches took ``vbn_f`` from a quiet bench source and so left out the V2I and its
       mirror.
     - medium
     - The ``vcdl`` bench includes the loop filter and the coarse DAC and sets the fine ends through Vctrl on
       the loop capacitor. The supply bench will do the same, and the V2I gets a share of the DJ budget.
     - ``vcdl`` bench. The ``supply`` bench is planned (pending).
   * - R2-5
     - With enable low the bias and the regulator are off, so a logic clock taken from the reference buffer
       stops, and the controller can't start the bias or take register writes.
     - high
     - The enable pin drives the bias directly, and ``div4`` takes ``ref_in`` through its own inverters on VDD,
       so ``clk_logic`` runs whenever the reference does.
     - ``div4`` block bench and the ``loop`` bench (``clk_logic`` runs with the bias starting). The cold-start
       case comes with the controller (pending).
