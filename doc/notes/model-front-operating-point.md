# Model bench operating points

The front-end deck of the model bench holds the bias block, the CTLE, two clk_buf and the four
samplers. From scratch its operating point failed at typ: the VBIC temperature limiting received
a NaN, gmin and source stepping failed and the transient operating point stopped with a time
step too small, after 2 minutes 17 s. `.option rshunt=1e10` and `gmin=1e-10` failed the same way.

A start from nodesets converges. The bias block alone and the front end with vbn, vbm and vcm on
sources both solve in under a second, and their node voltages are given as `.nodeset` to the
joint deck. That start converged at typ in 4 to 6 s through dynamic gmin stepping. It is
fragile, though. With the same start, moving the bias instance to the top of the deck made it
fail, and so did a start solved at the loaded bias values, whose holding samplers came out
latched the other way. So the bench tries the unloaded bias values first and the loaded ones
second, and fails with the deck's name when neither converges. A failed try costs 1 to 2
minutes (slow_hot needed the second start). The .ac and .noise analyses each solve the
operating point again, and at slow_cold each solve went through source stepping and took about
40 s.

## Bias values of the oscillator runs

The clocking parent with the bias block in the deck failed too, or converged only after 1.5 to
4 minutes of gmin and source stepping, so the oscillator and sampler runs hold vbn and vbm with
sources. The first version held them at the bias block's own operating point, solved alone
with the slice's DC loads as current sinks, as the lane's map does. That put the map 4.5 % fast
at typ. The bias block alone gives vbn = 1.0203 V with or without the sinks, but in the joint
operating point with the front end it sits at 1.0098 V, 10.5 mV lower, with its bandgap and
replica nodes moved by 12 to 25 mV. The lane's settle runs found the running slice 10 mV under
the same operating point (third design review, T3), so the joint value is the one the slice
takes. The gap is there at every corner: 10.2 mV at slow_hot, 9.7 mV at slow_cold and 15.4 mV
at fast_cold.

| Band 14, fine 128, typ | vbn (V) | vbm (V) | f (GHz) |
|---|---|---|---|
| bias block in the deck (one run, 3 min 46 s) | 1.0098 | 0.4900 | 4.7525 |
| held at the front end's joint operating point | 1.0098 | 0.4881 | 4.7470 |
| held at that point's vbn and vbm | 1.0098 | 0.4900 | 4.7481 |
| held at the bias block alone | 1.0203 | 0.4900 | 4.9745 |

The frequency follows vbn (the ring's main tails) and hardly vbm. The bench now holds vbn and vbm
at the joint operating point of the front-end run, which lands within 0.12 % of the run with the
bias block in the deck. For the VCC pushing the held values move by as much as the bias block
alone moves between VCC - 10 mV and VCC + 10 mV. Why the bias block alone and in the joint
deck settle 10 mV apart on vbn was not found here.

The oscillator points' own operating points fail at some codes and corners (bands 12, 18 and 24
at fine 128 at slow_cold). Each point is tried with `rshunt=1e10` first, as the lane does, then
without options, with `gmin=1e-11` and with `gmin=1e-10 rshunt=1e10`. A point that fails with
all four is taken at the next fine code, and the map fails when that fails too.
