# Stress run clocked above the slice's rate

## What failed

After the ring went to 3.7 times its power, `signoff sim signoff/teal.toml stress --corner
fast_cold` read 1.327 V across an sg13_lv PMOS of a cmos_clkdiv synchroniser flop (vdd to
sync1_mb, 4.5 ns into the operating run at -40 C), past the 1.32 V row. The previous ring gave
1.315 V there, at a cmos_demux4 pass gate.

## Cause

The stress script ran every corner on band 14 at fine code 128. The new band bank has smaller
steps, and 5 GHz sits at band 27 at fast_cold, so band 14 ran the ring near 6.1 GHz. The
dividers and the CMOS deserialiser then switched about 20 % faster than the slice ever runs,
and the flop's internal node was pushed further above VDD.

## Fix

The stress script takes the band nearest 5 GHz at mid code on the vco bench for each corner
(typ 14, slow_hot 3, slow_cold 2, fast_cold 27) and fails on a corner it has no band for. At
fast_cold the largest sg13_lv voltage is again 1.315 V (cmos_demux4 pass gate, -40 C) and the
largest emitter current 2.72 mA. The table must follow the vco bench when the band map moves.
typ runs on the same band as before; slow_hot and slow_cold have not been run on their new
bands.
