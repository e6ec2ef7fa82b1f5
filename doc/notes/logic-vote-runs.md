# Vote changes as a slip sign lost lock under sinusoidal jitter

## What failed

A first version of the check window counted how often the word vote of the Alexander detector
changed sign, and took fewer than 8 changes in 64 words as a slipping loop, because a loop
500 ppm off holds one sign for 15 to 20 words at a time and showed 5 changes in its lock
check. On the model with 0.15 UIpp of jitter at 6 MHz and +100 ppm a locked loop showed 5 to
15 changes a window, and the monitor left LOCKED 2.9 µs after lock with no wrong bit.

## Cause

A loop that tracks sinusoidal jitter holds one vote sign for a good part of each half period of
the jitter, which at 6 MHz is 13 words, so long runs of one sign are a normal sign of tracking
and not of a slip.

## Fix

We dropped the vote-change count. Slips are judged by equal neighbours with a differing edge
sample, the lane_clk count over the window and, in LOCKED, the frequency window
(doc/notes/logic-fast-slip.md).
