# Lane with the transmitter half a UI off

`make lane-shift` runs the typ lane with the transmitter placed 0.5 UI early, so the data
clock samples at the bit boundaries instead of the pulse peaks. The run of commit 66d708f
(`LANE_SHIFT_UI=0.5 signoff sim signoff/teal.toml lane --corner typ`) made the same settle,
map and calibration runs as the normal lane, with the same stalls and reruns, and then its lane
run stalled twice, at 13.08 ns and, with the 4 ps step, at 21.57 ns. The raw file up to the
second stall was measured by hand with the lane's own measurements over 9 to 21.5 ns, against
the CI run of the same commit without the shift:

| Figure, 9 to 21.5 ns | No shift | Shifted 0.5 UI |
|---|---|---|
| sampling offset against the arriving pulse peaks (UI) | +0.025 | -0.475 (+0.525) |
| drift of the sampling instant (UI) | 0.098 | 0.101 |
| eye height at the sampling instants (mV) | +270 | -120 |
| wrong decisions at the sampling instants | 0 of 125 | 30 of 125 |

The offset moves by 0.50 UI and the eye at the sampling instants closes, as it must. The lane
comparison itself starts later than the stall, so this run has no PRBS error count. The offset
measurement of the lane took its lock points from the calibration until then, which do not
move with the transmitter, so the lane now measures the offset against the instants where the
pulse peaks really arrive; without a shift the two are the same.
