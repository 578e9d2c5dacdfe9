# Output current ripple at 10 MHz

With 20 mV of 10 MHz on vdd, an output current moved by 0.12 % in an AC run at tt, though the DC figure was 0.002 %. The mirror gate (pgate) has about 1.6 pF of gate capacitance to vdd, so every few femtofarads from pgate to vss shift the mirror Vsg by a visible fraction of the ripple. The capacitance to vss came from the error amplifier's gate-drain capacitance and the wire load, and a second path was the drain-to-well capacitance of each output cascode, whose well was tied to vdd. The fixes were:

- every PMOS cascode sits in its own well tied to its source,
- the amplifier pair has NMOS cascodes (gate on ncasc), which keep its gate-drain capacitance off pgate,
- a 0.8 pF MIM holds pcasc to vdd,
- pgate is to be routed between vdd shields, and its wire load in the schematic goes to vdd.

The ripple is now 0.046 % at 10 MHz in the same AC run. With the 10 fF pgate wire load to vss instead, it is 0.19 %, so the shield is a layout requirement. A 1.8 pF MIM from pgate to vdd was also tried. It helped, but the start-up at tt grew from 257 ns to 422 ns, too close to the 0.5 us budget, so we left it out.
