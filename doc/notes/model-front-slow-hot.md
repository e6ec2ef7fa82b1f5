# Front-end operating point at slow_hot

## Design
The model bench takes the front end's .ac transfer and .noise from one deck that holds the
transmitter, the channel, both pads, rx_term, both CTLE stages, the bias block, two parked
clk_buf and the four samplers. Their joint operating point is started from `.nodeset` lines
with every node of the bias block alone and of the front end on sources at the bias values.
Each start is tried with the default solver, then with gmin stepped by a factor of 3, then with
gmin 1e-11 S and 10 Gohm shunts, and the unloaded bias values take all three before the loaded
ones.

## What failed
On a6d5057 and on 96ef8cb the model bench at slow_hot stopped with "front end: no start gave an
operating point". Every try went through dynamic gmin stepping, true gmin stepping, source
stepping and ngspice's transient fallback, which ended on a time step too small with every node
at NaN. On 8a04b32 the same bench converged at slow_hot by true gmin stepping. The lane makes
the same model runs, so it had no figure at slow_hot either.

## Cause
Direct iteration does not solve the joint deck at typ or at slow_hot, even from the nodesets.
It stops after the VBIC NaN, and the point comes from gmin stepping. At typ dynamic gmin
stepping converges. At slow_hot it fails, and the point then hangs on true gmin stepping, which
converged on 8a04b32 and fails since.

Hot decks are hard for ngspice here even when they are tiny. One npn13G2 with 240 ohm to VCC
and its base on a source fails direct iteration at 70, 80 and 105 °C with self-heating on. With
it off, the deck fails at 104, 105, 110 and 125 °C and passes from 27 to 103 °C and at
104.5 °C, and 12 of the 15 loads and base voltages that we tried at 105 °C failed. Nodesets at
the solution, itl1 up to 5000 and looser tolerances did not change that. A
`.dc temp 100 105 0.5` sweep of the same deck walks to 105 °C without trouble and lands on the
point that gmin stepping finds (1.91503 V), so the point itself is sound and only the way to it
is missing.

Whether true gmin stepping gets through depends on small details of the deck. Each of the two
cell changes since 8a04b32 that reach this deck breaks it on its own (the bias replica's 2 µm
shift source of 96ef8cb and the clk_buf followers of a6d5057), and so do parts of the deck that
carry no current at DC:

| Joint deck at slow_hot, nodesets solved for its own cells, `op` by hand | Result |
|---|---|
| as the bench wrote it on 8a04b32 | true gmin stepping, converged in 18 s, vbn 0.96372 V, vcm 1.97146 V |
| d4acd2d | failed, transient fallback |
| d4acd2d with the clk_buf followers of 8a04b32 | failed |
| d4acd2d with the bias replica's shift source back at 1 µm | failed |
| 8a04b32 with that shift source at 2 µm | failed |
| d4acd2d without the four samplers | failed |
| d4acd2d without samplers and clk_buf (bias, CTLE, rx_term, pads, channel) | failed |
| the same without the pads | converged in 4 s |
| the same without the transmitter and channel | converged in 1.3 s |
| d4acd2d with self-heating on in bias and in the clk_buf followers | failed |
| d4acd2d, `gminfactor=3` | true gmin stepping, converged in 25 s, vbn 0.96372 V, vcm 1.97146 V |
| d4acd2d, `gminfactor=2` | converged in 50 s, vbn 0.96372 V |
| d4acd2d with the 1 µm shift source, `gminfactor=3` and `gminfactor=2` | failed |
| 8a04b32 with the 2 µm shift source, `gminfactor=3` | failed |

The holding latches of the samplers (D0 and E0 masters, D1 and E1 slaves) sit balanced between
their two states in this deck, but they are not the cause either. 10 nA into one side of each
did not help, and the deck failed without them.

## Fix
The front end now takes gmin stepped by a factor of 3 as the second setting of each start
(`model::front_attempts` in scripts/model.tcl). At slow_hot the default try still fails after
about two CPU minutes, and the second one converges to the point that 8a04b32 reached, within
4 µV on vcm. This is a solver setting that converges on this tree, not a robust cure. In the table
it fails on the decks that differ from this tree by one of the two cell changes, so the next
change to the bias block, the clk_buf or the CTLE can lose slow_hot again. A robust start would have to reach 105 °C without
gmin stepping, for example by a temperature sweep, but ngspice's .ac and .noise solve their own
operating point from scratch.

## Runs
`signoff sim signoff/teal.toml model --corner C` on d4acd2d with the change, schematic with
wire-load estimates, model figures. At typ, slow_cold and fast_cold the first setting converges
as before, so their decks are unchanged, and lock_us, phase_error_ui, ber and jtol_uipp match
those of the whole run of a6d5057 at the three corners. CPU minutes are the user time of the
whole command on a shared machine.

| Figure | slow_hot | typ | slow_cold | fast_cold |
|---|---|---|---|---|
| eye_pd_mv | 242.17 | 274.00 | 291.24 | 283.56 |
| eye_prbs_mv | 262.03 | 292.15 | 314.42 | 307.81 |
| pulse_main_mv | 188.95 | 200.24 | 234.36 | 206.21 |
| cursor_m1_mv | 12.492 | 9.8665 | 13.617 | 7.0056 |
| cursor_p1_mv | -3.3769 | -18.146 | -17.533 | -30.879 |
| cursor_p2_mv | -32.479 | -28.276 | -44.549 | -18.571 |
| lock_offset_ui | -0.011242 | -0.016168 | -0.015376 | -0.020752 |
| eye_prbs_lock_mv | 257.67 | 272.10 | 291.02 | 288.49 |
| noise_mv_rms | 1.1399 | 1.1733 | 1.1383 | 1.2059 |
| aperture_ps | 2.5 | 1.875 | 2.1875 | 1.25 |
| aperture_delay_ps | 14.531 | 12.969 | 15.312 | 11.406 |
| osc_pushing_ppm_mv | -454.56 | -649.87 | -543.13 | -862.77 |
| phase_noise_dbc_hz_1mhz | -81.338 | -82.187 | -81.782 | -82.731 |
| osc_band | 11 | 12 | 14 | 8 |
| osc_ghz | 4.9554 | 4.9526 | 4.962 | 5.0315 |
| lock_us | 6.965 | 7.401 | 7.401 | 6.959 |
| phase_error_ui | 0.325 | 0.3344 | 0.3562 | 0.3598 |
| jtol_uipp | 0 | 0 | 0.15 | 0 |
| cid_bit_errors | 0 | 0 | 0 | 0 |
| ber | 5.1887e-05 | 1.9252e-06 | 0.028886 | 1.7161e-05 |
| CPU minutes | 6.2 | 4.2 | 8.1 | 5.8 |

rj_ui_rms (0.01) and sampler_offset_mv (10) are the model's stated values at every corner. At
slow_hot the joint point has vbn 0.96372 V, vbm 0.52444 V and vcm 1.97146 V. The phase-error
and BER rows miss at slow_hot as at every other corner, and the jitter-tolerance row misses as
at typ and fast_cold. The lane at slow_hot was not run.

The front end's point came from dynamic gmin stepping at typ and from source stepping at
fast_cold. At slow_cold it came from ngspice's transient fallback, with vcm at 1.793 V, so that
corner's point is still not a DC solution (model-design.md). That was so before
this change as well, and this change does not mend it.

## Self-heating of devices with selft=0
While narrowing this down we found that ngspice 45 gives an npn13G2 with self-heating off the
temperature rise of another, self-heated npn13G2 in the same deck. The bias block alone at
slow_hot gives vbn 0.97361 V. With one unrelated npn13G2 added on its own nodes (300 ohm to
VCC, base at 0.85 V, 32.9 K of self-heating) and listed after the bias block, vbn falls to
0.94379 V and the bandgap's emitter node rises from 0.33975 to 0.37438 V. The bias block alone
at 135 °C gives 0.94517 V. Listed before the bias block, or with its own self-heating off, the
added device leaves vbn at 0.97361 V. So a device with `selft=0` runs at the rise of whichever
self-heated device ngspice evaluated before it. All 20 npn13G2 of bias, the 4 of every
cml2cmos, the 30 of every cml_demux and the two followers of every clk_buf have `selft=0`.

This explains why the bias block in the joint front-end deck sits about 10 mV below the bias
block alone on vbn (model-front-operating-point.md). At slow_hot the joint point has vbn
0.96372 V against 0.97361 V alone, while the unit replica's emitter stays at 0.2144 V in both,
so the replica carries the same current at a 10 mV lower Vbe. The bandgap's emitter node is
11 mV higher. Both are what a bias block about 10 K too hot gives, and the gap is not a load.
The oscillator runs hold vbn at the joint value, and the lane's whole-slice runs carry the same
error, so both see a bias block that is several kelvin too hot, by an amount that depends on the
order of the instances in the deck. No run here has changed this. It needs one self-heating
setting for every HBT in a deck, and it bears on the notes that chose `selft=0` as a cure for
stalls (lane-converter-timestep.md).
