# CTLE tail SOA at high supply

The second ctle_stage takes its input at data level, 0.25 V above the first stage, so its emitters and tail collectors sit 0.25 V higher too. In the first cut the tails' collectors went straight to the pair emitters. A hand PRBS7 transient at ff (hbt_bcs, res_bcs, cap_bcs), 105 C and VCC = 2.625 V showed the second stage's tail at 1.603 V Vce on the high input peaks, past the kit's 1.6 V limit. That run still used an early stand-in channel of our own, a transmitter with twice the present swing and 100 fF per output in place of the samplers, so it overstates the peaks. With the present transmitter the tail would have come to about 1.56 V by our estimate, which we did not run, and that is still too close to the limit.

The fix is a 60 ohm rppd in series with each tail collector. At 1.75 mA it drops 0.1 V, and the same run then gave 1.507 V. The drop costs the first stage some headroom at slow_cold, where its tail reached 0.26 V of forward Vbc in the same stand-in setup, which is harmless at -40 C.

With the real channel, pads, rx_term and four samplers, the same corner gives 1.46 V, and the kit's SOA check (`.option warn=1`) flags no device.
