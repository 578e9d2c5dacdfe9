# Loop filter reference strings off by a few percent

The first strings gave 1.226 V for the 1.25 V comparator tap and 1.379 V for the 1.30 V preset, and both moved by about 2 % over 1.71 to 1.89 V. The cause is channel-length modulation in the PMOS sources, whose master diodes sit at 0.9 V source-drain while the string tops leave them only 0.5 V. The 10 uA mirror tree now uses L = 4 um (0.8 % over the vdd range), and the string resistors were trimmed at tt for exactly 10 uA of i_bias. The preset source stays at L = 1 um to keep its gate small, so the presets still move by about 1.5 % over the vdd range. Seen in scratch operating-point runs at 1.71, 1.8 and 1.89 V.
