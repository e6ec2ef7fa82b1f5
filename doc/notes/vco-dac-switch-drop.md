# Fine code 128 slower than 127

## What failed

A fine-code sweep on band 14 at typ gave 4.96611 GHz at code 127 and 4.96572 GHz at code 128, so the frequency fell by 80 ppm across the major carry where it should rise by one LSB (about 275 ppm). An operating point of the DAC alone with itune at 1.05 V showed the same: 27.57 uA at code 127 and 27.50 uA at code 128.

## Cause

Each bit had one switch (w = 0.5 um, l = 0.13 um), so the 128 cells of bit 7 pushed 27 uA through one device while bit 0 pushed 0.2 uA through another. The long-channel cells at the vbm gate run near weak inversion, where the drain current still depends on Vds below about 0.1 V, and the extra drop behind bit 7 cost it about 0.25 % of its current, more than one LSB.

## Fix

The switch of bit k is now 2^k units of the same size, one per cell, so every cell sees the same drop. The DAC alone then gives 27.68 uA at code 127 and 27.90 uA at code 128, and the vco deck points give 4.96675 GHz and 4.96788 GHz (band 14, typ), a step of 228 ppm. The full scale rose by 1 % at typ and 4 % at slow_hot.
