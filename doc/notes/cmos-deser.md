# CMOS deserialiser: cmos_clkdiv and cmos_demux4

## Design

The last deserialiser stage is sg13_lv CMOS at VDD. One cmos_clkdiv divides the 1.25 GHz clock `ck` from the clock cml2cmos, and sixteen cmos_demux4 share its clocks. The flip-flops of cmos_clkdiv are static transmission-gate master-slave flops with clocked keepers, so the divider holds its state in reset. cmos_demux4 is built of dynamic latches (a pass gate into an inverter, no keeper) and has 82 transistors. A latch there holds a bit for 2.4 ns at most, which the leakage allows at every corner, but the bits are lost while `rst` holds the clocks low, and the outputs mean nothing until the first full group after the clocks restart.

In cmos_clkdiv, `ck2` (625 MHz) toggles on the falling edge of `ck`, and `ck4` (312.5 MHz) toggles on the falling edge of the `ck2` pin, about 220 ps after it at typical. `lane_clk` is a second copy of `ck4` from its own buffer chain, of the same size as the `ck4` trunk, so the logic and the demux output latches see nearly the same edge (lane_clk leads ck4 by about 30 ps at typical, because the ck4 trunk carries the demux pins). The `ck` pin itself serves as the complement clock of the ck2 flop to save one inverter in the sampling path.

We sample on the falling edge of `ck` because data and clock leave identical cml2cmos converters together, so `d` changes a few tens of ps after each rising edge of `ck` and the falling edge sits in the middle of the bit. The edge reaches the demux latches late, though, after the input inverter, the divider flop, the three-stage trunk buffer and two local gates. Each cmos_demux4 therefore delays `d` by a chain of the same kind of gates (an inverter, a stacked pair, a stack of three and an inverter, 345 ps at typical). The stacked devices have 0.15 µm channels, which set the delay without adding stages. Because the two paths are made of similar gates, they track over process, supply and temperature and the sample stays near mid-bit at every corner.

| Port | Cell | Direction | Function |
|---|---|---|---|
| ck | cmos_clkdiv | in | 1.25 GHz clock from the clock cml2cmos, 0/VDD |
| rst | cmos_clkdiv | in | active high, holds ck2, ck4 and lane_clk low |
| ck2, ck4 | cmos_clkdiv | out | 625 and 312.5 MHz trunks to the sixteen demuxes |
| lane_clk | cmos_clkdiv | out | 312.5 MHz clock for the logic |
| d | cmos_demux4 | in | 1.25 Gb/s lane from its cml2cmos |
| q3, q2, q1, q0 | cmos_demux4 | out | four bits, q0 the earliest, all launched by the fall of ck4 |

Inside cmos_demux4 two local windows are made from the clocks: `low` is high while ck2 is high and ck4 is low, and `high` while both are high. Each is a nand of ck2 with ck4 or its complement, followed by an inverter. A window opens only while ck2 is high, and ck4 moves only after a fall of ck2, so a window never opens for a moment while both clocks move. A latch in a window closes on a fall of ck2 and stays closed for 2.4 ns, until the same window comes round again. The bits move as follows.

| Latch | Open while | Holds |
|---|---|---|
| rise | ck2 low | the bit at each rise of ck2, for 0.8 ns |
| bit1 | low | the bit at the fall of ck2 that ends the window |
| bit3 | high | the bit at the fall of ck2 that ends the window |
| bit0 | low | the rise bit, moved from the rise latch |
| bit2 | high | the rise bit, moved from the rise latch |
| hold0, hold1 | ck4 high | bit0 and bit1, which their windows would otherwise lose before the outputs close |
| out0 to out3 | ck4 low | the group, from the fall of ck4 to the next rise |

A window for a rise sample would have to be open while ck2 is low, which includes the moment after each fall of ck2 before ck4 has moved, when such a window would open briefly. The rise bits therefore pass through one plain latch first. The rise latch opens on the same fall of ck2 that closes the windows, so an inverter (rise_b) delays its output until the windows have closed (23 ps after the window crosses mid-supply at fast_cold, 32 ps at typical). Two more inverters set the polarity of q0 and q1.

## Bit order and lane_clk timing

Let F be the falling edge of `ck` whose ck2 edge makes `ck4` and `lane_clk` fall. The group launched on that fall of `lane_clk` holds the bit sampled at F and the bits at the three falling edges of `ck` before it: q3 the one at F, q2 the one before, then q1, and q0 three periods before F. For example, if the bits at those four edges are 0, 1, 1, 0 in order of arrival, the outputs become q0 = 0, q1 = 1, q2 = 1, q3 = 0. Where the groups start in the stream depends on when `rst` is released, and the logic finds the word boundary itself.

The outputs change together shortly after `lane_clk` falls (230 ps at typical, 165 ps at fast_cold and 330 ps at slow_hot), and the logic captures them on the next rising edge of `lane_clk`, half a period later. That leaves more than a nanosecond on each side, so the logic's own clock insertion delay can be several hundred ps without harm. The flow should time q0 to q3 as inputs launched by the falling edge of lane_clk.

`rst` is asserted asynchronously and released through two flops clocked on the rising edge of `ck`, so the divider leaves reset half a period clear of its own active edge. Once two rising edges of `ck` have seen `rst` low, `ck2` rises on the next falling edge of `ck`, and `lane_clk` rises one `ck` period later.

## Sizes and current

Pass gates are 0.3 µm for both devices and latch inverters 0.3 µm / 0.6 µm, all at l = 0.13 µm. The output latches end in 0.6 µm / 1.2 µm inverters, which drive an estimated 20 fF route to the logic each. The window nands use 0.6 µm devices and drive 0.5 µm / 1.0 µm inverters, so a window closes within about two gate delays of the ck2 pin. Each demux puts on the ck2 trunk a 0.3 µm / 0.6 µm inverter and two nand inputs, and on the ck4 trunk a 0.5 µm / 1.0 µm inverter, one nand input and six pass gates. In cmos_clkdiv, pass gates are 0.3 µm, latch inverters 0.3 µm / 0.6 µm and keepers the minimum 0.15 µm. The trunk buffers taper by three up to an 8 µm / 16 µm inverter, which drives the sixteen demux clock pins and an estimated 80 fF of trunk wire.

## Bench

The design bench is a plain deck that drives real cml2cmos converters (with the real bias block) from data-level stand-ins of the L2 cml_demux and cml_div2 output stages, with 30 ps edges and data 30 ps behind the clock. It carries one cmos_clkdiv and one active cmos_demux4. The other fifteen demuxes are a stand-in on the trunks. Each clock pin carries the gates that fifteen demuxes put on it (m=15), the inverters and nand inputs loaded by fifteen times the nets they drive and the pass gates as plain gates. This keeps each of the eleven runs of a corner to about half a minute. It sends PRBS7 and samples q0 to q3 at five rising edges of `lane_clk` after a 13 ns start-up. The nominal run finds the group boundary in the PRBS once (the best of 24 alignments, as the logic would), and every run is then compared bit by bit at that boundary. It then moves the data against the clock by bisection, five steps each way (20 ps), to find how far the data can move before a bit fails. A margin is the last passing step, so the true figure lies up to 20 ps above it.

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

Each corner was run through the CMOS deserialiser bench with `signoff sim` on the schematic with wire-load estimates, with the real cml2cmos and bias cells as they stood at the time of the run. The nominal run of every corner compared 20 bits with none in error.

| Corner | mid_setup_ps | mid_hold_ps | lane_setup_ps | lane_hold_ps | clkdiv_ua | demux_ua |
|---|---|---|---|---|---|---|
| typ | 340 | 380 | 1374 | 1815 | 467 | 43 |
| slow_hot | 320 | 340 | 1278 | 1906 | 433 | 40 |
| slow_cold | 360 | 360 | 1299 | 1883 | 434 | 41 |
| fast_cold | 340 | 380 | 1436 | 1757 | 505 | 46 |

The sample margins hold the 150 ps each side that the TEAL architecture (Clocking and deserialiser timing) sets for the boundary between the L2 demux and cmos_demux4, and both cells stay well inside their current budgets (1 mA and 0.2 mA). The margins include the unequal rise and fall delays of the data converter, but not a mismatch between the data and clock converters, and not a duty-cycle error of the clock converter, which moves the fall of `ck` and with it the sample.

The static cmos_demux4 (178 transistors, nine flops with keepers) gave, on the same bench with its own stand-in, 300 to 340 ps of setup and 360 to 400 ps of hold over the four corners and drew 54 to 67 µA. With the dynamic cell the setup margin is 20 ps larger at every corner, the hold margin is the same at typ and fast_cold and 20 ps and 40 ps smaller at slow_hot and slow_cold, and the demux draws a quarter to a third less. cmos_clkdiv draws 60 to 70 µA more than before, because each demux now puts more gate on the trunks. In a 100 ns transient of one cmos_demux4 alone at typical (driven through inverters, one thread), ngspice spent 46.3 s in the transient for the static cell and 22.0 s for the dynamic one.

The storage nodes were checked in nominal runs with waveforms. At slow_hot a window latch node moves at most 96 mV from its rail while it holds, most of it clock feedthrough at the edges, and at ff, 105 C and VDD = 1.26 V at most 78 mV, against a switching point near half the supply.
