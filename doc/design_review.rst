Design review
=============

Before any circuit was drawn, the plan of Bridl was worked through against the specification by readers who had
no part in it. Each finding below came with a concrete failing case, worked out by hand, and the plan was changed
to remove it. No limit of the
specification was eased. A second reading of the plan added the cases R2-1 to R2-5, and the review of the first closed loop
on transistors added RL1 to RL7 at the end of the table.

The last column names the bench or run that covers the finding, with its figure. The figures are from the
clean-clone CI run of commit 4769267 on the schematic, or from the runs that the README's results table names. A finding whose
figure is not met yet stands on the pending list (``signoff/pending``). The rows DL1 to DL5 cite runs on the extracted
line, most of them the clean-clone CI runs of commits 484bf63 and aaf498c, FL1 and FL2 the controller's flow, and CR1 to CR3 the crossings of the specification's ranges.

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
     - ``vcdl`` bench ``swing_ratio_min_pct`` (P8 over P1, every band at both fine ends) at every corner: 98.09,
       97.57 and 98.66 % at tt, ss and ff (schematic, 2026-12-21), against the 95 % target.
   * - DR2
     - Tail drains and the kit's CMOS stages follow VDD, so 20 mV of ripple gives about 9 ps at tt and 14 ps
       at ss against 8 ps.
     - high
     - Cascoded tails and bias mirrors. Every CMOS stage on the timing path but each output's last inverter
       runs from ``vdd_quiet`` (vreg).
     - ``supply`` bench at 200 MHz at every corner: 13.5, 18.2 and 12.2 ps against 8 ps, not met. The split by
       block at ss (``make supply-split``) puts 12.9 ps on the replica's vbp and 4.2 ps on the uncascoded coarse DAC
       units. A first attempt in a copy of the design reached 6.3, 6.9 and 4.6 ps but was not taken in
       (doc/notes/jitter-attempt-1.md).
   * - DR3
     - A constant-gm bias gives a current of 1/(μR²). At ss and 125 °C the swing grows to 0.76 V and the
       overlap of bands 14 and 15 drops to 5.2 %.
     - high
     - Bandgap on the kit's PNP. I_0, the swing and the V2I window all come from V_bg and resistor ratios.
     - ``bias`` block bench (V_bg, I_0, Vsw) and the ``vcdl`` bench's ``band_overlap_min_pct`` at every corner:
       11.68, 11.10 and 12.48 % at tt, ss and ff.
   * - DR4
     - A chain-driven cell crosses at about 0.9 of its time constant, not ln 2, so the top band misses
       3.125 ns at ss when sized from the textbook law.
     - medium
     - Currents taken from the measured delay table of the line, not from the hand law.
     - ``vcdl`` bench ``line_delay_min_ns`` at every corner: 1.802, 2.309 and 1.409 ns against 3.125 ns.
   * - DR5
     - Cell 0 switched by the CMOS splitter gives P0 a 22 % steeper edge than P8, which the matched buffers turn
       into about 13 ps of static error at ss.
     - medium
     - Conditioning cell ahead of cell 0.
     - ``spacing`` bench without mismatch at every corner: 5.09, 11.8 and 19.7 ps, which includes the P0 and P8
       buffers' difference.
   * - DR6
     - The delay at a fixed code follows κ·C·R, and res_high_po moves by ±14 %. The current range needed is
       4.3:1 against the 3.4:1 planned.
     - high
     - res_high_po for the bias, Vref and V2I resistors, DAC of I_0·(1 + k/5) and 0 to 0.8·I_0 of fine current
       (4.8:1).
     - ``vcdl`` bench at every corner (slow ends 7.43, 9.85 and 5.74 ns, fast ends 1.80, 2.31 and 1.41 ns).
       The DAC was built as I_0·(1 + k/4), not k/5, so that band 0 stays above 5 ns at ff at 200 MHz. Crossing runs
       are still open.
   * - DR7
     - Cooling after lock at ss near 312 MHz pins Vctrl at its rail while the snapshot still reads clean, so
       lock stays asserted with 112 ps of error.
     - high
     - Window comparators at 0.45 V and 1.25 V in the loop filter, treated as loss of lock by the controller.
     - ``logic`` bench cases ``drift_ss_312_cooling``, ``rail_low_tt`` and ``rail_high_tt``: a drift after lock that
       carries Vctrl to a rail is a loss of lock, and the loop relocks inside the lock-time row (0 failures in 40
       cases, model).
   * - DR8
     - A stopped reference leaves lock high and DN draining Vctrl.
     - medium
     - Watchdog in the detector (own current-starved delay, 7.5 ns) resets it, disables the pump and raises
       ``stall``.
     - ``pfd`` bench prints ``stall_ns`` (7.94, 9.84 and 5.97 ns at tt, ss and ff). The ``logic`` bench cases
       ``stopped_reference_*`` drop lock on stall and relock once the reference returns.
   * - DR9
     - A late P8 at pump release pairs P8 with the reference after next and runs the line to its slow end.
     - medium
     - Pump released only after a "too short" snapshot, through the flip-flop that retimes ``pump_en`` on
       buffered P0.
     - ``logic`` bench case ``late_release_tt_320`` (the pump is enabled only after a "too short" snapshot), and the ``loop`` bench,
       where the controller releases the pump with P8 460, 268 and 875 ps early at tt, ss and ff.
   * - DR10
     - The sampler's setup time shifts every decision by 50 to 120 ps, so a band can pass the range row and
       still fail the check.
     - medium
     - Sampler threshold measured and given to the model, 150 ps of margin at both range ends, slow check 5 %
       inside the slow end.
     - The model bench measures the sampler threshold with its sign at each corner (95.5 ps at tt, 83.9 ps at
       ff), and the ``logic`` bench checks both range ends with it (cases ``sampler_window_*``). The slow preset was
       lowered to about 0.475 V, so that the slow check holds at ff at 199 MHz (doc/notes/loopfilter-slow-preset.md).
   * - DR11
     - Kit flip-flops make the UP and DN overlap about 0.8 ns at ss, so 3 % of pump mismatch gives 24 ps.
     - high
     - Own detector flip-flops (overlap at most 350 ps at ss) and a servoed pump (ΔI/I at most 1.5 % over
       0.4 to 1.3 V).
     - ``pfd`` bench ``overlap_ps`` at every corner: 216.9, 251.3 and 187.4 ps against 350 ps. ``cp`` bench
       ``cp_mismatch_pct``: 0.014, 0.012 and 0.019 % against 1.5 %.
   * - DR12
     - Two buffer inputs on every node push C_node to 150 fF, or break the mismatch budget at 100 fF.
     - medium
     - One buffer input a node, the sampler clocked from a CMOS stage after the P0 buffer, dummy gates on the
       other buffers, C_node of 130 fF.
     - Line mismatch deck (``make spacing-mismatch``): 16.4 ps sigma a cell and 12.9 ps a buffer at tt against
       3.5 and 3 ps. The 20-sample ``spacing`` bench misses its row (17 samples at 22.0 to 87.2 ps, 3 with no lock
       point).
   * - R2-1
     - A 200 ps phase step of the reference is corrected in one period whatever the loop gain, so a model with
       half the pump current still agrees within 20 %.
     - high
     - The compare bench steps the reference period lastingly (4.0 to 4.2 ns), so the error decays only
       through the loop.
     - ``compare`` bench with the lasting 4.0 to 4.2 ns step in both runs: settling time error 35.9, 2.79 and
       131 % at tt, ss and ff, wave error 9.39, 5.03 and 20.23 %. Not met at tt and ff, where the transistor loop
       corrects faster than the model (doc/notes/compare-ff-faster-transistors.md).
   * - R2-2
     - With the search at 0.4·I_0 of fine current, a 12 °C drift can make the search pick a top band that then
       fails its own slow check, although the band below would lock.
     - medium
     - Band search at a mid preset of 0.55·I_0 of fine current.
     - ``logic`` bench cases ``search_drift_tt_320``, ``search_drift_ss_320`` and ``search_drift_ff_320``, with the
       search at the mid preset (model).
   * - R2-3
     - A band 0 that just reaches 5.15 ns passes the range row, yet at 200 MHz the slow check fails, or lock
       needs Vctrl below the 0.45 V comparator.
     - medium
     - Slow-end design target raised to 5.35 ns at every corner and crossing.
     - ``vcdl`` bench ``line_delay_max_ns`` against the 5.35 ns design target: 7.43, 9.85 and 5.74 ns at tt,
       ss and ff. The locked row stays at 5.0 ns.
   * - R2-4
     - The range and supply benches took ``vbn_f`` from a quiet bench source and so left out the V2I and its
       mirror.
     - medium
     - The ``vcdl`` bench includes the loop filter and the coarse DAC and sets the fine ends through Vctrl on
       the loop capacitor. The supply bench will do the same, and the V2I gets a share of the DJ budget.
     - ``vcdl`` bench, and the ``supply`` bench with Vctrl floating on its capacitor, whose split gives the V2I
       0.7 ps at ss.
   * - R2-5
     - With enable low the bias and the regulator are off, so a logic clock taken from the reference buffer
       stops, and the controller can't start the bias or take register writes.
     - high
     - The enable pin drives the bias directly, and ``div4`` takes ``ref_in`` through its own inverters on VDD,
       so ``clk_logic`` runs whenever the reference does.
     - ``div4`` block bench, the ``loop`` bench (``clk_logic`` at a quarter of the reference), and the ``logic``
       bench's cold starts at 200, 250 and 320 MHz from enable.
   * - RL1
     - A 30-sample mismatch run of the first output buffer gave 23 ps sigma of delay against 3 ps, because its
       summing node slewed on currents from short mirrors.
     - high
     - Buffer rebuilt on resistor-loaded differential stages with a shared tail bias (``outbuf_bias``), dummy
       buffer loads on the end cells.
     - ``spacing`` bench, nominal at every corner (5.09, 11.8 and 19.7 ps) and 20 mismatch samples at tt
       (17 at 22.0 to 87.2 ps, 3 with no lock point). The line mismatch deck gives 12.9 ps sigma a buffer, down from
       23 ps, and 16.4 ps a cell. The row stays open.
   * - RL2
     - The loop bench chose its start band from the supply voltage.
     - medium
     - The loop and compare benches load the start band through the controller's band override. The band is
       the one the model's search picks at the corner (``benches/start_bands.txt``).
     - ``logic`` bench cases ``start_band_tt``, ``start_band_ss`` and ``start_band_ff``, and the ``loop`` bench
       with the controller at every corner, locked at tt, ss and ff with 6.82, 0.28 and 10.27 ps of static error.
   * - RL3
     - At an 80 ps step buffered P0's period spread by 18 ps from an ideal source, so edges carried up to
       ±14 ps of numerical error.
     - high
     - Every bench that judges an edge to a few picoseconds takes at most T/200 over its window.
     - ``supply`` bench row ``supply_time_step`` (P0's period spread on a clean supply at the bench's largest
       step): 0.14, 0.19 and 0.23 ps at tt, ss and ff. The loop bench prints ``window_max_step_ps`` (20 ps at 250 MHz).
   * - RL4
     - The pump's dump amplifier can't carry a one-sided pulse, so the charge a pulse is not I·t.
     - medium
     - The charge a cycle against pulse width is measured from the detector's own pulses and given to the model.
     - ``cp`` bench one-sided trains of 0.1 to 2 ns at every corner, and the model bench's charge ratios from the
       detector's own pulses. The pump's input stage was also rebuilt so that its charge grows by about I per ps of
       width at every corner (0.8 to 1.2 near the overlap, doc/notes/pump-input-stage.md).
   * - RL5
     - Node 8 kept 94.1 % of node 1's swing at ss.
     - medium
     - The bias's swing reference was mended, and the vcdl bench now clocks each run at its own line delay, so
       the low level is read after a settled half period. The 94.1 % came partly from the bench reading the
       level too early.
     - ``vcdl`` bench ``swing_ratio_min_pct`` at every corner: 98.09, 97.57 and 98.66 %.
   * - RL6
     - Lock was shown on transistors at 250 MHz only.
     - medium
     - None in the design. ``make loop-range`` runs the transistor loop with the controller at 200 MHz at ff
       and 320 MHz at ss.
     - ``make loop-range``. On the earlier design 200 MHz at ff ended in cal_fail. Neither end has run on this
       design, so the finding stays open (pending ``loop_range``).
   * - RL7
     - The loop bench at ff ran past its 30-minute limit in CI.
     - high
     - The loop bench starts in the model's band with the controller, stops once its window is measured, and
       every bench is held under half its limit in CPU time.
     - CPU times of every bench at every corner in the closing note of the issue; loop bench 823, 799
       and 964 s of CPU at tt, ss and ff in that CI run against its 35-minute limit.
   * - DL1
     - The drawn line's nodes carry about 60 fF of wiring and contact capacitance against the schematic's 5 fF
       estimate; the first layout gave 114 fF.
     - high
     - The pair, the loads, the cascode and the node MIM share one row and channel, the buffer's first pair
       sits by the node's link, and short devices sit at their channel. The node MIM is cut to 20 fF, and the
       coarse current to 13/16 so that the top bands at ss sit nearer 320 MHz and overlap.
     - ``vcdl`` bench on the extracted line at every corner: band overlap 13.11, 15.01 and 13.41 % and swing
       ratio 99.50, 99.57 and 99.76 % at tt, ss and ff (clean-clone CI run of 484bf63); trials in
       doc/notes/layout-node-parasitics.md.
   * - DL2
     - The drawn line must match its schematic and pass both DRC decks, and its buffers must reach their
       pins alike.
     - high
     - Layout by script from Magic's kit devices, one column a stage, with the same tracks, jogs and links in
       every column; wire loads dropped from the drawn leaves.
     - ``signoff run signoff/vcdl.toml``: DRC zero in KLayout and Magic, LVS match, ``drawn_spacing_error``
       at every corner; the fault ``crossed_buffer_inputs`` must fail LVS.
   * - DL3
     - The drawn buffers take 2.4 ns at ss from node to phase, against 1.65 ns on the schematic, because
       their inner nodes carry 11 to 26 fF instead of 1 to 2 fF.
     - medium
     - None in the buffer yet. The vcdl and spacing benches' windows now allow for it.
     - A run of the drawn line at ss, band 8, 0.85 V, 250 MHz (doc/notes/layout-back-in-the-loop.md); pending
       ``outbuf_delay``.
   * - DL4
     - With the halves of each node on neighbouring channel tracks (13.6 fF) and vbp beside one half only, the
       drawn line's delay followed the clock period at 0.8 to 1.4 ns/ns at 4 ns, and the model's lock deck
       could not find the delay at the line's own period.
     - high
     - vdd's track between the bias rails and the node tracks, and the channel order in_n, out_n, tail,
       out_p, in_p.
     - The model bench's lock deck at every corner (period slope 0.3065, 0.2275 and 0.3305 ns/ns at tt, ss and
       ff in the clean-clone CI run of aaf498c, doc/notes/layout-node-coupling.md).
   * - DL5
     - Node 0 was driven by cell 0, whose input came from the conditioning cell with the reference buffer's full
       swing, so it swung about 12 % more than the other nodes, and the drawn P0 buffer, which takes about
       2.1 ns at tt, ran 24 ps behind buffer 8. P1 to P7 read 10 to 26 ps early.
     - medium
     - A second conditioning cell, with a spare buffer on its node, so that cell 0 gets a line node's input and
       buffer 0 a switching neighbour. Buffer 0's lag fell to 17, 7 and 7 ps at tt, ss and ff. P1 to P5 still
       read 15 to 21 ps early, since the node swing falls along the whole line.
     - ``spacing`` bench without mismatch on the extracted line at every corner (21.31, 20.17 and 18.82 ps in the
       clean-clone CI run of 484bf63); pending ``line_swing_gradient``.
   * - FL1
     - In the controller's flow, ``stall`` clears ``lock`` and status bit 0 without a clock. With a 2 ns bound
       from the port and the outputs' external delays subtracted by OpenSTA, the path to ``lock`` was asked for
       -4.25 ns and the path to ``reg_rdata[0]`` missed by 0.18 ns through the read mux.
     - medium
     - The asynchronous inputs take their input delay on ``clk_logic`` itself, ``stall`` to ``lock`` gets 2 ns
       on top of the output delay, and ``stall`` to ``reg_rdata[0]`` the read mux's 4.5 ns of a register input.
     - ``flow`` bench, ``setup_slack_ns`` and ``hold_slack_ns`` over the slow and fast corners
       (doc/notes/flow-stall-bounds.md).
   * - FL2
     - The clock tree builder left one leaf driving 19 registers against the SDC's fanout limit of 16, and its
       cluster settings did not change that at 99 sinks.
     - low
     - A fanout limit of 10 while the tree is built, 16 again afterwards.
     - ``flow`` bench, ``violations`` after routing (doc/notes/flow-clock-leaf-fanout.md).
   * - CR1
     - At -40 °C with high resistors (ss at 1.71 and 1.89 V, ff with high passives) the bias does not start
       after enable: vbg cycles between about 0.5 and 1.7 V every 110 to 120 ns, although the enabled
       operating point holds at 1.20 V. Every other bench holds enable high, so CI does not see it.
     - high
     - None yet. The strong start-up kick overshoots the core and the error amplifier then drives it to zero.
       A kick a quarter as strong starts at every condition in a copy, but settles the swing in 621 ns at ss,
       beyond the sequencer's 0.5 us bias wait.
     - ``make crossings`` (commit 9d3583f, doc/crossings.md, doc/notes/crossings-bias-cold-startup.md);
       pending ``crossing_bias_startup``.
   * - CR2
     - At ss and -40 °C the drawn output buffers stop toggling at 320 MHz while the line's nodes switch, so the
       vcdl bench has no figure there; at 250 MHz the buffer rises in 2.36 ns and falls in 3.29 ns.
     - high
     - None yet. It is the drawn buffer's delay of DL3 at its worst corner.
     - ``make crossings`` (doc/notes/crossings-vcdl-buffers-cold.md); pending ``crossing_buffer_cold``.
   * - CR3
     - At ss, -40 °C and 1.71 V the loop filter's mid preset ends 6.4 mV from its level after 320 ns.
     - low
     - None yet.
     - ``make crossings`` (doc/notes/crossings-loopfilter-preset-cold.md); pending ``crossing_preset_cold``.
