# Reference lock with one set of gains

A word-rate model of the reference loop was run before the RTL and was not kept in the
project. It had the detector of rx_ref_pd, four words of delay, fine steps of 190, 275 and
400 ppm a code and starting errors up to ±2.1 %. With one set of gains the integrator either
overshot the target by tens of codes (small proportional gain) or ended 1,000 to 5,000 ppm
away from it after 234 words (large gains), because a bang-bang integrator dithers by its gain
times the length of its limit cycle.

Halving the proportional and integral gains together every 32 words keeps their ratio, and so
the loop's stability, while the dither shrinks. With eight gears from 64 codes and 4 codes a
word, 291 of 301 starts ended within 150 ppm after 234 words and 297 of 301 after 300 words.
The misses were starts of 1.5 to 1.8 % at 190 ppm a code with the phase near half a cycle, and
a few that ended exactly 150 ppm off at 400 ppm a code. rx_loop_filter uses that schedule. The
reference check and the lock check catch a start that does not settle, and the sequencer then
retries.
