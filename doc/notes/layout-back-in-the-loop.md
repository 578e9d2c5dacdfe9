# The extracted line in the IP's benches

Each item was seen in a run of one bench at one corner with `signoff sim signoff/bridl.toml BENCH --corner
CORNER` (or signoff/vcdl.toml for the drawn spacing row) once the line's cell took the layout key and
the project's extraction (build/layout/vcdl.spice, written by layout/vcdl.py).

- Simulation cost: the sign-off's own extraction keeps one instance a finger, 871 in all, and a spacing run
  cost 1.9 times the schematic's a time point. The project's extraction is the same Magic extraction with
  parallel fingers merged into one instance with m and their mean junction areas: 331 instances. A
  kit nfet with m=8 carries exactly eight times the current of one (ngspice, tt, 1 V drain, 0.8 V
  gate), where one device of nf=8 carried 9 % more, so fingers are not merged into nf. The vcdl bench
  at ss took 525 s of CPU alone against 669 s for the schematic in the last CI run.
- vcdl bench, P8's buffered edge: the window after node 8 ended 2 ns later, and the drawn buffer takes
  2.4 ns at ss (a run at band 8, 0.85 V, 250 MHz). A 3 ns window served the trials; it is not committed,
  since the IP's configuration still runs the schematic line.
- spacing bench, buffer delay: the node crossing was looked for half a period before the buffered edge,
  which the drawn buffers exceed. It is looked for a whole period before.
- model bench, lock deck: the fourth P8 edge still moved by 19.7 ps a period at tt against the 10 ps
  that the deck accepts. Reading the seventh served the trials; it is not committed, for the same reason.
- model bench, kit inverter: the detector and sampler decks drive P0 through a kit inv_8, which the
  flat line no longer brings. The kit's library is included when the netlist lacks it, in the model
  and noise decks and in the spacing bench.
- noise script: its sources and sensitivities need the line's cells, which the flat line does not
  have. It runs the schematic line, with each node's extracted capacitance lumped to ground, so the
  random jitter figure stays an estimate, now of the drawn line's node loads.
- Node MIM and band overlap: the table in doc/notes/layout-node-parasitics.md. A smaller MIM broke the
  band overlap or the swing ratio at ss, or the spacing bench's lock at tt, so the MIM stays at 73 fF.
- Start bands: with the 73 fF MIM on the extracted line, the model's search picks band 4 at tt, 6 at ss and 1
  at ff (against 1, 4 and 0 on the schematic), read from the drawn line's parameters of
  `signoff sim signoff/bridl.toml model`. In those bands the drawn spacing bench found no lock: at ss in band 6
  the line lost its pulse at P8 at 1.04 and 1.06 V and P8 - P0 - T turned over at -118 ps, and at tt in band 4
  it turned over at -9.6 ps near 0.86 V. The nodes do not settle within a half period, which is the
  duty-cycle growth already on the pending list, and the heavier drawn nodes make it fatal there.
- Supply: the supply bench at ss gave 33.1 ps of deterministic jitter on a trial line with a 14 fF MIM,
  against 18.2 ps on the schematic, because less of the node's capacitance was referred to vdd.

Outcome of the first attempt: no node MIM held every row on the extracted line, and the IP's configuration kept
the schematic line.

Second attempt: with a 20 fF MIM, the DAC current at 13/16 (doc/notes/layout-node-parasitics.md) and the node
tracks apart (doc/notes/layout-node-coupling.md), the vcdl and model benches held on the extracted line at every
corner, and signoff/bridl.toml now lists the drawn line as its cell with the layout key. What changed in the
benches for it:

- vcdl bench: the run ends at least 3 ns after node 8, so the drawn buffer's edge falls inside it.
- model bench, lock deck: the seventh P8 rise is read. The lock point is taken in the band whose 4 ns point lies
  nearest mid range, where the settled law times 0.75 (was 0.85) gives 4 ns, since the drawn line clocked at
  4 ns runs at about 0.75 of its settled delay. With 0.85 the deck sat 8 to 12 % fast, and the step to the
  line's own period grew with the period slope.
- noise script: the pre-run is clocked at a fixed 4 ns, so its first correction moves vctrl along the table's
  slope times (1 - period slope), as the model's loop gain does. Along the table's slope alone it took two
  corrections at ff.
- start bands 2, 5 and 0 at tt, ss and ff, from the model's search on the new parameter files.
- noise script, slow nodes: at tt the reference buffer's inner node ref_bar rolled off early at the DC trip point
  and was taken as a slow node, but it switches rail to rail in the clean run, and the DC step moved it by only
  0.09 mV, which stopped the bench. Only nodes that swing less than 0.1 V in the clean run are taken
  quasi-statically now.
- vcdl and spacing benches, run ends: the second conditioning cell puts P0 one more stage behind the reference
  edge. The vcdl bench then missed node 8's swing window at ss (swing ratio unmeasured), and 17 of 20 mismatch
  samples found P8 after the end of the run near lock. The vcdl run now lasts 1.4 times the predicted delay
  before its tail (was 1.25) and the spacing run 4.5 ns after its wavefront (was 3.5 ns); at the fourth P8 rise
  the lock deck still moved by 66 ps at tt and 268 ps at ff on this layout, so it keeps the seventh.

## The schematic without wire loads

Seen: the clean-clone CI of 1743268 failed. With the drawn leaves' wire loads gone, the schematic line's
range_long at ff fell from 5.740 to 5.591 ns, and the model bench at ff found no lock at 200 MHz
(cal_fail), so bandwidth_low, bandwidth_high and lock_time had no value there.

Cause: each line node lost the 5 fF wire load it carried, and at ff the band 0 slow end sits close to
what the controller's slow check needs at 200 MHz.

Fix: the node MIM grew from 73 fF (5.9 um) to 79 fF (6.1 um) in the schematic and the layout. On that
schematic, `signoff sim signoff/bridl.toml model --corner ff` gives 4.66 to 5.15 MHz and 3.62 us, and the
vcdl bench gives 5.747 ns of range_long at ff and 11.10 % of band overlap at ss. The whole CI was not run
again on this change.
