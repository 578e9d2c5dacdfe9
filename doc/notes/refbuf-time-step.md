# refbuf: crossing skew moved with the time step

At a fiftieth of the period (80 ps at 250 MHz) the refbuf testbench gave a skew that differed by up to 8 ps from runs with 5, 2 and 1 ps steps, which agreed within 0.1 ps. The pass gate had been tuned on the coarse runs, so it was tuned again on 5 ps runs. The 250 MHz run keeps the 80 ps print step and limits the internal step to 5 ps with the fourth argument of `tran`.
