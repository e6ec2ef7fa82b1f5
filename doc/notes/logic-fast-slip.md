# Lock check passed a ring slipping 3 % against the data

## What failed

The bench case band_far_data drops the model's ring by 3 % 0.1 µs into the data lock, as a
search that left a band far from the target would. On the first run of the lock monitor, before
this fix, the lock check passed and the lane went to LOCKED with
7,409 wrong bits in 203,136, and it stayed LOCKED for the 21 µs the case ran.

## Cause

A ring 3 % slow slips one unit interval every 33 bits, so the sampling phase turns through the
whole interval about twice a word. The Alexander votes then cancel within each word, the net
vote of a window stayed within ±10 of 64, and the integrator did not move. Equal neighbours with
a differing edge sample came to 15 to 24 a window against about 2,000 matching, one in a
hundred, under the one in sixteen the check allowed. The lock check had no sign that measures
frequency.

## Fix

The sequencer counts lane_clk edges over each check window against twice the window's refclk
cycles, and a difference of more than 2 counts (about 1.5 %) marks the window as slipping. The
allowance for equal neighbours with a differing edge sample went from one in 16 to one in 256,
since a locked loop showed none in any window of the lock cases, with 0.15 UIpp of jitter at
6 to 10 MHz included, while a loop 500 ppm off showed 7 to 12 a window. With both, the case's
first lock check fails, the next reference lock reaches the new frequency and the lane locks
with no wrong bit (doc/notes/logic-bench.md).

A slip under about 1.5 % that leaves fewer equal neighbours wrong than one in 256 still passes
the lock check. The lock monitor's frequency window then ends the lock within two windows
(65.6 µs) once the ring is 300 ppm or more from the reference.
