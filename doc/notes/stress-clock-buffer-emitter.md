# stress: emitter current of the L2 clock buffer's followers

## What failed
In the operating run at VCC = 2.625 V the emitters of xq4 and xq5 in xdes.xbuf4, the clk_buf for the 1.25 GHz clock of the eight L2 cml_demux, carry more than the 3.5 mA allowed for one emitter.

| Peak emitter current (mA) | -40 C | 105 C |
|---|---|---|
| typ | 4.40 | 3.86 |
| slow_hot, slow_cold | 4.10 | 3.76 |
| fast_cold | 4.69 | 4.07 |

## Cause
The followers are single-emitter devices with a 0.75 mA pull-down. xbuf4 drives the clock pairs of forty latches and their wiring, so on every rising edge the follower supplies the charging current on top of the pull-down. In a run at typ and -40 C with the whole clocking parent held at start, as the lane holds it, the peak was 4.1 to 4.4 mA in every nanosecond from 3 to 8.5 ns.

## Fix
The followers of clk_buf are npn13G2 with Nx=2, so each emitter carries half the edge current. The clocking parent's two buffers use the same cell and got the same followers. In `signoff sim signoff/teal.toml stress` the largest current per emitter is now 2.68 mA at typ and 2.89 mA at fast_cold (both at -40 C, against 4.39 and 7.22 mA before), and the deser bench keeps its rows at all four corners (L1 margin 63 to 69 ps, L2 margin 108 to 118 ps, no chain error).
