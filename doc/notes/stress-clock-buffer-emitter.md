# stress: emitter current of the L2 clock buffer's followers

## What failed
In the operating run at VCC = 2.625 V the emitters of xq4 and xq5 in xdes.xbuf4, the clk_buf for the 1.25 GHz clock of the eight L2 cml_demux, carried more than the 3.5 mA allowed for one emitter. The figures below come from the whole CI run of fdab4ff, and a run at typ before the fix gave the same. At typ and -40 C the peak came at 7.7 ns, in steady operation.

| Peak current per emitter (mA) | -40 C | 105 C |
|---|---|---|
| typ | 4.39 | 3.88 |
| slow_hot, slow_cold | 4.11 | 3.74 |
| fast_cold | 7.22 | 4.01 |

## Cause
The followers were single-emitter devices with a 0.75 mA pull-down. xbuf4 drives the clock pairs of forty latches and their wiring, so on every rising edge the follower supplies the charging current on top of the pull-down.

## Fix
Both followers of clk_buf have two emitters (Nx=2). The pull-down stays at 0.75 mA, so no current changes, and the clock level rises by about 30 mV (DC operating point of the deserialiser at typ), which gives the tails below the clock pairs a little more room. We changed the cell rather than adding a second buffer for half of the L2 demuxes, because a second buffer costs another 2.5 mA and the deser bench drives all eight L2 clock loads from one buffer. The oscillator's clk_buf pair gets the same followers. Its load on the ring is the buffer's input pair, which did not change, but the 5 GHz sampler clocks now come from the larger followers and the lane has not been run with them.

With self-heating on in the new followers, the power-up run at typ and 105 C stalled after the VBIC NaN under all six solver settings of the stress bench, five times near 0.68 us with VCC at about 1.8 V and once at 2.1 us while VDD ramped. The old cell got through at the second setting. Hand runs of the power-up deck at the typ, slow and fast process settings, each at -40 and 105 C and with the bench's solver settings in its order, then compared four kinds of follower:

| Followers | Setting that first completed, worst case |
|---|---|
| Nx=1, self-heating on (old cell) | third (slow, 105 C) |
| Nx=2, self-heating on | none (typ, 105 C) |
| Nx=2, self-heating off | second |
| Nx=3, self-heating on | sixth (slow, -40 C) |

We turned self-heating off in the two followers, as the project does for bias, cml2cmos and cml_demux (doc/notes/lane-converter-timestep.md). It moved no deser bench figure by more than 0.1 ps, and the peak per emitter by less than 0.07 mA.

| Peak current per emitter (mA), after the fix | -40 C | 105 C |
|---|---|---|
| typ | 2.68 | 2.29 |
| fast_cold | 2.89 | 2.32 |

These come from `signoff sim signoff/teal.toml stress --corner C` with both changes of the same work, the followers and the cml_demux currents (doc/notes/deser-demux-energy.md), on the schematic with wire-load estimates. The worst device is still xdes.xbuf4.xq4 or xq5. The slow corners were not run after the fix. No HBT left the safe operating area in any of these runs.
