# Loop bench started the slow corner with the wrong phase error

The loop bench releases the pump from the fast preset with P8 early. In band 0, which suits tt and ff, the slow
corner's line is 4.36 ns long at the fast preset, so P8 started 358 ps late. The loop still locked, at
Vctrl = 1.43 V, but that start is the late release that the pull-in rule forbids. Band 2 was then chosen from the
tt table's band ratios, and the first clean-clone CI run showed P8 only 66 ps early, below the 200 ps that the
pull-in row asks for (`lock_pull_in` failed at ss). At the slow corner 250 MHz moves the line delay by less per
band than the 100 MHz tt table suggests.

Fix: the slow corner starts in band 3, which gives P8 266 ps early and locks at Vctrl = 1.07 V with 12.1 ps of
static error (loop bench, ss, schematic, run of `signoff sim` on a copy of the project). The band of each corner
will come from the controller's own search once it is in the loop.
