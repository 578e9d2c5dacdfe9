# vreg settled slowly after enable

The first vreg filtered the main gate with 30 kOhm and 5 pF behind the amplifier, and vdd_quiet reached 1.48 V only 1.5 us after en at tt. The 10 uA amplifier tail slew-limited the gate, and the resistor and capacitor formed a pole-zero pair inside the replica loop that left a slow tail. Doubling the tail to 20 uA still left 1.1 us to come within 1 % of the final value. We removed the resistor, so the gate capacitor is now the amplifier's dominant pole, and the rail settled within 1 % 0.52 us after en at tt. With the wider amplifier load (see the note on the vreg amplifier load) it settles in 0.38 us. The rejection at 10 MHz fell by 0.5 dB in the AC run with a 1.25 kOhm load.
