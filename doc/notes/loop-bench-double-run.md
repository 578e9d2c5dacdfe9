# Loop bench ran its transient twice

The first trials of the loop bench took twice the expected time, and the second `power_mw` read "failed". In
batch mode ngspice runs the deck's `.control` block first, where `run` performs the `.tran`, and then runs the
`.tran` card again on its own. The second pass re-evaluated the `.meas ... param=` line and failed it, which
would have voided the figure.

Fix: the control block ends with `quit` after `wrdata`, so the transient runs once. The `.tran` card stays in the
netlist so that its times can use the deck's parameters.
