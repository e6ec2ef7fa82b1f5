# Model pulse against a transient of the same front end

The model builds its one-UI pulse from the front end's .ac transfer, so it is linear by
construction. We checked it once at typ against a transient of the same deck: the bench
transmitter, channel, pads, rx_term, both CTLE stages, the bias block and the four samplers on
parked clocks behind two clk_buf. The deck was the model bench's own front-end deck
(`model_front.sp`, schematic with wire loads) with its .ac source replaced by one 100 ps bit of
50 ps ramps out of the idle level, run for 12 ns with a 0.5 ps step. This check is not part of
CI.

| At the sampler input, typ | Model (.ac) | Transient |
|---|---|---|
| Main cursor (mV) | 200.1 | 192.8 |
| Cursor -1 UI (mV) | 9.9 | 7.9 |
| Cursor +1 UI (mV) | -18.1 | -14.8 |
| Cursor +2 UI (mV) | -28.2 | -27.9 |
| Cursor +3 UI (mV) | -3.2 | -3.2 |
| Peak-distortion eye, best phase (mVppd) | 273.7 | 264.9 |
| PRBS7 eye by superposition, best phase (mVppd) | 292.0 | 282.7 |

Cursors are read at whole UI from the centre of the main lobe at 90 % of its height. The
transient's PRBS7 eye matches the 283 mV that the design review found with the lane's pulse
deck at typ. Its +1 and +2 UI cursors sit inside the ranges the review gives (-11 to -35 and
-28 to -45 mV), and its -1 UI cursor of 7.9 mV is just under the review's 8 to 12 mV.

The model reads about 3.5 % high on the main cursor and on both eyes. Across the 400 mVppd
bit the CTLE stages are no longer quite linear, and the sampler inputs load the CTLE output
differently at large swing, which the small-signal transfer cannot show. The largest pointwise
difference over the first 3 ns is 8.7 mV, at the main lobe. We keep the linear model, because
the 3.5 % is small against the specification's 20 % agreement row and the transfer costs
seconds where the transient costs minutes.
