# Spacing bench: P8 - P0 still moves after the sixth wavefront

## What was seen

The spacing bench reads its figures on the sixth wavefront of a run that starts from the operating point,
and checks that P0's period moves by less than 1 ps around it. P8 - P0 keeps moving for much longer than
that. We ran mismatch sample 1 at tt (fe9be95's deck and netlist, band 1, T/200 throughout) at the
vctrl where the CI run's search ended, and read every wavefront up to the fifteenth:

| wavefront | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| P8 - P0 - T (ps) at 1.01615 V | 11.9 | 0.84 | -0.82 | -0.80 | -0.08 | 0.88 | 1.66 | 1.54 | 1.37 | 1.22 | 1.04 | 0.86 |

The sixth wavefront gives -0.82 ps, the value that ended the CI search, and four wavefronts later the
same run reads 1.66 ps. The swing is about 2.5 ps with a period of several tens of nanoseconds, and it is
still going at the fifteenth wavefront. So the search's 1 ps target holds for the sixth wavefront but not
for the settled line, and P8's share of the spacing figure can be off by up to about 2.5 ps, the other
phases by a part of that.

A second run started at 1.0135 V and stepped to 1.01615 V just after its sixth wavefront read 1.72, 1.26,
0.94 and 0.86 ps on wavefronts 12 to 15, within 0.35 ps of the run above from the sixth period after the
step. After a step of 38 mV (sample 1 from 0.9705 to 1.00903 V, just after the fourth wavefront) the
error rang for about six periods (40.7, 30.6, -10.2, 3.3, 13.6 and 9.0 ps on wavefronts 6 to 11) before
it followed the same slow swing.

## Cause

The line's own bias is settled by then, but the output buffers' bias is not. A rerun of the same case that
also averaged the bias nodes over each period gave:

| wavefront | 4 | 6 | 8 | 10 | 12 | 15 |
|---|---|---|---|---|---|---|
| P8 - P0 - T (ps) | 11.9 | -0.82 | -0.08 | 1.66 | 1.37 | 0.86 |
| buffers' tail bias `xline.buf_bias` (V) | 0.85386 | 0.85305 | 0.85236 | 0.85178 | 0.85130 | 0.85073 |
| vcasc (V) | 1.24792 | 1.24853 | 1.24900 | 1.24937 | 1.24965 | 1.24996 |
| vdd_quiet (V) | 1.37930 | 1.37956 | 1.37984 | 1.38009 | 1.38029 | 1.38054 |

vbp, vbn_c, vbn_f, vref and vbg stay within 0.1 mV from the fourth wavefront on. The buffers' shared tail
bias, which `outbuf_bias` derives from vcasc, falls by 3.1 mV and is still falling by about 0.2 mV a period
at the fifteenth wavefront (a time constant of roughly 50 ns), while vcasc rises by 2 mV and the quiet rail
by 1.2 mV. All three start to move once the buffers switch, a load that the operating point does not
include, and we did not find which of them drives the others. The buffers take about 1.2 ns, so a few mV
on their bias and rail probably move P0's and P8's buffers by slightly different amounts, and P8 - P0
follows. P0's period does not show it, because the drift is far slower than a period.

## Fix

None yet. Reading a later wavefront would need about three time constants (some 40 wavefronts) to settle
to a few tenths of a picosecond, which would multiply the bench's cost, and it would move the figures by up
to the swing. A faster settling buffer bias (in `outbuf_bias`, or a smaller time constant on vcasc) would
fix the bench and the loop alike. Until then the bench should also check P8 - P0 over two or three
wavefronts, not only P0's period, so that a drifting figure is seen.

A search that keeps one transient running and changes vctrl between wavefronts was tried in a copy of the
bench (doc/notes/ci-wall-time.md). It reads the drifting error at ever later wavefronts, so near lock it
chases the swing, and it was not taken.
