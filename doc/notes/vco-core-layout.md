# Oscillator core layout

The core is drawn by `layout/vco_core.py`, one KLayout script that places the kit's PCells (npn13G2, rppd, cmim, sg13_lv_nmos and sg13_hv_pmos) at the sizes of `cells/vco_core.spice` and draws every wire itself. `make layout` writes `build/gds/vco_core.gds`, and `signoff/vco_core.toml` holds DRC, LVS and the band-coverage row on the extracted core. The picture is `doc/plots/vco_core_layout.png`, made by `make plots` from the GDS.

![vco_core as drawn, 154.0 x 180.0 um, 27,718 um2](../plots/vco_core_layout.png)

## Floorplan

Stage I is drawn once as the cell `vco_stage` and stage Q is the same cell mirrored about the vertical centre line, so every device, cap and wire of one stage has its twin at the same distance from the axis. A 12 um channel between the two stages carries the ring nodes across to the other stage's main-pair bases, and the ring bias and fine-tune lines up and down.

Each stage is a cap block with its core above it. From the bottom up:

| Part | Contents |
|---|---|
| Cap block, P column | the 31 band units of the stage's P node, one group of 2^k units per bit with its bottom plates joined on Metal5, and the 218 fF fixed cap on top |
| Cap block, switch column | the five band switches, each between the bottom plates of its bit, with both 10 kohm bleeds and a substrate tie; the ground spine and the gate tracks to the band lines |
| Cap block, N column | the N node's units and fixed cap, mirrored about the switch column |
| Tail row | the fine-tune copy (sg13_hv_pmos in its own well), the cross tail and the main tail with their emitter and Vce relief resistors |
| Pair row | cross pair outside, main pair by the channel, emitters joined on Metal2 |
| Node lines and loads | N and P lines on Metal3, the two 54 ohm loads, then the VCC strap |

The top plates of each node's units are strung on TopMetal1 rows into a TopMetal1 spine on the far side of its column from the switches, and the spine climbs to the node's line in the core. Ground runs on a Metal3 strap under each core and one under the cap blocks, joined through the switch columns. The ring bias filter cap (35 x 35 um), the 270 ohm feed and the hold current path sit below the cap blocks. The fine-tune diode sits above the VCC strap at the centre.

| Layer | Use |
|---|---|
| Metal1, Metal2 | device terminals, HBT emitters, short joins |
| Metal3 | node lines, base lines, supply and ground straps, band lines |
| Metal4 | vertical runs: cross-pair bases, channel crossings, vring, itune, band gate tracks |
| Metal5 | band unit bottom plates and their straps to the switches |
| TopMetal1 | MIM top plates and the node spines |

The supply and ground straps are 3 um of Metal3 for a stage's 5.5 mA of loads and up to 3.5 mA of cross tail, and the copy's supply comes down on two 1 um Metal4 runs. No current-density rule was checked, since signoff runs none.

The ports are labelled on metal in the top cell: ip, in, qp and qn on the TopMetal1 spines, the band bits, vcc and vss on Metal3, vbias and itune on Metal1. vdd has no device in the core and is a labelled Metal3 pad only.

## Area

The cell measures 154.0 x 180.0 um, 27,718 um², which is the area signoff reports (`vco_core.area_um2`). The two cap blocks (124 band units, four fixed caps, the switches and bleeds) and the filter cap take about 40 % of it.

## What DRC and LVS needed

DRC is the kit's KLayout deck as signoff runs it (`signoff run signoff/vco_core.toml --only drc`). The first layout had five kinds of error, each fixed in the script:

| Rule | Cause | Fix |
|---|---|---|
| Offgrid (Metal1 to Via4) | via rows spread at arbitrary fractions of a strap | every coordinate is snapped to the 5 nm grid |
| Gat.b | the PMOS gate bars started 50 nm above the gate ends | the bars start at the gate ends |
| pSD.b | 0.3 um between a resistor's pSD and an npn13G2's | 0.5 um |
| M1.b | a notch between the diode's last drain strip and its via | the via moved up onto the drain bar |
| V2.b | the switch column's ground via next to a tail resistor's vias | the ground via moved down |

DRC has been clean since the script's first commit, 18f9fb6.

LVS cannot match the schematic as committed. `cells/vco_core.spice` still holds the wire-load estimates cw1 to cw5, which are ideal capacitors, and signoff refuses them ("the schematic holds ideal elements, which can't be drawn"). On a copy of the project with those five lines deleted and nothing else changed, LVS matches 190 devices and 14 ports. Each band switch is drawn as one PCell of 2^(k+1) fingers and matches the schematic's m = 2^k devices, and the MIM top plates are on the node side as the schematic orders them.

The fix is to delete cw1 to cw5 from `cells/vco_core.spice` when the layout key goes into `signoff/teal.toml`, so the slice simulates the extraction in their place. The route from the core to the clock buffers stays estimated in `top/clocking.spice` (cwip to cwtune), which the drawn core does not hold (design review U6).

## Schematic against extracted

The vco bench deck (`benches/vco.sp`) runs unchanged for the core's bench, with the clocking parent, its DAC, clock buffers and the slice's clock loads, so only the core differs between the two columns. The extracted runs use signoff's Magic netlist of the layout at e591484 on a copy without cw1 to cw5 (wiring as capacitance only). typ comes from `signoff sim signoff/vco_core.toml vco_core --corner typ` with the deck's 10 Gohm node shunts, the other three corners from `signoff run -j 2 signoff/vco_core.toml` in the same copy with 1 Gohm shunts (eaa990e, since reverted). A shunt of 1 Gohm on a node of the 2.5 V ring carries at most 2.5 nA. The schematic's typ is `signoff sim signoff/vco_core.toml vco_core --corner typ --schematic`, and its other corners are the vco rows of the README.

| Corner | Band 31 at fine 0, schematic / extracted (GHz) | Band 0 at fine 255, schematic / extracted (GHz) | uncovered_mhz, extracted | I/Q phase, schematic / extracted (deg) |
|---|---|---|---|---|
| typ | 3.765 / 3.631 (-3.6 %) | 6.422 / 5.924 (-7.8 %) | 0 | 90.01 / 90.04 |
| slow_hot | 3.221 / 3.108 (-3.5 %) | 5.358 / 4.956 (-7.5 %) | 294 | 90.04 / 90.00 |
| slow_cold | 3.069 / 2.972 (-3.2 %) | 5.527 / 5.109 (-7.6 %) | 141 | 90.81 / 90.61 |
| fast_cold | 4.414 / 4.258 (-3.5 %) | 7.742 / 7.127 (-7.9 %) | 0 | 90.02 / 89.89 |

The top of every band falls by 7.5 to 7.9 % and the bottom by about 3.5 %, because the wiring adds a fixed capacitance that counts more against the small node capacitance of band 0 than against band 31's. The I/Q phase stays within 0.2 degrees of the schematic. The coverage row fails at both slow corners, which doc/notes/vco-core-extracted-coverage.md explains.

The wiring capacitance per node, summed from the extracted netlist (`signoff extract`, same layout), is:

| Node | Total (fF) | To vss | To its band bottom plates | To the other node of its stage |
|---|---|---|---|---|
| ip | 47.8 | 23.6 | 13.8 | 3.4 |
| in | 43.8 | 21.1 | 13.8 | 3.4 |
| qp | 45.9 | 22.6 | 13.8 | 3.4 |
| qn | 45.5 | 22.1 | 13.8 | 3.4 |

The schematic carries 12 fF a node for the same wiring. About 14 fF of the extracted figure is the fringe of the MIM top plates to their own bottom plates, which the kit's cap_cmim model leaves to extraction. It counts in full only while that bit's switch is on. ip carries 1.9 fF more than its twin qp and in 1.7 fF less than qn, because the four crossings of the channel are not the same length. The whole extracted wiring is 728 fF (`vco_core.wiring_fF`), most of it on the band lines and the bias lines. itune and vring carry 63 and 61 fF, against the 3 fF estimate on itune.

## Runs and CPU time

| Run | Where | Result | CPU |
|---|---|---|---|
| `signoff run signoff/vco_core.toml --only drc` | project | DRC clean | 15 to 34 s |
| `signoff run -j 1 signoff/vco_core.toml` | project at 17efda2 | DRC passes, LVS fails on cw1 to cw5, pex passes and the bench runs on Magic's netlist at the four corners, and spec errors because typ lost the pushing point's operating point again; SIGNOFF FAIL, run before the pending rows for LVS and coverage were added | 41.4 min (2496 s wall) |
| `signoff run -j 2 signoff/vco_core.toml` | copy without cw1 to cw5, e591484 | DRC and LVS pass, spec fails: typ found no operating point at its first point, slow_hot and slow_cold measured but uncovered | 27.3 min (1289 s wall on two cores) |
| the bench at slow_hot, slow_cold, fast_cold within that run | same | 16, 18 and 45 points | 6.0, 5.5 and 15.6 min |
| `signoff sim ... --corner typ`, 10 Gohm shunts | same copy | map complete, pushing step found no operating point | 13.6 min, 38 points |
| `signoff sim ... --corner typ --schematic` | copy of the project at 18f9fb6 | every figure as in the README | 6.9 min |

The bench's CPU time grows with the number of bands that reach the window. fast_cold has the most, and with the extraction's 540 capacitors a point costs about 20 s against about 10 s on the schematic.

## Operating points of the extracted core

signoff's Magic netlist carries no `selft=0` on the npn13G2 instances, so the extracted core runs with the kit's default self-heating while the schematic runs without it. Both reach their operating points only after dynamic gmin stepping fails, on 39 of 40 points at typ either way. On the extracted core the VBIC temperature limiting also received a NaN, and at typ the operating point failed outright on one point in each of two runs: the pushing point (band 8, fine 128, VCC 10 mV up) with 10 Gohm node shunts, and band 31 at fine 0 with 1 Gohm. A failed operating point voids the whole corner. The same extraction with `selft=0` added to its 13 npn13G2 lines, given to signoff as its `extracted` netlist in a copy, found every operating point in the runs of doc/notes/vco-core-extracted-coverage.md. It moves band 0's top by less than 1 %, so the coverage failure is the wiring's and not the self-heating's. Carrying the schematic's `selft=0` into the simulated netlist needs the project's own extraction (`extracted` in the cell's entry, made from Magic's by a build step), which is proposed and not made.
