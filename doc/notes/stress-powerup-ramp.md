# stress: overstress during the old 12 ns power-up

## What failed
The old stress run ramped VCC in 1 ns and VDD in 1 ns after it, and ended 12 ns later. At 2.625 V it reported 60 to 61 npn13G2 past the kit's SOA at every corner and up to 2.16 V across the cml2cmos shift sources.

## Cause
The bias block needs 0.2 to 0.35 us to start, so vbn was still at 33 to 50 mV when the run ended. With vbn and vshift off, the followers and the cml2cmos followers had no pull-down current, and each shifted node rose with its follower while the shift source below it was still off.

## Fix
The datasheet states the supply ramp as 1 us or slower, VCC before VDD, and the stress bench now checks that ramp in a 2.6 us power-up run. At typ the run shows no HBT past SOA, and the shifted node of the cml2cmos stays below 0.97 V (105 C) while vshift comes up. The operating slice has its own run (stress-bench.md).
