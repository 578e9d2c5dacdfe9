# Sampler testbench lost its vectors between runs

The first run of the sampler testbench printed `sampler_threshold_ps = nan` with errors such as `&half: no such variable` and `RHS "middle" invalid`.

Each `tran` after a `reset` opens a new plot, and a vector made with `let` after a run belongs to that run's plot and is out of sight after the next one. The bisection kept its bracket, the threshold crossing and the loop counter in such vectors, so the loop stopped after one step and the figure fell back to nan, as it should for a failed search.

The fix is to create every vector the search carries from run to run before the first `tran`. They then live in the const plot, and a later `let` updates them in place. Measures are still taken in each run's own plot, so a failed measure leaves no stale value behind.
