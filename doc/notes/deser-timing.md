# Deserialiser: CML tree and timing

The CML part of the deserialiser takes the four 5 Gb/s streams from the
samplers and edge latches down to sixteen 1.25 Gb/s streams. It is built from
two leaf cells, cml_div2 and cml_demux, together with clk_buf_slow, which
buffers the 2.5 and 1.25 GHz clocks back to clock level
(doc/notes/deser-clock-buffers.md), and it hands over to the cml2cmos converters and the CMOS 1:4
stages. The parent is top/deser.spice, which only instantiates leaves.

## Cells

Both cells are stacked HBT CML latches: input and hold pairs on top, a clock
pair at clock level below them, and an sg13_lv NMOS tail on vbm. The tail node
sits one Vbe below the clock level, about 0.43 V at slow_cold, which leaves
too little room for a degenerated HBT source, so we use the NMOS tail like the
sampler does.

| Cell | Latches | Tail per latch | Load | vbias |
|---|---|---|---|---|
| cml_div2 | 2, in a loop | 17 vbm units, 1 mA | 300 ohm rppd | vbm |
| cml_demux, output latches a3 and b2 | 2 | 8 vbm units, 0.5 mA | 600 ohm rppd | vbm |
| cml_demux, inner latches a1, a2 and b1 | 3 | 4 vbm units, 0.25 mA | 1.2 kohm rppd | vbm |

A vbm unit carries 50 uA at 0.3 V, but these tails sit at 0.5 to 0.8 V, where
a unit carries about 60 uA. We therefore use fewer units than the current
alone suggests. With the bias cell the currents come out as follows (operating
point, clock pins held apart at clock level by two followers).

| Corner | cml_div2 | cml_demux |
|---|---|---|
| typ | 2.02 mA | 1.69 mA |
| slow_hot | 1.93 mA | 1.63 mA |
| slow_cold | 1.82 mA | 1.54 mA |
| fast_cold | 2.10 mA | 1.76 mA |

In cml_div2 the I latch is transparent while ckn is high, so ip changes after
every falling edge of ckp, and the Q latch changes after every rising edge.
Q therefore lags I by 90 degrees of the divided clock. Both outputs are at
data level and go back to clock level through a clk_buf_slow.

In cml_demux the b path is a master-slave flip-flop that samples on the rising
edge of ckp. The a path adds a latch in front that holds the bit present at the
previous falling edge. Both outputs change just after the rising edge, with a
carrying the earlier bit of the pair and b the later one.

The 2.5 GHz and 1.25 GHz instances use the same cells. The architecture
budgets 1.25 mA for an L2 demux, but rather than a cell of its own for L2,
every cml_demux runs its three inner latches at half current, which saves
8.0 mA at typ over the tree (doc/notes/deser-demux-energy.md). A 1 mA second
divider would save another 1 mA but needs a leaf cell of its own.

## Clock phases

| Stream | Changes after | L1 clock | L2 clock |
|---|---|---|---|
| D0, E1 | rising 5 GHz I edge | 2.5 GHz I phase | 1.25 GHz |
| D1, E0 | falling 5 GHz I edge | 2.5 GHz Q phase | 1.25 GHz |

The 2.5 GHz I phase rises after a falling 5 GHz edge, so it samples D0 and E1
in mid-bit, and the Q phase does the same for D1 and E0. The second divider is
clocked by the 2.5 GHz I phase, and its ip output feeds both the 1.25 GHz
clk_buf and the clock cml2cmos. Its edges come about 220 ps after the D0 type
L1 outputs change and 120 ps after the D1 type ones, so one 1.25 GHz clock
serves all eight L2 demuxes and all sixteen L2 outputs change on the same
edge.

## Bit offsets

Each edge latch leaves its edge bit in the time slot of the data bit that
follows it, so every edge k travels with data bit k + 1. We number the bits so
that each 1.25 GHz cycle carries data bits 8r to 8r + 7. Each L2 adds 0 on its
a output and 4 on its b output.

| L1 output | Data offset | Edge offset |
|---|---|---|
| D0 a | 0 | |
| D1 a | 1 | |
| D0 b | 2 | |
| D1 b | 3 | |
| E0 a | | 0 |
| E1 b | | 1 |
| E0 b | | 2 |
| E1 a | | 3, one L1 cycle late |

For example, data stream 5 is the b output of the L2 behind D1 a, and edge
stream 3 is the b output of the L2 behind E1 a. The a output of that same L2
carries edge 7 of the previous cycle, the edge between the previous cycle's
data bit 7 and this cycle's data bit 0.

In the CMOS 1:4 stages lane s + 8 j takes q j of stream s. Edge stream 7 is
the exception: q1 to q3 go to edge lanes 7, 15 and 23, and q0 goes to edge
lane 31 but holds edge 31 of the previous word. rx_bbpd pairs edge lane 31
with the previous word's data lane 31 and this word's data lane 0, and the
model's lanes carry the same order. The
offsets hold whatever state the dividers start in, because every divider
state moves all streams together by a whole number of cycles.

## Timing bench

benches/deser.sp runs the real clock chain (a 5 GHz sine at data level through
200 ohm, clk_buf, cml_div2, clk_buf_slow) into two L1 demuxes, one of each type,
with an L2 behind each of their four outputs and one more L2 fed by its own
source. The sources are PRBS7 segments at data level with 40 ps ramps, 240 ohm
like a sampler output for L1 and 600 ohm like a demux output for L2. The delay
td1 moves both L1 sources (the D1 one runs 100 ps behind the D0 one) and td3
moves the L2 source. The three other L2 demuxes and the two edge-stream L1
demuxes are stand-in capacitors of 35 fF per clock pin, because the full set
made a corner run too slow for the shared machine.

A reference sampler and a reference cml_latch on the same 5 GHz clock give
the instants where D0 and E1 really change, and the L1 outputs give the same
for L2. teal/window.py reads the tables, finds the run of phases where each
demux keeps one alignment with no bit error, and prints the window and the
margin each side of the real instant. The edge between a passing and a failing
point is taken half way, so each figure carries half the final bracket of
uncertainty (at most 5 ps at L1 and 10 ps at L2). l1_margin_ps already has the
30 ps divider-to-sampler skew taken off.

| Figure | Meaning | Needed |
|---|---|---|
| l1_d0_window_ps, l1_d1_window_ps | pass window of the L1 demux | |
| l1_STREAM_early_ps, l1_STREAM_late_ps | margin before and after the real instant of d0, d1, e0, e1 | |
| l1_margin_ps | smallest L1 margin less 30 ps skew | 40 ps or more |
| l2_window_ps | pass window of the L2 demux | |
| l2_d0_early_ps ... l2_d1_late_ps | margin from the L1 output instants | |
| l2_margin_ps | smallest L2 margin | 100 ps or more |
| l2_chain_errors | bit errors at the eight L2 outputs behind the L1 pair, with the offsets of the table above and one alignment for both sources | 0 |
| l2_chain_bits | bits compared for l2_chain_errors | |

A window printed as a whole bit (200 or 400 ps) means that the demux changed
from one bit to the next between two neighbouring points without a failing
point in between, so its aperture is below the bracket.

## Window search

The bench is a command, scripts/deser.tcl. It runs the deck once for each pair
of delays, each point a fresh 6 ns transient, and after every point asks
`python3 -m teal.window --next` for the next pair. The first point takes the
delays written in the deck, which at typ put the D0 source on the reference
sampler's instant and the L2 source in the middle of its window. The chain
check uses the point nearest the D0 instant, which is normally this first one.

A source delayed by one whole bit is sampled the same way with the alignment
one higher, so every point also tells us about the phase one bit away, and
both edges of a window are searched at once. A demux switches from one bit to
the next where its input changes at its own clock crossing, so each window's
first cut goes to that crossing, measured in the first point. Later cuts walk
away from it, 9 ps at L1 and 18 ps at L2 and then twice as far each time,
until the edge is bracketed, and then halve the bracket. The search stops when
both edges of every window lie between a passing and a failing point at most
10 ps apart at L1 and 20 ps at L2, and it gives up after 16 points. The two L1
windows share td1, so each point serves the one with the wider bracket, and
the other learns from it too. A point that fails at every alignment lies in
the aperture, so a bracket ending on it looks for its edge right there.

With the first cml_demux, whose five latches all ran at 0.5 mA, the switch lay
about 4 ps before the L1 clock crossing and 2 ps before the L2 one at typ, so
three points were enough: the first, the crossing, and one step back. A corner
then cost about a fifth of the old sweep of twenty points (2.6 against 13 CPU
minutes at typ, run side by side on the same machine). The present cell, with
slower inner latches, takes five points at every corner, about 3.5 minutes of
wall time a corner on the shared machine. An expected edge that is 30 ps off
costs about four more points.

The transient runs with a 2.5 ps maximum step. With 5 ps, ngspice stopped
with "Timestep too small" at some delays that put the L1 input transition a
few ps after the switch (td1 from 931 to 932.5 ps at typ, and 930 ps with
td3 = 970 ps), always about 5 ps after an L1 clock crossing. The fixed sweep
never met such a delay, but the search looks for exactly these places. With
2.5 ps every one of them ran, and so did 25 points with td1 from 924 to 936 ps
in 0.5 ps steps.

## Results

Schematic with wire-load estimates, bias from the bench replicas, runs of
`signoff sim signoff/teal.toml deser --corner CORNER` with the window search.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| sampler_tcq_ps | 9.1 | 11.3 | 9.8 | 7.3 |
| l1_d0_window_ps | 192 | 200 | 200 | 191 |
| l1_d0_early_ps / late | 84 / 107 | 88 / 112 | 92 / 108 | 89 / 103 |
| l1_e1_early_ps / late | 83 / 108 | 87 / 113 | 91 / 109 | 88 / 104 |
| l1_d1_window_ps | 200 | 200 | 192 | 200 |
| l1_d1_early_ps / late | 93 / 107 | 88 / 112 | 92 / 100 | 97 / 103 |
| l1_e0_early_ps / late | 92 / 108 | 87 / 113 | 91 / 101 | 96 / 104 |
| l1_margin_ps | 53.5 | 57.1 | 60.6 | 57.8 |
| l2_window_ps | 397 | 396 | 396 | 397 |
| l2_d0_early_ps / late | 175 / 221 | 166 / 227 | 173 / 221 | 182 / 215 |
| l2_d1_early_ps / late | 273 / 122 | 263 / 128 | 271 / 123 | 280 / 116 |
| l2_margin_ps | 121.5 | 128.0 | 123.3 | 115.7 |
| l2_chain_errors (bits) | 0 (40) | 0 (40) | 0 (40) | 0 (40) |
| points | 5 | 5 | 5 | 5 |

The L1 demuxes sample 100 to 113 ps after the real transition, a little past
mid-bit. The divider and clk_buf_slow together take longer than the sampler's
clock-to-output delay, and the slower input latches of cml_demux take most of
that back, because a slow latch decides on what its input held a little before
the clock edge. The L2 demuxes sample 116 to 128 ps after the D1 type L1
outputs change and 100 ps later than that after the D0 type ones, which is the
spacing of the two L1 clock phases. The smallest L2 margin is therefore always
on the late side of the D1 type streams, and it is smallest at fast_cold.

With clk_buf in place of clk_buf_slow the margins were 63 to 69 ps at L1 and
107 to 118 ps at L2 (doc/notes/deser-clock-buffers.md). With the first
cml_demux they were 54 to 62 ps at L1 and 113 to 127 ps at L2
(doc/notes/deser-demux-energy.md), and they agreed with those of the old fixed
sweep (20 points of 10 ps at L1 and 20 ps at L2) to within its step.

The divider alone, driven by a clk_buf from a sine through 200 ohm, divides
from 2 to 7 GHz at all four corners with Q lagging I by 90 degrees.
