# div4 testbench reported a current from an aborted run

A trial of the div4 testbench with steps of a 500th of the period stopped at 76 ns of the 250 MHz run with "Timestep too small" at the pulse source of ref_in. The ratio measures failed and printed nan, but the average current was still taken over the part of the window that had been simulated and came out as a plausible 16.65 µA.

A measure over a window that runs past the end of the data does not fail in ngspice, so the testbench now compares the last time point with the stop time and prints nan for every figure of a run that ended early. The sampler testbench applies the same check to each of its runs. The normal step of a fiftieth of the period runs to the end at tt, ss and ff.
