# The drawn line's delay followed the clock period

Seen: once the node MIM was cut to 20 fF and the DAC current to 13/16 (doc/notes/layout-node-parasitics.md),
the vcdl bench held every row on the extracted line, but the model bench's lock deck did not. At a fixed vctrl
the drawn line's delay moved with the clock period at 0.46 ns/ns at tt (band 4), 0.58 at ff (band 0) and 0.76 at
ss (band 8), against 0.29 for the schematic of the same cell. In the band nearest mid range it moved at 0.97
(tt) and 1.37 ns/ns (ss), so no delay at the line's own period could be taken from the two runs, and at ff in
band 0 near 0.94 V the delay alternated between 3.92 and 4.82 ns from one period to the next. The nodes reached
only 0.26 to 0.28 V of their 0.4 V differential swing at 4 ns.

Cause: two couplings of the drawn wiring. The two halves of each node ran on neighbouring tracks of the stage's
channel and coupled by 13.6 fF, and the vbp rail ran beside out_n only, so each node coupled to vbp by 6.1 fF on
out_n and 3.5 fF on out_p. The line's transient at 4.0 and 4.2 ns at tt, band 3, 0.893 V, on the extracted
netlist with chosen couplings moved to vdd (each variant one run of the lock deck):

| netlist | node 0 to node 8, slope (ns/ns) | P0 to P8 buffered, slope (ns/ns) |
|---|---|---|
| as drawn | 0.45 | 0.80 |
| halves' coupling moved to vdd | 0.34 | 0.47 |
| couplings between stages moved to vdd | 0.45 | 0.90 |
| each node's coupling to any third net made equal on both halves | 0.40 | 0.55 |
| every coupling of the nodes to a signal net moved to vdd | 0.28 | 0.29 |

Fix: in `layout/vcdl.py` the wide vdd track now runs between the bias rails and the node tracks, and the
channel order is in_n, out_n, tail, out_p, in_p, so the halves no longer run side by side. The halves now couple
by 6.4 fF (their links and stubs), and vbp by 2.03 and 2.02 fF. The same transient then gave 0.25 ns/ns from node 0
to node 8 and 0.26 ns/ns buffered, and `signoff sim signoff/bridl.toml model` on the new extraction gave 0.30, 0.23
and 0.33 ns/ns at tt, ss and ff, with the edges settled to 1 ps at the lock deck's seventh P8 rise. DRC, LVS and
extraction of the re-routed line pass (`signoff run signoff/vcdl.toml --only drc,lvs,pex`).
