# cml2cmos: duty cycle with 1 um mirrors at the hot corners

## What failed
To cut the delay at slow_cold we tried 1u/0.25u PMOS diodes and mirrors (xmlp, xmln, xmop, xmdn) in place of 2u/0.25u. slow_cold improved to 605 ps, but at ff_bcs_hot the duty cycle fell to 28.2 % (rise delay 809 ps, fall 460 ps), and at slow_hot to 45.9 % with 732 ps of delay. With the pair at 4u as well, ff_bcs_hot still gave 41.8 %.

## Cause
The narrow diodes drop more at 105 °C with VDD at 1.14 V. At ff_bcs_hot dp then swung only between 0.42 and 0.55 V, while the pair's common source reached 0.44 V. The conducting pair device ran in triode, the pair no longer steered its tail fully, and the mirrored current into o1 came up late on the rising edge.

## Fix
The diodes and mirrors are 1.5u/0.18u. The shorter channel keeps the gate load low and the width keeps the diode drop close to that of the 2u/0.25u devices. At ff_bcs_hot dp now swings from 0.48 to 0.74 V (0.48 to 0.71 V with the old mirrors) and the duty cycle is 48.2 %.

## Run
Hand runs of benches/cml2cmos.sp at ff_bcs_hot, slow_hot, slow_cold and slow_hot_vcc_high with the changed cells, schematic with wire-load estimates. The fixed cell ran through signoff at all ten corners (cml2cmos-design.md).
