# CMOS deserialiser: cmos_clkdiv and cmos_demux4

## Design

The last deserialiser stage is sg13_lv static CMOS at VDD. One cmos_clkdiv divides the 1.25 GHz clock `ck` from the clock cml2cmos, and sixteen cmos_demux4 share its clocks. Every flip-flop is a transmission-gate master-slave flop with clocked keepers, so nothing is dynamic and the cells hold their state with the clock stopped.

In cmos_clkdiv, `ck2` (625 MHz) toggles on the falling edge of `ck`, and `ck4` (312.5 MHz) toggles on the falling edge of the `ck2` pin. `lane_clk` is a second copy of `ck4` from its own buffer chain, of the same size as the `ck4` trunk, so the logic and the demux output flops see nearly the same edge (lane_clk leads ck4 by 18 ps at typical). The `ck` pin itself serves as the complement clock of the ck2 flop to save one inverter in the sampling path.

We sample on the falling edge of `ck` because data and clock leave identical cml2cmos converters together, so `d` changes a few tens of ps after each rising edge of `ck` and the falling edge sits in the middle of the bit. The edge reaches the demux flops late, though, after the input inverter, the divider flop, the three-stage trunk buffer and two local inverters (about 400 ps at typical). Each cmos_demux4 therefore delays `d` by a similar chain (one inverter, three stacked inverters, two inverters, about 350 ps at typical). The two paths are made of the same kind of gates, so they track over process, supply and temperature and the sample stays near mid-bit at every corner.

| Port | Cell | Direction | Function |
|---|---|---|---|
| ck | cmos_clkdiv | in | 1.25 GHz clock from the clock cml2cmos, 0/VDD |
| rst | cmos_clkdiv | in | active high, holds ck2, ck4 and lane_clk low |
| ck2, ck4 | cmos_clkdiv | out | 625 and 312.5 MHz trunks to the sixteen demuxes |
| lane_clk | cmos_clkdiv | out | 312.5 MHz clock for the logic |
| d | cmos_demux4 | in | 1.25 Gb/s lane from its cml2cmos |
| q3, q2, q1, q0 | cmos_demux4 | out | four bits, q0 the earliest, all launched by the fall of ck4 |

Inside cmos_demux4 the bits move as follows.

| Flops | Clock edge | Holds |
|---|---|---|
| rise, fall | ck2 rise, ck2 fall | one bit each, alternately |
| held | ck2 rise | the ck2-fall bit, so each pair (held, rise) changes together |
| first, second | ck4 rise | the pair, sampled in the middle of its 1.6 ns |
| out2, out3 | ck4 fall | the next pair |
| out0, out1 | ck4 fall | the first pair again, so all four outputs change on one edge |

## Bit order and lane_clk timing

Let F be the falling edge of `ck` whose ck2 edge makes `ck4` and `lane_clk` fall. The group launched on that fall of `lane_clk` holds the bits sampled at the four falling edges of `ck` before F: q3 the one just before F, q2 the one before that, then q1, and q0 four periods before F. For example, if the bits at those four edges are 0, 1, 1, 0 in order of arrival, the outputs become q0 = 0, q1 = 1, q2 = 1, q3 = 0. Where the groups start in the stream depends on when `rst` is released, and the logic finds the word boundary itself.

The outputs change together shortly after `lane_clk` falls (270 ps at typical), and the logic captures them on the next rising edge of `lane_clk`, half a period later. That leaves more than a nanosecond on each side, so the logic's own clock insertion delay can be several hundred ps without harm. The flow should time q0 to q3 as inputs launched by the falling edge of lane_clk.

`rst` is asserted asynchronously and released through two flops clocked on the rising edge of `ck`, so the divider leaves reset half a period clear of its own active edge. Once two rising edges of `ck` have seen `rst` low, `ck2` rises on the next falling edge of `ck`, and `lane_clk` rises one `ck` period later.

## Sizes and current

Pass gates are 0.3 µm, latch inverters 0.3 µm / 0.6 µm and keepers the minimum 0.15 µm, all at l = 0.13 µm. The trunk buffers taper by three up to an 8 µm / 16 µm inverter, which drives the sixteen demux clock pins (one 0.6 µm / 1.2 µm inverter each) and an estimated 80 fF of trunk wire. The demux outputs drive an estimated 20 fF route to the logic each.

## Bench

The design bench is a plain deck that drives real cml2cmos converters (with the real bias block) from data-level stand-ins of the L2 cml_demux and cml_div2 output stages, with 30 ps edges and data 30 ps behind the clock. It carries one cmos_clkdiv and one active cmos_demux4. The other fifteen demuxes are a stand-in on the trunks: their input inverters (m=15) and fifteen times their local clock load. The stand-in draws the same charge per edge from the trunk as a real demux clock pin (4.3 fC at typical), and it keeps each of the eleven runs of a corner to one or two minutes. It sends PRBS7 and samples q0 to q3 at five rising edges of `lane_clk` after a 13 ns start-up. The nominal run finds the group boundary in the PRBS once (the best of 24 alignments, as the logic would), and every run is then compared bit by bit at that boundary. It then moves the data against the clock by bisection, six steps each way (10 ps), to find how far the data can move before a bit fails. A margin is the last passing step, so the true figure lies up to 20 ps above it.

| Figure | Meaning |
|---|---|
| errors | bit errors at the nominal phase |
| bits | bits compared in each run |
| mid_setup_ps | how much later the data may arrive before a bit fails |
| mid_hold_ps | how much earlier the data may arrive before a bit fails |
| lane_setup_ps | least time from a q change to the next rising edge of lane_clk at the pin |
| lane_hold_ps | least time from a rising edge of lane_clk to the next q change |
| clkdiv_ua | average current of cmos_clkdiv, trunks and their wire estimates included |
| demux_ua | average current of the active cmos_demux4 |

## Results

Each corner was run through the CMOS deserialiser bench on the schematic with wire-load estimates, with the real cml2cmos and bias cells as they stood at the time of the run. Every run compared 20 bits with none in error.

| Corner | mid_setup_ps | mid_hold_ps | lane_setup_ps | lane_hold_ps | clkdiv_ua | demux_ua |
|---|---|---|---|---|---|---|
| typ | 320 | 380 | 1244 | 1867 | 402 | 62 |
| slow_hot | 300 | 360 | 1094 | 1980 | 374 | 58 |
@SLOWCOLD@
@FASTCOLD@

The sample margins hold the 150 ps each side that the TEAL architecture (Clocking and deserialiser timing) sets for the boundary between the L2 demux and cmos_demux4, and both cells stay well inside their current budgets (1 mA and 0.2 mA). The margins include the unequal rise and fall delays of the data converter, but not a mismatch between the data and clock converters, and not a duty-cycle error of the clock converter, which moves the fall of `ck` and with it the sample.
