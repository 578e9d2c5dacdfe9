# Loop filter V-to-I clamped at 0.2 V

The first DC sweep of the loop filter at tt put the zero of the fine current near 0.2 V instead of 0.40 V. The offset sink had been drawn as one unit with `mult=2`, and the loop capacitor as one plate with `mult=4`. The kit subcircuits ignore `mult=` for current and capacitance (see the note on kit devices and mult), so the sink gave 10 uA and the capacitor 0.6 pF. The sink is now two unit devices and the capacitor four plates, and no device in the block uses `mult=`.
