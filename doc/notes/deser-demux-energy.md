# Deserialiser: energy of the CML demux tree

## What failed
In the lane at slow_hot of the whole CI run of fdab4ff, the CML demux tree with its three clock buffers took 8.36 pJ/bit against 5.5 in the plan, and the lane at typ came to 19.77 pJ/bit against the specification's 20.

## Cause
Every latch of every cml_demux ran at 0.5 mA, so the twelve demuxes drew 27.7 mA at typ. The plan gives an L2 demux 1.25 mA, but L1 and L2 share one leaf cell. A size parameter on the L2 instances would not survive the lane either, because its supply meters read every token of a deserialiser instance after the name as a net.

## Fix
The three inner latches of cml_demux (a1, a2 and b1) now run at 0.25 mA from 4 vbm units, with 1.2 kohm loads that keep the 0.3 V swing. The two output latches (a3 and b2) stay at 0.5 mA with 600 ohm, because they drive the next stage. With all five latches at 0.25 mA, a hand run of the deser bench at fast_cold gave an L2 margin of 92.2 ps, below the 100 ps row. The clock buffers kept their currents here, since clk_buf also drives the 5 GHz sampler clocks from the clocking parent. They later got a cell of their own, clk_buf_slow, at 1.5 mA each (doc/notes/deser-clock-buffers.md).

We estimate the saving from a DC operating point of the deserialiser parent at typ with its bias block, data at data level through 240 ohm and the clock held apart at clock level. Each group of instances has its own VCC meter. The deck found no operating point with the new cells while self-heating was on, so both decks have it off in every HBT. The old cells gave 43.70 mA with and without it.

| VCC current at typ (mA) | Before | After |
|---|---|---|
| four L1 cml_demux | 9.24 | 6.56 |
| eight L2 cml_demux | 18.48 | 13.12 |
| clk_buf for 2.5 GHz (two) | 4.92 | 4.94 |
| clk_buf for 1.25 GHz | 2.48 | 2.47 |
| CML demux tree with its clock buffers | 35.12 | 27.08 |
| two cml_div2 | 3.96 | 4.01 |
| seventeen cml2cmos, VCC side | 4.62 | 4.62 |
| deserialiser | 43.70 | 35.71 |

The deserialiser draws 8.0 mA less, which is 20.0 mW at 2.5 V, or 2.0 pJ/bit at 10 GBd. The tree goes from 8.8 to 6.8 pJ/bit at typ, still above the plan's 5.5. The lane has not been run with the new cells, so its energy rows still carry the old figures. With clk_buf_slow the three buffers draw 4.43 mA instead of 7.36 mA at typ, a further 0.73 pJ/bit, which takes the tree's 6.98 pJ/bit from the later lane at typ to about 6.25, still above the plan.

## Timing
The slower inner latches move the L1 sampling instant from 103 to 116 ps after the sampler's transition to 93 to 105 ps, nearer mid-bit, so every L1 margin grew. A slow input latch decides on what its input held a little before the clock edge, and L2 already sampled early in its bit, so the L2 margin shrank by 5 to 17 ps and is now smallest at fast_cold. The figures below are on the schematic with wire-load estimates, from `signoff sim signoff/teal.toml deser --corner C`. The old cells at slow_hot and slow_cold ran through scripts/deser.tcl directly with the corner's kit header, and gave the figures of the whole CI run of fdab4ff.

| Corner | l1_margin_ps, before | after | l2_margin_ps, before | after | l2_chain_errors, after |
|---|---|---|---|---|---|
| typ | 58.3 | 68.9 | 119.2 | 112.3 | 0 of 40 |
| slow_hot | 54.0 | 64.7 | 125.8 | 118.1 | 0 of 40 |
| slow_cold | 56.6 | 63.0 | 127.2 | 109.7 | 0 of 40 |
| fast_cold | 62.0 | 66.8 | 112.6 | 107.5 | 0 of 40 |

An ac run of one cml_demux at typ gave the same clock-pin capacitance with the old and new cells (25.3 and 25.7 fF with ckp high, 35.0 fF with ckp low), so the bench's 35 fF stand-ins for the demuxes it leaves out still hold.
