# Deserialiser clock buffers

The deserialiser buffers its 2.5 GHz I and Q clocks (xbuf2i, xbuf2q) and its 1.25 GHz clock
(xbuf4) back to clock level with clk_buf_slow, a leaf cell of its own beside clk_buf. It is the
same circuit as clk_buf at lower current: a CML pair with rppd loads, then two emitter followers
that put the clock one Vbe below the data level. clk_buf stays on the 5 GHz sampler clocks in
the clocking parent, where the edges matter most.

| Device | clk_buf | clk_buf_slow |
|---|---|---|
| input pair tail | 1 mA (4 vbn units, 200 ohm) | 0.5 mA (2 vbn units, 400 ohm) |
| loads | 300 ohm | 600 ohm, so the swing stays 0.3 V |
| tail Vce relief | 300 ohm | 600 ohm, the same 0.3 V drop |
| followers | Nx=2 | Nx=2 |
| follower sources | 0.75 mA each (3 units) | 0.5 mA each (2 units) |
| source collector resistors | 600 ohm | 900 ohm, the same 0.45 V drop |
| VCC current | 2.5 mA | 1.5 mA |

The follower source current sets the falling edge, because a follower only pulls its output up.
xbuf4 drives the clock pins of eight cml_demux (40 clock pairs, about 310 fF a side with the
wire estimates), and with 0.5 mA its 20 to 80 % edges are 105 ps at fast_cold and 120 to 135 ps
at the other corners, against 69 to 89 ps with clk_buf at fast_cold and the slow corners. The
2.5 GHz clocks have a lighter load and edges of 30 to 46 ps (20 to 31 ps before). The followers
keep two emitters, since their charging peak into the L2 clock pins is what once broke the
emitter rule (doc/notes/stress-clock-buffer-emitter.md).

## Current

Operating point of the three buffers alone on the bias block's vbn, inputs held apart at data
level (hand-run decks, schematic). The old cells gave 7.38 mA in a DC operating point of the
whole deserialiser parent at typ, against 7.36 mA alone. The same parent deck with the new
cell failed gmin and source stepping and was stopped in its transient operating point after
four minutes.

| Corner | clk_buf, three (mA) | clk_buf_slow, three (mA) |
|---|---|---|
| typ, 2.5 V, 25 C | 7.36 | 4.43 |
| slow_cold, 2.375 V, -40 C | 7.25 | 4.36 |

The buffers draw 2.94 mA less at typ. That is 7.3 mW at 2.5 V, or 0.73 pJ/bit at 10 Gb/s. From
the lane at typ (17.38 pJ/bit, of which 6.98 in the CML demux tree with its clock buffers) that
gives about 16.65 and 6.25 pJ/bit. The lane has not been run with the new cell, so the README
still carries the measured figures.

The clock level comes out 15 mV higher at typ (1.677 and 1.383 V against 1.662 and 1.367 V) and
14 mV higher at slow_cold, since the followers run at less current. This is the direction that
gives the latch tails more room, and the clock pair's base-collector forward bias grows by the
same 15 mV. The clock pairs of xdiv2 sit on the 2.5 GHz I clock and see the same shift. With
xdiv2 on xbuf2i in the same deck at slow_cold (2.375 V, -40 C), its tail node rose from 0.530 to
0.543 V and the conducting clock pair's base-collector bias went from +0.16 to +0.17 V. The
cml2cmos clock converter (xcvck) takes the unbuffered xdiv2 output, so it does not depend on
this cell.

## Safe operating area

The stress bench at fast_cold and 2.625 V (`signoff sim signoff/teal.toml stress --corner
fast_cold`, run on a copy of this commit's files) found no HBT outside the safe operating area
and no sg13_lv device above 1.315 V. The largest emitter current was 2.59 mA at -40 C and 2.25
mA at 105 C, in the edge latches (xr0.xq4 and xr1.xq6), against 2.73 and 2.28 mA in the
followers of xbuf4 before. The stress bench was not run at the other corners.

## Timing

Deser bench, `signoff sim signoff/teal.toml deser --corner C`, schematic with wire-load
estimates, five points at every corner. The before figures are from commit a29aebb.

| Corner | l1_margin_ps, before | after | l2_margin_ps, before | after | l2_chain_errors, after |
|---|---|---|---|---|---|
| typ | 68.9 | 53.5 | 112.2 | 121.5 | 0 of 40 |
| slow_hot | 64.7 | 57.1 | 117.9 | 128.0 | 0 of 40 |
| slow_cold | 62.9 | 60.6 | 109.6 | 123.3 | 0 of 40 |
| fast_cold | 66.8 | 57.8 | 107.4 | 115.7 | 0 of 40 |

Every row holds (40 ps, 100 ps and no error). The chain errors were also 0 of 40 before. The
slower buffers delay the 2.5 GHz clocks by 5 to 8 ps and the 1.25 GHz clock by 15 to 22 ps
(clock crossings of the first bench point against the 5 GHz clock, at fast_cold and the slow
corners). The L1 demuxes therefore sample later in their bit, which costs up to 15 ps of L1
margin at typ, where the D0 window also narrowed to 191.5 ps. The L2 demuxes sample later again,
and the late side of the D1 type streams, which was the tightest L2 margin, gains 8 to 14 ps.

We also ran the followers at 0.25 mA (1.0 mA a buffer) at fast_cold and slow_cold. The rows
still held (l1_margin_ps 53.6 and 55.2, l2_margin_ps 128.4 and 133.1, no chain errors), but the
1.25 GHz edges grew to 210 ps of its 400 ps half period at fast_cold and the 2.5 GHz edges to 65
to 78 ps, so we kept 0.5 mA.

## Not covered

The L2 outputs now change 15 to 22 ps or more later against the CMOS clock, which still comes
from the unbuffered xdiv2 output. The cml2cmos bench uses its own 1 mA follower stand-in with 30
ps edges for the L2 clock and does not see this cell. The lane, the model bench and the vco
bench have not been run with the new cell.
