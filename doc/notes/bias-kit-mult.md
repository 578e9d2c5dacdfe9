# Kit devices ignore mult= for current

A first look at the native follower with `mult=40` on a 10 um device gave 1.1 mA where 40 times that was expected, so the follower looked hopeless. The kit's MOSFET subcircuits take `mult` only into their mismatch terms and pass no multiplier to the inner device, and the PNP subcircuit does the same. We size with `w` and `nf` instead, and the eight PNPs of the bandgap ratio are eight instances. The check was a plain ngspice deck at tt comparing `mult=40`, `m=40` and a single device (`m=` does multiply). Any block that counts on `mult=` for current is off by that factor.
