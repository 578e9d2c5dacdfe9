# Fine current 2.5 times too large in the first closed loop

The first transistor loop trial at tt started with P8 1.7 ns early in band 2 at the fast preset and pulled in far
faster than the 3.3 MHz design allows. The loop filter's fine diode was a 3.2/1 um device while each delay cell's
fine tail is 8/1 um, so every cell mirrored 2.5 times the V-to-I current. That widened the fine range to about
2 I_0 and raised the loop gain by the same factor.

Fix: the diode is now the cell's own 8/1 um device under a cascode on vcasc, so the mirror is 1:1. With it the
vcdl bench gives a band overlap of 12.6 % at tt and the loop settles from 514 ps in 42 cycles (loop bench, tt,
schematic).
