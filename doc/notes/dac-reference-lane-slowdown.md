# Fine DAC reference and the lane's run time

The fine DAC's own filtered reference (design review U5 and V3) was built outside the main line:
the bias block sources a copy of IREF from a sg13_hv PMOS (w = 28 µm, l = 2 µm) on its IREF
mirror's gate into a diode of 255 long-channel cells in vco_dac, whose gates hang on that diode
through 36 kΩ of rhigh and 29.4 pF of MIM, with an NMOS bypass. The vco bench met every vco row
with it at the four corners, but the lane at typ reached its 75-minute limit before its
whole-slice run ended, so it is not in the slice.

## What was run

Short runs of the lane deck at typ, the first 3.5 ns, with the switches opening at 2 ns, three or four
at a time. A run that was stopped is given with the time it had run.

| Deck | Accepted points | Newton iterations | Time (s) |
|---|---|---|---|
| main line (no reference) | 915 | 4,003 | 119 |
| with the reference | | | over 270, stopped |
| the same, without the start-up switches on the reference's nets, or with the bypass closed during the hold | | | over 190, stopped |
| the same, with ideal parts for rhigh, the four MIMs and the bypass switches | | | over 300, stopped |
| with an ideal 255-cell diode (a 7.3 kΩ resistor) | | | over 230, stopped |
| with an ideal 70 µA source in place of the bias block's PMOS copy | 928 | 3,678 | 120 |
| both ideal | 928 | 3,721 | 128 |

## Cause

The PMOS copy of IREF in the bias block alone makes the whole-slice run slow: with it replaced by
an ideal source the deck runs as fast as the main line's, and nothing in vco_dac changes that.
Why that one device slows every time point was not found.

## Fix

Not made yet. The reference current needs another source before the reference can go into the
slice, for example an npn13G2 copy of the bias block's unit or a sg13_lv PMOS copy behind an
npn13G2 cascode, and the lane must then run at every corner within its time.
