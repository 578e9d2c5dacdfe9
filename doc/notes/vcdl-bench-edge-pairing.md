# vcdl bench: slowest band paired the wrong edges at ss

The first ss run of the vcdl bench reported line_delay_max_ns = 0.513. The bench took the first P8 edge after the second P0 edge, and at ss in band 0 at 0.4 V the first edge from the operating point needs 10.2 ns from node 0 to node 8, against 8.9 ns for the second edge. The first P8 edge therefore arrived 0.5 ns after the second P0 edge and was paired with it.

The first edge is slower because the line starts from fully settled levels, while later edges start from levels that have had only half a period (5 ns) to settle. At tt in band 0 the difference is 7.71 ns against 6.98 ns.

Fix: the bench pairs the second P0 edge with the second P8 edge and rejects the pair (nan) unless P8 follows P0 within one period. The ss run then gives 8.89 ns for band 0 at 0.4 V.
