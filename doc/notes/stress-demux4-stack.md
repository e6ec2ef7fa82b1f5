# stress: cmos_demux4 delay stacks pumped past the rails

## What failed
In the operating run the inner node of the three-device PMOS stack in the input delay of cmos_demux4 (d2_p1) rises above VDD while d2 sits near 0 V (0.39 V above VDD at typ and -40 C). xd2p1 then sees more than the 1.32 V allowed for an sg13_lv device. The power-up run shows the NMOS stacks doing the same below ground while VDD ramps.

| Largest sg13_lv voltage (V) | operating, -40 C | operating, 105 C | power-up, -40 C |
|---|---|---|---|
| typ | 1.57 | 1.44 | 1.43 (xd2n1) |
| slow_hot, slow_cold | 1.56 | 1.43 | 1.36 (xd1n1) |
| fast_cold | 1.58 | 1.46 | 1.36 (xd2n1) |

## Cause
The stacked devices are minimum width with 0.15 um channels, so the inner nodes hold little charge of their own. When d1 switches, the gate overlap of the stack couples it straight onto the inner node while the device that would clamp it is off, and d1 and d2 themselves overshoot the rails by about 0.15 V.

## Fix
Not applied yet, because it lies in cmos_demux4. The delay can come from one long device per side instead of a stack of three, or from a load capacitor, which leaves no floating inner node. The lv_overstress row stays failing until then.
