# Band coverage of the extracted core at the slow corners

The coverage row (vco_core_coverage, the specification's band range on the extracted layout) fails at slow_hot and slow_cold. On the drawn core, band 0 at fine code 255 reaches 4.956 GHz at slow_hot and 5.109 GHz at slow_cold, so 294 and 141 MHz at the top of 4.75 to 5.25 GHz are reached by no band. typ and fast_cold cover the window. The runs are those of doc/notes/vco-core-layout.md.

## Cause

The schematic estimates the core's wiring at 12 fF a ring node (cw1 to cw4). The extracted core carries 44 to 48 fF a node. About 14 fF of that is the MIM top plates' fringe to their own bottom plates, which counts in full only while that bit's switch is on. The rest counts at band 0 as well, where the node capacitance is smallest. Its parts below are worked out from the lengths drawn and Magic's area and fringe capacitance of each layer, and they add up to about the extracted 23 fF to ground and 1.7 fF to VCC:

| Part | About (fF) |
|---|---|
| TopMetal1 spine of the node, about 105 um along the cap column and up to the core | 8 |
| Metal3 node line across the stage, 70 um | 5 |
| fixed cap top plate fringe to its grounded bottom plate | 2.5 |
| the other stage's base line and the channel crossing | 3.5 |
| collectors, load contact, cross base and risers | 3 |
| the other node of the stage, 3.4 fF seen differentially | 7 |

The schematic left band 0 only 2 % above 5.25 GHz at slow_hot, so any wiring beyond the estimate of a few fF breaks the row there. The layout lowers the top of every band by 7.5 to 7.9 % and the bottom by about 3.5 % at all four corners.

Self-heating is not the cause. Magic's netlist has no `selft=0` on its npn13G2 lines, unlike the schematic. With `selft=0` added to all 13 of them (a copy, given to signoff as its `extracted` netlist, layout of e591484, 10 Gohm shunts) band 0 at fine 255 reads 4.926 GHz at slow_hot and 5.068 GHz at slow_cold, 325 and 182 MHz uncovered (`signoff sim signoff/vco_core.toml vco_core --corner slow_hot` and `slow_cold` in that copy).

## Fix

The layout cannot give back 20 fF a node. The spines, node lines and crossings are already short for a cap bank of 62 units and two 218 fF caps a stage, and the cheap changes left (moving the node lines next to the cap block, narrower spines) are worth about 3 fF.

The circuit must take the wiring into its node budget instead. The direct change is to shrink the four fixed caps xcfip to xcfqn by the wiring beyond the estimate. A copy with the fixed caps at 11 x 11 um (183 fF instead of 218 fF), drawn by the same script and run like the comparison above with `selft=0` carried over, gave:

| Corner | Band 31 at fine 0 (GHz) | Band 0 at fine 255 (GHz) | uncovered_mhz | CPU (min) |
|---|---|---|---|---|
| typ | 3.780 | 6.312 | 0 | 12.2 |
| slow_hot | 3.242 | 5.294 | 0 | 7.5 |
| slow_cold | 3.099 | 5.473 | 0 | 9.0 |
| fast_cold | 4.418 | 7.571 | 0 | 13.1 |

At 5.294 GHz the top at slow_hot keeps only 0.8 % above 5.25 GHz, against the 2 % the schematic was sized for. The bottom rises by 3.7 to 5 % from the extracted core with 218 fF caps, to about where the schematic had it. The crossing ff_bcs_hot, where band 31 sat at 4.640 GHz on the schematic (doc/notes/crossed-corners.md), would then be 1 to 2 % below 4.75 GHz. That is an estimate from these shifts, and the crossings were not run. The fixed caps, the band unit and the cw estimates in `cells/vco_core.spice` belong to the ring's design (doc/notes/vco-design.md), so the change is proposed here and not made. Whichever way it goes, the wire loads cw1 to cw4 should become the extracted figure, and the bench must be rerun at the four corners and at the crossings.
