# Replica: vbp range beyond a plain follower

With 6/0.35 loads, vbp has to span about 0.5 V (ss, top band) to 1.24 V (ff, band 0). An NMOS follower of nfet_01v8 or nfet_01v8_lvt loses 0.55 to 0.85 V, so its gate would have to rise above vdd at the top of that range.

The loads are now 12/0.35, which moves the range to 0.83 to 1.33 V, and the follower is a native device. The first native follower (40/0.5) had a Vgs of about -0.15 V, which left the amplifier output only 0.19 V above its tail at ss and the top band. The loop gain fell to 21 dB there and the swing was 14 mV short.

Fix: the native follower is 24/0.6. The longer channel raises its Vgs to about +0.15 V, so the amplifier output stays about 0.5 V above its tail at ss and the top band, and 0.3 V below vdd at ff and band 0. A first amplifier with a 2/2 PMOS mirror also starved at ss and 125 C (68 mV swing error), and the mirror is now 4/1.
