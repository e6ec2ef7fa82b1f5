# CMOS deserialiser: cmos_clkdiv and cmos_demux4

## Design

The last deserialiser stage is sg13_lv CMOS at VDD. One cmos_clkdiv divides the 1.25 GHz clock `ck` from the clock cml2cmos, and sixteen cmos_demux4 share its clocks. The flip-flops of cmos_clkdiv are static transmission-gate master-slave flops, each latch holding through a feedback inverter and a pass gate on the opposite clock, so the divider holds its state in reset. cmos_demux4 is built of dynamic latches (a pass gate into an inverter and a MIM, no keeper) and has 75 transistors and 17 MIMs. A latch there holds a bit for 2.4 ns at most, which the leakage allows at every corner, but the bits are lost while `rst` holds the clocks low, and the outputs mean nothing until the first full group after the clocks restart.

In cmos_clkdiv, `ck2` (625 MHz) toggles on the falling edge of `ck`, and `ck4` (312.5 MHz) toggles on the falling edge of the `ck2` pin, about 300 ps after it at typical. `lane_clk` is a second copy of `ck4` from its own buffer chain, of the same size as the `ck4` trunk, so the logic and the demux output latches see nearly the same edge (lane_clk leads ck4 by about 30 ps at typical, because the ck4 trunk carries the demux pins). The `ck` pin itself serves as the complement clock of the ck2 flop to save one inverter in the sampling path.

We sample on the falling edge of `ck` because data and clock leave identical cml2cmos converters together, so `d` changes a few tens of ps after each rising edge of `ck` and the falling edge sits in the middle of the bit. The edge reaches the demux latches late, though, after the input inverter, the divider flop, the three-stage trunk buffer and two local gates. Each cmos_demux4 therefore delays `d` by three minimum inverters, each loading a MIM, and a fourth inverter that drives the pass gates (about 340 ps at typical, 220 ps at fast_cold and 470 ps at slow_cold). The stages have no stacked devices, because the inner node of a stack is pumped past the rails (see the note on cmos_demux4 nodes pumped past the rails). A MIM does not follow the MOS corner, so this chain spreads a little more over the corners than the divider path, but the setup and hold margins below differ by at most 40 ps at the corners run, so the sample stays within about 20 ps of the middle of the pass window. The delays in this note come from nominal runs of the bench deck with waveforms saved.

| Port | Cell | Direction | Function |
|---|---|---|---|
| ck | cmos_clkdiv | in | 1.25 GHz clock from the clock cml2cmos, 0/VDD |
| rst | cmos_clkdiv | in | active high, holds ck2, ck4 and lane_clk low |
| ck2, ck4 | cmos_clkdiv | out | 625 and 312.5 MHz trunks to the sixteen demuxes |
| lane_clk | cmos_clkdiv | out | 312.5 MHz clock for the logic |
| d | cmos_demux4 | in | 1.25 Gb/s lane from its cml2cmos |
| q3, q2, q1, q0 | cmos_demux4 | out | four bits, q0 the earliest, all launched by the fall of ck4 |

Inside cmos_demux4 two local windows are made from the clocks: `low` is high while ck2 is high and ck4 is low, and `high` while both are high. Each is a nand of ck2 with ck4 or its complement, followed by an inverter. The two nands share their ck2 foot device. Exactly one of ck4 and ck4b is high while ck2 moves, so the node above the foot always hangs on one nand output and never floats. A window opens only while ck2 is high, and ck4 moves only after a fall of ck2, so a window never opens for a moment while both clocks move. A latch in a window closes on a fall of ck2 and stays closed for 2.4 ns, until the same window comes round again. The bits move as follows.

| Latch | Open while | Holds |
|---|---|---|
| rise | ck2 low | the bit at each rise of ck2, for 0.8 ns |
| bit1 | low | the bit at the fall of ck2 that ends the window |
| bit3 | high | the bit at the fall of ck2 that ends the window |
| bit0 | low | the rise bit, moved from the rise latch |
| bit2 | high | the rise bit, moved from the rise latch |
| hold0, hold1 | ck4 high | bit0 and bit1, which their windows would otherwise lose before the outputs close |
| out0 to out3 | ck4 low | the group, from the fall of ck4 to the next rise |

A window for a rise sample would have to be open while ck2 is low, which includes the moment after each fall of ck2 before ck4 has moved, when such a window would open briefly. The rise bits therefore pass through one plain latch first. The rise latch opens on the same fall of ck2 that closes the windows, so an inverter (rise_b) delays its output until the windows have closed (51 ps after the window crosses mid-supply at fast_cold, 88 ps at typical). Two more inverters set the polarity of q0 and q1.

## Bit order and lane_clk timing

Let F be the falling edge of `ck` whose ck2 edge makes `ck4` and `lane_clk` fall. The group launched on that fall of `lane_clk` holds the bit sampled at F and the bits at the three falling edges of `ck` before it: q3 the one at F, q2 the one before, then q1, and q0 three periods before F. For example, if the bits at those four edges are 0, 1, 1, 0 in order of arrival, the outputs become q0 = 0, q1 = 1, q2 = 1, q3 = 0. Where the groups start in the stream depends on when `rst` is released, and the logic finds the word boundary itself.

The outputs change together shortly after `lane_clk` falls (270 to 370 ps at typical, 190 to 250 ps at fast_cold and 390 to 540 ps at slow_cold), and the logic captures them on the next rising edge of `lane_clk`, half a period later. That leaves more than a nanosecond on each side, so the logic's own clock insertion delay can be several hundred ps without harm. The flow should time q0 to q3 as inputs launched by the falling edge of lane_clk.

`rst` is asserted asynchronously and released through two flops clocked on the rising edge of `ck`, so the divider leaves reset half a period clear of its own active edge. Once two rising edges of `ck` have seen `rst` low, `ck2` rises on the next falling edge of `ck`, and `lane_clk` rises one `ck` period later.

## Sizes and current

Every pass gate is minimum (0.15 µm for both devices, l = 0.13 µm), and every latch node in cmos_demux4 carries a MIM of 1.4 to 2.0 µm side, so that the charge a closing pass gate leaves on it stays within about 30 mV of the rail at ff and -40 C. The window and bit latch inverters are 0.3 µm / 0.6 µm, the rise, hold and polarity inverters minimum. The output latches end in 0.6 µm / 1.2 µm inverters, which drive an estimated 20 fF route to the logic each. The window nands have 0.3 µm devices on a shared 0.6 µm ck2 foot and drive 0.3 µm / 0.6 µm inverters. Each demux puts on the ck2 trunk a 0.3 µm / 0.6 µm inverter, the 0.6 µm foot and two 0.3 µm PMOS, and on the ck4 trunk a 0.5 µm / 1.0 µm inverter, one nand input (0.3 µm each side) and six minimum pass-gate devices. In cmos_clkdiv, pass gates and feedback inverters are minimum, except the two feedback inverters that drive the divider masters (0.3 µm / 0.6 µm), and the master, slave and feedback nodes carry MIMs of 1.14 to 2.0 µm side. Every MIM in both cells has its top plate on vss (see the note on the CMOS deserialiser with no operating point at slow_cold). The trunk buffers end in an 8 µm / 16 µm inverter, which drives the sixteen demux clock pins and an estimated 80 fF of trunk wire. The middle stages of the ck4 and lane_clk trunks are 1.5 µm / 3 µm, smaller than a taper of three, to soften the edges at the demux pass gates.

## Bench

The design bench is a plain deck that drives real cml2cmos converters (with the real bias block) from data-level stand-ins of the L2 cml_demux and cml_div2 output stages, with 30 ps edges and data 30 ps behind the clock. It carries one cmos_clkdiv and one active cmos_demux4. The other fifteen demuxes are a stand-in on the trunks. Each clock pin carries the gates that fifteen demuxes put on it (m=15), the inverters and nand inputs loaded by fifteen times the nets they drive and the pass gates as plain gates. This keeps each of the eleven runs of a corner to under a minute (8.9 CPU minutes for the corner at typ). The stand-in still carries the pin loads of the cell before the overstress fix, which are heavier than the present ones (two 0.6 µm nand inputs and 0.6 µm PMOS on ck2, 0.3 µm pass gates and a 0.6 µm nand input on ck4), so the trunk edges in this bench are somewhat slower than in the slice. It sends PRBS7 and samples q0 to q3 at five rising edges of `lane_clk` after a 13 ns start-up. The nominal run finds the group boundary in the PRBS once (the best of 24 alignments, as the logic would), and every run is then compared bit by bit at that boundary. It then moves the data against the clock by bisection, five steps each way (20 ps), to find how far the data can move before a bit fails. A margin is the last passing step, so the true figure lies up to 20 ps above it.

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

typ was run through the CMOS deserialiser bench with `signoff sim`. The bench's corner list has no slow_cold or fast_cold, so those two were run by hand from the same deck with the corner's models, supplies and temperature as the sign-off corners define them (slow_cold: ss, wcs, 1.14 V, VCC = 2.375 V, -40 C; fast_cold: ff, bcs, 1.26 V, VCC = 2.625 V, -40 C). All are on the schematic with wire-load estimates and the real cml2cmos and bias cells of the same commit. slow_hot was not run. The nominal run of every corner compared 20 bits with none in error.

| Corner | mid_setup_ps | mid_hold_ps | lane_setup_ps | lane_hold_ps | clkdiv_ua | demux_ua |
|---|---|---|---|---|---|---|
| typ | 360 | 340 | 1248 | 1855 | 459 | 42.5 |
| slow_cold | 320 | 320 | 1093 | 1949 | 426 | 40.3 |
| fast_cold | 380 | 340 | 1363 | 1778 | 494 | 44.6 |

The same bench with the cells before the overstress fix gave the following.

| Corner | mid_setup_ps | mid_hold_ps | lane_setup_ps | lane_hold_ps | clkdiv_ua | demux_ua |
|---|---|---|---|---|---|---|
| typ | 360 | 360 | 1374 | 1815 | 467 | 42.8 |
| slow_cold | 340 | 320 | 1299 | 1883 | 434 | 39.9 |
| fast_cold | 360 | 380 | 1435 | 1757 | 505 | 45.9 |

The sample margins hold the 150 ps each side that the TEAL architecture (Clocking and deserialiser timing) sets for the boundary between the L2 demux and cmos_demux4, and both cells stay well inside their current budgets (1 mA and 0.2 mA). The fix moved each margin by at most 40 ps. The outputs change about 200 ps later after the fall of lane_clk at slow_cold than before, which still leaves more than 1 ns to the next rise. The VDD current of one cmos_clkdiv and sixteen cmos_demux4 at typ is 1138 µA against 1152 µA before. The stand-in on the trunks still carries the older, heavier pin loads, so the cmos_clkdiv figure after the fix is on the high side. The margins include the unequal rise and fall delays of the data converter, but not a mismatch between the data and clock converters, and not a duty-cycle error of the clock converter, which moves the fall of `ck` and with it the sample.

The static cmos_demux4 (178 transistors, nine flops with keepers) gave, on the same bench with its own stand-in, 300 to 340 ps of setup and 360 to 400 ps of hold over the four corners and drew 54 to 67 µA. With the dynamic cell as it was before the overstress fix (82 transistors, no MIMs, in runs with the cml2cmos of that time) the setup margin was 20 ps larger at every corner, the hold margin the same at typ and fast_cold and 20 ps and 40 ps smaller at slow_hot and slow_cold, and the demux drew a quarter to a third less. cmos_clkdiv drew 60 to 70 µA more than with the static cell, because each demux then put more gate on the trunks. In a 100 ns transient of one cmos_demux4 alone at typical (driven through inverters, one thread), ngspice spent 46.3 s in the transient for the static cell and 22.0 s for the dynamic one.

The storage nodes of the dynamic cell before the overstress fix, which had no MIMs, were checked in nominal runs with waveforms. At slow_hot a window latch node moves at most 96 mV from its rail while it holds, most of it clock feedthrough at the edges, and at ff, 105 C and VDD = 1.26 V at most 78 mV, against a switching point near half the supply.
