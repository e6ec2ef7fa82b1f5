# Band caps with a multiplier stop the operating point

## What failed

With each band bit written as one `cap_cmim` instance with `m = 2^k`, the vco bench lost points at typ and slow_hot. The transient operating point failed ("Transient op failed, timestep too small", trouble reported at the bench's vbn replica), so the row for that band and fine code came out empty. Band 31 at fine code 255 failed at typ even as the first point of a fresh session.

## Cause

The kit's `cap_cmim` holds a 55 mohm series resistor. The multiplier divides it to 3.4 mohm for bit 4, a conductance far above anything else in the matrix, and Newton's method no longer converges from a cold start. The KLU solver failed on the same points with separate instances as well.

## Fix

Every band bit is now 2^k separate unit caps per node (1.6 um square, 3.8 fF), 124 in all, and the bench uses the default sparse solver. The same point then converges at the first try, 3.88 GHz at typ. The price is the operating point time, about 14 s a point with the four samplers loaded, so a corner of the bench takes 25 to 30 minutes.
