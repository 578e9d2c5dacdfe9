# vreg rejection below target in the first cut

The first vreg had 20 dB of vdd rejection at DC and 15.3 dB at 10 MHz in an AC run at tt with a 1.25 kOhm load. The replica loop should cancel the follower's drain sensitivity at low frequency, but its loop gain was only about 11. At 10 MHz the gate is filtered, so the main follower's own gds/gm (about 0.15 at L = 0.5 um) sets the floor. Longer amplifier devices, a wider amplifier load and a 5 pF gate capacitor brought the vreg testbench figure to 16.8 dB at tt, 15.6 dB at ss and 18.1 dB at ff. A native cascode on the follower drain, with its gate filtered from vdd, was tried in the AC run and dropped, because it cost 0.3 V of headroom and pushed the follower into triode. A larger decoupling capacitor helps little, because the follower's gm (19 mS) dominates its admittance at 10 MHz.
