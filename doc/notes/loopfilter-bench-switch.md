# Loop filter testbench read 1.4 MHz of V-to-I bandwidth

The first testbench held vctrl through an ngspice voltage-controlled switch (S element). The switch was closed in the DC operating point, but the AC runs treated it as open, so the AC input reached vctrl through the 10 TOhm off resistance and the bandwidth read 1.4 MHz. The switch is now a smooth conductance made with a B source (10 Ohm when on), which holds in DC, AC and transient runs. Two control-language traps were met in the same testbench. A `<` inside `let` is taken as a redirection (use `lt`), and `{vdd}` is not expanded in `.control` (use `v(vdd)[0]`).
