# stress: cmos_demux4 nodes pumped past the rails

## What failed
In the stress bench's operating run the inner nodes of the stacked delay stages of cmos_demux4 sat beyond the rails (d2_p1 0.39 V above VDD at typ and -40 C), and xd2p1 saw more than the 1.32 V allowed for an sg13_lv device. The power-up run showed the NMOS stacks doing the same below ground.

| Largest sg13_lv voltage (V) | operating, -40 C | operating, 105 C | power-up, -40 C |
|---|---|---|---|
| typ | 1.57 | 1.44 | 1.43 (xd2n1) |
| slow_hot, slow_cold | 1.56 | 1.43 | 1.36 (xd1n1) |
| fast_cold | 1.58 | 1.46 | 1.36 (xd2n1) |

With only the input delay replaced, the stress bench at fast_cold still gave 1.48 V at -40 C (the low window nand, from low_n to its inner node) and 1.43 V at 105 C (the bit0 pass gate, from rise_b to bit0_m).

## Cause
A node between two off devices, or behind a closed pass gate, keeps the charge that the last switching edge leaves on it. The device that turns off last pushes its channel charge onto such a node, past the rail it was held at, and at -40 C nothing leaks it back for nanoseconds. The stacks (0.15 µm gates on nodes of about 1 fF), the series pair of each window nand and every latch node did this. In hand runs of the CMOS deserialiser bench at ff, -40 C, VDD = 1.26 V and VCC = 2.625 V, the stack nodes reached 0.36 V past a rail, the window nand nodes 0.22 V and the latch nodes 0.15 to 0.16 V. Lightly loaded gate outputs with a sharp input edge overshot by 50 to 90 mV as well.

At VDD = 1.26 V only 60 mV is left above the rail, and a pass gate sees both its input and its latch node, so an overshoot on one side adds to the charge left on the other. Every node has to stay within about 30 mV of its rail.

One long device per side instead of a stack removes the inner node, but its own channel charge still kicked its output by 0.16 V in the same hand runs. Weak keepers on the latch nodes removed the trapped charge, but the contention raised the demux current from 43 µA to 55 to 64 µA.

## Fix
- The input delay is three minimum inverters (the second and third with 0.18 µm channels), each into a MIM, and a 0.3/0.6 µm inverter that drives the pass gates. No stacks are left.
- The two window nands share one ck2 foot device (0.6 µm, as each of the two ck2 devices before). Exactly one of ck4 and ck4b is high while ck2 moves, so the node above the foot always hangs on one nand output. The nand pull-ups are 0.3 µm, which softens the edges on the window nets.
- Every pass gate is minimum (0.15 µm for both devices), and every latch node carries a MIM of 1.4 to 2.0 µm side. rise_x and hold_x carry MIMs too, so that rise_b and hold_b, which feed pass gates, see slow edges.
- The rise latch and its rise_b inverter are minimum, so rise_b now changes later after the window close than before (88 ps at typ and 51 ps at fast_cold, against 32 and 23 ps).
- Every MIM has its top plate on vss, because the kit model's series resistor on a signal node stopped the operating point at slow_cold (see the note on the CMOS deserialiser with no operating point at slow_cold).

The cell has 75 transistors (82 before) and 17 MIMs. cmos_clkdiv had the same kind of fault and has its own note (stress: cmos_clkdiv keeper nodes pumped past the rails).

## Result
`signoff sim signoff/teal.toml stress` at typ, fast_cold and slow_cold with both cells as described here and in the cmos_clkdiv note, schematic with wire-load estimates. slow_hot was not run again (at the row's supply and temperatures it makes the same runs as slow_cold).

| Largest sg13_lv voltage (V) | operating, -40 C | operating, 105 C | power-up, -40 C | power-up, 105 C |
|---|---|---|---|---|
| typ | 1.276 | 1.240 | 1.202 | 1.200 |
| fast_cold | 1.315 | 1.298 | 1.263 | 1.264 |
| slow_cold | 1.224 | no figure | 1.330 | no figure |

At fast_cold and -40 C the largest figure is 5 mV inside the limit, on an output pass gate of one demux (from ck4 to out0_m). At 105 C it is the bit0 pass gate (from rise_b to bit0_m). The peak moves with the solver's time step by several mV. The same cells with every MIM the other way round gave 1.307 V at -40 C on the bit0 pass gate, from a run at a 4 ps maximum step after the 5 ps run had stalled, and the final cells ran at 5 ps. With this little margin, any change to cmos_demux4, cmos_clkdiv or the clock trunks needs the stress bench at fast_cold again. At typ the largest figures come from the reset path of cmos_clkdiv, where the edge of `rst` kicks `rstn` and `sync1_mb` past a rail. At slow_cold the operating run at -40 C stays at 1.224 V (a cmos_clkdiv pass gate), but its power-up run gave 1.330 V on a cml2cmos device (xmsp, from sp to ground, at 0.86 µs while VDD ramps), which the old stack figures of 1.36 V had hidden. That fault lies outside these two cells. At 105 C no power-up solver setting completed, so slow_cold has no figure there, as in earlier whole runs of the slow corners. The timing and current of the cells after the fix are in the CMOS deserialiser note.
