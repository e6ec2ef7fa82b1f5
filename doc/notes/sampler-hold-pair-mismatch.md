# Sampler offset missed with a single-device hold pair

The first sampler had four separate npn13G2 instances on each side of the master input pair, as the design review asks (R3), but a single instance on each side of the master hold pair. The 30-sample mismatch run at typ (`signoff sim` on the sampler bench, `--corner typ`, 30 samples) missed the sampler_offset row. The spread was 3.63 mV sigma, and mean plus and minus 3 sigma reached 11.2 mV against the 10 mV limit.

We found the cause by switching the kit mismatch off (`mm_ok=0`) on every device except one group at a time and running eight fixed seeds of the same bench by hand at typ. The input pair alone gave 1.6 mV rms, close to the 1.8 mV expected from 10 % area mismatch over four instances. The hold pair alone gave 2.0 mV rms. A hold-pair Vbe offset divided by the track gain of the master (about 5.8) would be only 0.6 mV, so the hold pair refers to the input with a gain of about 1.8 instead. We did not separate the mechanisms. The likely one is that the area mismatch also unbalances the junction charge that the pair draws from mp and mn as it turns on, and this kick lands on the master output before regeneration has much signal to work with. The loads and the slave gave 0.5 and 0.6 mV rms.

The fix was to build the master hold pair from four separate instances per side as well. With the same eight seeds the hold pair alone fell to 0.3 mV rms and the whole cell to 1.6 mV rms. The 30-sample run at typ then gave 2.1 mV sigma and mean plus and minus 3 sigma within 6.4 mV. The clock-to-q and sensitivity in the sampler design note were measured with the four-instance hold pair.
