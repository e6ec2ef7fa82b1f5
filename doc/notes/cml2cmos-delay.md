# cml2cmos: delay over 650 ps at slow_cold

## What failed
The cml2cmos bench gave delay_ps = 659 ps at slow_cold (falling edge, 639 ps rising) against the 650 ps row. With the 2 um shift sources of cml2cmos-shift-range.md alone it was still 651 ps.

## Cause
A hand run of the bench deck with the crossing time of every stage shows where the time goes at slow_cold (rising output edge).

| Stage | As drawn (ps) | After the fix (ps) |
|---|---|---|
| input crossing to sp, sn crossing | 14 | 12 |
| sp, sn to dp, dn crossing | 97 | 61 |
| dp, dn crossing to o1 at VDD/2 | 278 | 225 |
| o1 to o2 | 163 | 150 |
| o2 to out | 86 | 83 |
| Total | 639 | 531 |

o1 rests at a rail and only starts to move once dp and dn have crossed, with the tail current (about 28 uA at slow_cold) as its drive. The loads on dp, dn and o1 were mostly the drains of the 8u pair and the gates and drains of the 2u/0.25u mirrors. We kept the currents as they were, because the lane's energy has little room left.

## Fix
The pair is 4u/0.25u and the four PMOS of the loads and mirrors are 1.5u/0.18u. At slow_cold the delay is now 547 ps with 51.0 % duty and 0.332 V of tail room. The tail room is smallest at ss_bcs_cold (0.313 V). Figures at every corner are in cml2cmos-design.md.

Other steps were tried on the way, all with the 2 um shift sources:

| Attempt | delay_ps at slow_cold (ps) | Result |
|---|---|---|
| 2 um shift sources only | 651 | delay row missed |
| 1u/0.25u loads and mirrors, 8u pair | 605 | duty 28.2 % at ff_bcs_hot (cml2cmos-narrow-mirrors.md) |
| 1u/0.25u loads and mirrors, 4u pair | 553 | duty 41.8 % at ff_bcs_hot, 47.6 % at slow_hot |
| 4u pair, 2u/0.25u loads and mirrors | 609 | met at the four corners it ran at, with 41 ps of margin |
| 4u pair, 1.5u/0.18u loads and mirrors | 547 | met at all ten corners |

A smaller first inverter (0.3u and 0.6u) saved only about 6 ps and was not kept. All runs are hand runs of benches/cml2cmos.sp with the cells changed, on the schematic with wire-load estimates, except the last line, which is the signoff run.
