# Pump: sink pair opened both switches at each edge

With the switch lines driven by matched inverter chains, the source pair overlapped at its edges but the sink pair did not. Both NMOS switches were off for part of each edge, the sink kept pulling charge off sink_drain, and that charge came back out of vctrl when the next switch closed. The charge a cycle with coincident pulses was -3.1 fC at 0.85 V. Skewing the drivers (fast fall on the up lines, fast rise on the dn lines) did not help, because the slow edges of the skewed drivers could not finish within a 150 ps pulse (up_high reached 0.46 V). The fix is in the note on the overlap taps.
