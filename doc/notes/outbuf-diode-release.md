# outbuf: slow release of the diode loads

After the headroom fix, the summing node still rose late. The diode-connected PMOS on the side that turns off lets go slowly, because its current falls as 1/(1 + t/tau)^2 while the node charges from its own decaying current, so the pull-down mirror kept sinking half its current 300 ps after the crossing.

Three remedies made it worse or did not pay: cross-coupled PMOS beside the diodes (0.8 to 1.3 of the diode width) added hysteresis and 120 to 230 ps, 9 to 14 fF feed-forward capacitors from the first stage added about 20 ps, and NMOS bleed currents on the diode nodes saved about 45 ps for 15 uA more. What worked was a common load resistor that lowers the first-stage common mode by 0.1 V, which allows 0.15 um regular PMOS diodes in place of the slower 0.35 um low-Vt ones, and a 1.5x pull-up mirror for the rising edge. The rising delay went from about 700 ps to 464 ps at tt. The falling edge stays slow (790 ps), which is acceptable because only rising edges are timing edges.
