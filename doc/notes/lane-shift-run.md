# Lane with the transmitter half a UI off

`make lane-shift` runs the typ lane with the transmitter half a unit interval later than its
lock timing (`LANE_SHIFT_UI=0.5`, which adds 50 ps to the retiming delay), so the data clock
crosses near the bit boundaries instead of at the model's lock point. The run was made on
commit 2dd943f with `LANE_SHIFT_UI=0.5 signoff sim signoff/teal.toml lane --corner typ`,
schematic with wire loads, against the lane at typ of the commit before it:

| Figure | No shift | Shifted 0.5 UI |
|---|---|---|
| retiming delay (ps), count | 29.1, 5 | 79.1, 5 |
| sampling offset against the lock points (UI) | -0.023 | +0.471 |
| eye height at the I clock crossings (mV) | +297.0 | -58.9 |
| wrong decisions at the I clock crossings | 0 | 47 of 350 |
| wrong decisions 13.4 ps after the crossings (the model's aperture delay) | not measured | 4 of 350 |
| PRBS7 errors in the deserialised lanes | 0 of 320 | 0 of 288 |

The offset moves by 0.49 UI and the eye at the clock crossings closes, as it must. The lanes
themselves show no error. A sampler decides about 13 ps after its clock crossing (the model
bench's aperture delay at typ), which with this shift falls just past the data crossing, in the
next bit, and the lane's alignment search then takes the word one bit later. The two rows of
wrong decisions were measured by hand on the shifted run's raw file with the lane's own eye
measurement, at the crossings and 13.4 ps after them.
