# Frequency window read two counts low

## What failed

In the first run of the bench case step_plus_300ppm the transmitter stepped from +100 to
+300 ppm after lock, the monitor left LOCKED and the new training locked at +300 ppm, but the
frequency window never ended that lock. The case ran to its 140 µs end, over three windows.

## Cause

The window summed the lane_clk count's increments while its timer ran from 0 to one cycle
short of its length, and the last cycle cleared the sum instead of adding to it. Every window
therefore came out 2 counts (about 200 ppm) low against twice its length, so +300 ppm read as
about +1 count and -100 ppm as about -3, which would have lost a lock at the specification's
-100 ppm once a window ended.

## Fix

The sum of the last cycle's increment is taken into the comparison and the stored difference.
With it the same case leaves its second lock at the end of the first window after it and ends
in FAILED with "lost lock" (reason 8).
