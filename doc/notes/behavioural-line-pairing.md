# Behavioural loop ran away from lock

The first run of the behavioural loop (`make loop-behavioural`) drove Vctrl below ground instead of locking.
The line in that deck was 1.72 ns long at the fast preset, not the intended 3.6 ns, because the stage
conductance had the ln 2 factor applied twice. P8 then arrived 2.3 ns early, more than half a period, so the
detector paired it with the previous reference edge, read it as late, pumped UP and ran the line shorter still.

Fix: the stage conductance is now 0.69·C/(t·I_0), which gives 3.6 ns at 1.3 V in band 0 and an initial error of
about -615 ps. The run then settles to within a few ps of zero. The case is the one the pull-in rule guards
against: the loop only pairs the right edges while |error| stays below half a period.
