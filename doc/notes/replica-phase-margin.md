# Replica: no phase margin in the bottom bands

With a fixed 20 uA amplifier tail the replica loop had at most 46° of phase margin at the top of the current range and none at 50 to 95 uA of tail current (loop gain from AC runs with the loop broken at the follower gate, 0.8 pF standing in for the line's load gates). At low current the load leaves triode, and the gain from vbp to the replica low node rises to about 7 at 50 uA, which pushes the crossover past the low-node and follower poles.

Fix: the amplifier tail is an eighth of the split tail (4/1 on vbn_c and 1/1 on vbn_f), so its gm follows the line current and cancels most of that gain change. With 0.8 pF on the amplifier output the loop has a unity-gain frequency of 52 to 62 MHz and 47 to 65° of margin at tt from band 0 to the top band. At ss it is 34 MHz with at least 54°, and at ff 69 to 83 MHz with at least 44°.
