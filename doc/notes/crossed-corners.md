# Crossed corners

The locked corners move everything together, so slow MOS always comes with slow passives, slow HBTs and both supplies low, and fast MOS with fast parts and both supplies high. The specification lets each of these move on its own, so we ran the short block benches once at six crossings that the locked set never reaches. The crossings live in benches/crossed.toml, which holds the same cells and benches as signoff/teal.toml but no rows and no locked limits. Each run was `signoff sim benches/crossed.toml BENCH --corner NAME`, on the schematic with wire-load estimates.

## Crossings

Both supplies hold 5 % on their own regulators and the temperature runs from -40 to 105 °C.

| Corner | MOS | res, cap, HBT | Temp (°C) | VDD (V) | VCC (V) | Why |
|---|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | -40 | 1.14 | 2.375 | slow sg13_lv tails and switches against the smallest CML swing (rppd 10 % low), and the ring's fast end with slow band switches |
| ff_wcs_hot | ff | wcs | 105 | 1.14 | 2.375 | fast MOS hot at low supply against slow passives and HBTs, the ring's slow end with fully effective band caps |
| ff_bcs_hot | ff | bcs | 105 | 1.14 | 2.375 | everything fast and hot at low supply, which no locked corner pairs |
| slow_hot_vcc_high | ss | wcs | 105 | 1.14 | 2.625 | slow_hot with VCC at its top, the ring's slow end because its frequency falls with VCC (about -650 ppm/mV) |
| fast_cold_vcc_low | ff | bcs | -40 | 1.26 | 2.375 | fast_cold with VCC at its bottom, the fast HBT end where the L2 margin was smallest |
| sf_cold | sf | wcs | -40 | 1.14 | 2.375 | slow_cold with the PMOS fast, to see the skew alone in the converter's mirrors and inverters |

signoff wants a typical corner and two process extremes in a configuration of kind analog, so the file also carries typ. It is the locked one and was only run for the sampler's reference.

Not every bench ran at every crossing. The ring follows RC, temperature and VCC, so the vco bench ran at its fast end (ss_bcs_cold) and its two slow ends (ff_wcs_hot, slow_hot_vcc_high). The deserialiser has only HBTs and vbm tails, so sf_cold adds nothing there. The bench front is the model bench up to its parameter file and eyes, without the loop around the logic. It takes 2 to 8 CPU minutes a corner, so it ran at the two corners most unlike the locked ones (ss_bcs_cold, ff_bcs_hot) and at ff_wcs_hot, where it stopped.

The sampler ran without mismatch (`--samples 0`). signoff refuses a single sample (it takes 0, or 2 or more), and a few draws say nothing about a 3 sigma row. The nominal run shows whether the sampler still resolves and how its hysteresis moves.

## Results

The limits are those of the project's rows (the specification's for the binding ones), given here for reading. The last column is the spread over the four locked corners in the results table of the README.

| Figure | Limit | ss_bcs_cold | ff_wcs_hot | ff_bcs_hot | slow_hot_vcc_high | fast_cold_vcc_low | sf_cold | Locked corners |
|---|---|---|---|---|---|---|---|---|
| cml2cmos mid_v (V) | 0.8 to 0.9 | 0.874 | **0.797** | 0.842 | 0.869 | 0.851 | 0.844 | 0.843 to 0.874 |
| cml2cmos tail_room_v (V) | ≥ 0.2 | 0.350 | 0.453 | 0.445 | 0.347 | 0.467 | 0.413 | 0.377 to 0.451 |
| cml2cmos duty_pct (%) | 45 to 55 | 51.2 | 48.7 | 48.1 | 50.5 | 49.2 | 49.6 | 49.8 to 51.3 |
| cml2cmos delay_ps (ps) | ≤ 650 | 570 | 504 | 472 | 532 | 467 | 602 | 371 to 659 |
| sampler hysteresis_mv, no mismatch (mV) | | 0.88 | 2.63 | 1.63 | 2.63 | 0.88 | 1.63 | 1.63 at typ (same run) |
| sampler supply_ma (mA) | | 2.49 | 2.72 | 2.78 | 2.79 | 2.60 | 2.45 | 2.71 at typ (same run) |
| vco low_ghz (GHz) | ≤ 4.75 | 4.171 | 3.622 | | 3.146 | | | 3.338 to 3.743 |
| vco high_ghz (GHz) | ≥ 5.25 | 8.115 | 6.791 | | 5.937 | | | 6.718 to 7.497 |
| vco gap_mhz (MHz) | 0 | 0 | 0 | | 0 | | | 0 |
| vco start_ns (ns) | ≤ 2 | 0.41 | 1.53 | | 1.14 | | | 0.36 to 1.53 |
| vco fine_up_pct / fine_down_pct (%) | ≥ 3.0 | 4.61 / 4.46 | **2.69 / 2.67** | | **2.62 / 2.58** | | | 2.64 / 2.61 to 4.75 / 4.67 |
| vco band_step_max_pct (%) | | 1.90 | 2.04 | | 2.17 | | | |
| vco iq_phase_deg (deg) | 80 to 100 | 86.5 | 83.8 | | 83.9 | | | 83.8 to 86.5 |
| deser l1_margin_ps (ps) | ≥ 40 | 62.0 | 54.0 | 59.5 | 54.0 | 62.0 | | 54.0 to 62.0 |
| deser l2_margin_ps (ps) | ≥ 100 | 112.2 | 126.0 | 116.6 | 126.0 | 112.4 | | 112.6 to 127.2 |
| deser l2_chain_errors, of 40 bits | 0 | 0 | 0 | 0 | 0 | 0 | | 0 |
| front eye_pd_mv (mV) | | 282.2 | no figure | 233.9 | | | | |
| front eye_prbs_mv (mV) | | 306.2 | no figure | 250.3 | | | | |
| front pulse_main_mv (mV) | | 205.9 | no figure | 153.8 | | | | |
| front noise_mv_rms (mV) | | 1.22 | no figure | 1.13 | | | | |
| front osc_pushing_ppm_mv (ppm/mV) | ±50 on the vco bench | -796 | no figure | -614 | | | | |

Apart from the misses below, every block works at every crossing it was run at. The sampler resolves everywhere with no offset of its own. The deserialiser's margins match the locked corners, with the L2 margin at most 0.4 ps below their smallest. The ring covers 4.75 to 5.25 GHz without a gap, but the crossings come closer to both edges of the window than any locked corner, with the lowest frequency at 4.171 GHz at ss_bcs_cold and the highest at 5.937 GHz at slow_hot_vcc_high. The front end's eye is smallest at ff_bcs_hot, 234 mV peak distortion against the 60 mV that the lane's eye row asks at the slow corners. It is a model figure from the front end's .ac and .noise runs, with a main cursor 25 % below the one at ss_bcs_cold.

## What failed

**cml2cmos mid-level at ff_wcs_hot (0.797 V against 0.8 V), mended.** The shift loop in bias did not close there. The replica node rs sat at 0.817 V against the 0.851 V reference, with vshift at 0.571 V. The fast, hot shift sources need so little gate voltage that the loop amplifier's output device (xma) was left with 0.12 V across it. On top of that the converter's input mid-level sits 23 mV below the replica's VCC tap at ff_wcs_hot (10 mV at slow_hot), because the L2 demux swings further with wcs rppd.

The shift sources are now 2 µm long in the replica and in every converter, with a wider input pair and shorter mirrors for the delay (cml2cmos-shift-range.md, cml2cmos-delay.md). The cml2cmos bench then meets every row at all ten corners:

| Corner | mid_v (V) | tail_room_v (V) | duty_pct (%) | delay_ps (ps) |
|---|---|---|---|---|
| typ | 0.867 | 0.380 | 49.8 | 387 |
| slow_hot | 0.852 | 0.354 | 49.9 | 510 |
| slow_cold | 0.855 | 0.332 | 51.0 | 547 |
| fast_cold | 0.881 | 0.414 | 49.7 | 304 |
| ss_bcs_cold | 0.878 | 0.313 | 50.9 | 480 |
| ff_wcs_hot | 0.826 | 0.438 | 48.7 | 425 |
| ff_bcs_hot | 0.861 | 0.429 | 48.2 | 401 |
| slow_hot_vcc_high | 0.880 | 0.335 | 50.0 | 463 |
| fast_cold_vcc_low | 0.861 | 0.433 | 49.2 | 384 |
| sf_cold | 0.847 | 0.372 | 49.6 | 496 |

The table in Results above is from the converter as it was drawn before.

**Fine reach at ff_wcs_hot and slow_hot_vcc_high (2.62 to 2.69 % against 3.0 %).** This is the miss already open at slow_hot (2.64 / 2.61 %). It is slightly worse with VCC at its top and it also appears with fast MOS, so it follows the slow passives, the heat and VCC through the resistor-fed cross-coupled reference, not the DAC's MOS corner. It goes with the reference work of design review case T1 and needs no local fix of its own. At the same two corners the largest band step is 2.04 and 2.17 %, past the 2 % of the frequency plan.

**Model front end at ff_wcs_hot, no figure.** The operating point that measures the bias block's loads (clocking parent, demux clock buffers, CTLE, bias nets held) found no solution, with nan on every node. The same deck by hand also failed with 10 Gohm shunts, with gmin 1e-11 S and shunts, and with self-heating off in every npn13G2. ngspice prints its VBIC NaN message in these runs, but also in the ones that converge, so the message does not locate the fault. It converged at slow_hot, at ff_bcs_hot and at ff with wcs passives at -40 °C on the same bias values. It is a convergence failure at one corner, not a shown fault of the circuit. The bench could retry that operating point with the solver settings that the oscillator points already use, and with start values from the bias point, before it fails.

## CMOS deserialiser and bias

The CMOS deserialiser bench (benches/cmos_deser.sp) and the bias bench (benches/bias.sp) were run later at the same six crossings and at typ, with the converter and shift sources of the mend above (`signoff sim benches/crossed.toml cmos_deser|bias --corner NAME`). The CMOS side captured every bit everywhere:

| Corner | errors / bits | mid setup / hold (ps) | lane setup / hold (ps) | clkdiv / demux current (µA) |
|---|---|---|---|---|
| typ | 0 / 20 | 360 / 360 | 1374 / 1815 | 467 / 42.8 |
| ss_bcs_cold | 0 / 20 | 380 / 300 | 1299 / 1883 | 434 / 39.9 |
| ff_wcs_hot | 0 / 20 | 300 / 380 | 1386 / 1804 | 459 / 42.3 |
| ff_bcs_hot | 0 / 20 | 320 / 380 | 1386 / 1804 | 459 / 42.3 |
| slow_hot_vcc_high | 0 / 20 | 360 / 300 | 1278 / 1906 | 433 / 40.0 |
| fast_cold_vcc_low | 0 / 20 | 320 / 380 | 1435 / 1757 | 505 / 45.9 |
| sf_cold | 0 / 20 | 320 / 380 | 1347 / 1831 | 444 / 40.5 |

The bias block settled to the expected levels at every crossing (vbn 0.916 to 1.097 V, vbm 0.424 to 0.550 V, VCC - vcm 0.386 to 0.426 V, replica mid-level 0.844 to 0.884 V), and ready rose once in each run. With the 1 ns supply ramp, ready rose while the replica mid-level was still 57 mV (ss_bcs_cold) and 81 mV (sf_cold) low, the cold case already open as review3_bias_ready; at the hot and fast crossings that error stayed within 15 mV. The bench's printout of the 10 µs ramps was not kept for the crossings.

## After the new ring and without self-heating

With the ring whose frequency does not follow VCC and every npn13G2 without self-heating
(commits 5578c90 and 1529903), three runs were made again (`signoff sim benches/crossed.toml
BENCH --corner NAME`):

| Bench | Corner | Result |
|---|---|---|
| vco | ff_wcs_hot | low 3.155 GHz, high 6.118 GHz, no gap, fine reach 3.54 / 3.52 %, pushing +1.89 ppm/mV, I/Q 84.7 deg, start 1.18 ns: every row met |
| vco | slow_hot_vcc_high | no figure: the first point's operating point failed and ngspice's transient start stalled at the cross tail xclk.xcore.xq13 |
| front | ff_wcs_hot | the operating point converged (eye_pd 255.7 mV, pushing -2.8 ppm/mV, osc_band 7) |

So the front end's lost operating point at ff_wcs_hot is mended. The vco bench lost the point
at slow_hot_vcc_high with the default solver. It has since taken 10 Gohm shunts on every node
for slow_cold (doc/notes/vco-bench-points.md), and the crossing has not been run again.

## The final clocking core

With the ring at 3.7 times its power, the matched Q clock load and the deserialiser's slower
clock buffers (commit 1d41ad4), the vco and cml2cmos benches ran again at all six crossings
(`signoff sim benches/crossed.toml BENCH --corner NAME`, one run each, schematic):

| Figure | Limit | ss_bcs_cold | ff_wcs_hot | ff_bcs_hot | slow_hot_vcc_high | fast_cold_vcc_low | sf_cold |
|---|---|---|---|---|---|---|---|
| vco low_ghz (GHz) | ≤ 4.75 | 4.639 | 3.378 | **4.864** | no figure | 4.637 | 3.228 |
| vco high_ghz (GHz) | ≥ 5.25 | 7.842 | 5.517 | 7.631 | no figure | 7.914 | 5.668 |
| vco gap_mhz (MHz) | 0 | 0 | 0 | **113.8** | no figure | 0 | 0 |
| vco iq_phase_deg (deg) | 88 to 92 | 90.09 | 90.03 | 89.66 | no figure | 90.06 | 90.81 |
| vco start_ns (ns) | ≤ 2 | 0.41 | 1.16 | 0.92 | no figure | 0.41 | 0.58 |
| vco fine_up / fine_down (%) | ≥ 3.0 | 6.57 / 6.24 | 3.83 / 3.78 | 3.85 / 3.79 | no figure | 6.79 / 6.50 | 6.26 / 6.01 |
| vco band_step_max_pct (%) | | 1.19 | 1.59 | 1.12 | no figure | 1.24 | 1.78 |
| vco vcc_pushing (ppm/mV) | ±50 | +2.90 | +2.61 | +2.84 | no figure | +4.34 | +2.14 |
| cml2cmos mid_v (V) | 0.8 to 0.9 | 0.882 | 0.828 | 0.863 | 0.882 | 0.864 | 0.850 |
| cml2cmos tail_room_v (V) | ≥ 0.2 | 0.317 | 0.440 | 0.432 | 0.337 | 0.439 | 0.375 |
| cml2cmos duty_pct (%) | 45 to 55 | 50.9 | 48.6 | 48.1 | 50.0 | 49.2 | 49.5 |
| cml2cmos delay_ps (ps) | ≤ 650 | 482 | 425 | 402 | 463 | 386 | 498 |

The fine reach, which missed 3.0 % at ff_wcs_hot and slow_hot_vcc_high before, is 3.83 % at
ff_wcs_hot. Two things failed:

- **ff_bcs_hot: the bands no longer reach 4.75 GHz.** The lowest frequency, band 31 at fine
  code 0, is 4.864 GHz, and 113.8 MHz at the bottom of the window is reached by no code. Fast
  passives and HBTs put the whole map high, and the new ring's map is narrower than the old
  one's (3.95 to 6.57 GHz at typ against 3.62 to 7.15), so its slow end sits higher. At
  fast_cold the same map ends at 4.637 GHz, 2.4 % inside the window. More band
  capacitance at the slow end is the likely mend; it changes the core that the layout draws, so
  it is listed in signoff/pending (crossed_corners) and not mended here.
- **slow_hot_vcc_high: no figure.** The first point's operating point failed at the bench's own
  vbn replica (xqbn), and ngspice's transient start stalled, as it did with the previous ring
  before the bench took its 10 Gohm shunts. This is the bench's replica, not the ring, but the
  crossing has no vco figure.

## The band range mended

Both failures of the final core are mended on commit 4804060. The band unit grew from 11 to
11.9 fF (2.76 um square) and the fixed cap on each ring node from 211 to 218 fF (12 um
square). The vco bench now solves its operating points with gmin at 1e-10 S beside its
10 Gohm shunts, and it gives figures at slow_hot_vcc_high. The cause of that lost operating
point and the runs behind the mend are in doc/notes/vco-bench-points.md.

A larger unit lowers the slow end of the map and the fixed cap lowers the whole map, while
the step between the top bands at slow_cold grows with the unit alone. We sized the two from
hand runs of the vco deck at single points (schematic, a fresh operating point and 3.5 ns each,
as in the bench):

| Unit / fixed cap (fF) | Band 31 fine 0, ff_bcs_hot (GHz) | Band 0 fine 255, slow_hot (GHz) | Steps at mid code between bands 0, 1 and 2, slow_cold (%) |
|---|---|---|---|
| 11 / 211 | 4.864 | 5.476 | 1.83 / 1.71 |
| 12.2 / 211 | 4.620 | 5.430 | 2.06 / 1.94 |
| 12.2 / 218 | 4.573 | 5.346 | 2.03 / 1.90 |
| 11.8 / 222 | 4.633 | 5.319 | 1.93 / 1.81 |
| 11.9 / 218 | 4.640 | 5.358 | 1.96 / 1.84 |

The last row leaves about 2 % at each end of the window and keeps the largest step below 2 %.
The 12.2 fF unit on 211 fF reached further at ff_bcs_hot but took the top step at slow_cold
past 2 %. We then ran
`signoff sim signoff/teal.toml vco --corner C` at the four locked corners and
`signoff sim benches/crossed.toml vco --corner C` at the six crossings on 4804060, one run each,
schematic:

| Corner | low_ghz | high_ghz | gap_mhz | iq_phase_deg | start_ns | fine_up / fine_down (%) | band_step_max_pct | vcc_pushing (ppm/mV) | wave_ghz | Centre band | Points | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.765 | 6.422 | 0 | 90.02 | 0.66 | 5.03 / 4.88 | 1.50 | +2.67 | 5.065 | 12 | 38 | 7.4 |
| slow_hot | 3.221 | 5.358 | 0 | 90.05 | 1.21 | 3.73 / 3.69 | 1.73 | +2.71 | 4.991 | 2 | 23 | 3.9 |
| slow_cold | 3.069 | 5.527 | 0 | 90.81 | 0.60 | 6.20 / 5.96 | 1.96 | +1.08 | 5.104 | 1 | 25 | 5.9 |
| fast_cold | 4.414 | 7.742 | 0 | 90.02 | 0.42 | 6.88 / 6.55 | 1.31 | +2.52 | 5.149 | 24 | 34 | 7.8 |
| ss_bcs_cold | 4.415 | 7.658 | 0 | 90.16 | 0.42 | 6.55 / 6.22 | 1.31 | +3.31 | 5.131 | 24 | 34 | 8.7 |
| ff_wcs_hot | 3.222 | 5.400 | 0 | 90.05 | 1.21 | 3.82 / 3.76 | 1.74 | +1.89 | 5.023 | 2 | 23 | 4.5 |
| ff_bcs_hot | 4.640 | 7.464 | 0 | 89.66 | 0.96 | 3.87 / 3.78 | 1.20 | +2.28 | 5.045 | 27 | 29 | 5.0 |
| slow_hot_vcc_high | 3.222 | 5.363 | 0 | 90.04 | 1.21 | 3.78 / 3.73 | 1.74 | +1.50 | 4.993 | 2 | 23 | 4.2 |
| fast_cold_vcc_low | 4.413 | 7.729 | 0 | 90.06 | 0.42 | 6.79 / 6.47 | 1.34 | +2.72 | 5.145 | 24 | 34 | 7.7 |
| sf_cold | 3.070 | 5.540 | 0 | 90.81 | 0.60 | 6.25 / 5.98 | 1.96 | +1.56 | 5.114 | 1 | 25 | 6.9 |

Every vco row is met at all ten corners. Band 31 at fine 0 sits highest at ff_bcs_hot, at
4.640 GHz or 2.3 % below 4.75 GHz, and at 4.413 GHz (7.1 % below) at fast_cold_vcc_low. Band 0
at fine 255 sits lowest at slow_hot, at 5.358 GHz or 2.1 % above 5.25 GHz. The largest step, 1.96 % at slow_cold and
sf_cold, lies below the 2 % of the frequency plan, and the fine reach exceeds it plus 0.8 % of
count error at every corner, by the least at slow_hot (3.69 % against 2.53 %). These margins
are from the schematic. The layout's parasitics lower every frequency and eat the slow_hot
margin first.

## Stress and lane at their worst crossing

The stress bench's rows are held at 2.625 V and at -40 and 105 °C, so a crossing moves only the
process, the passives and VDD. The largest emitter current comes with fast HBTs and low-resistance
passives, so the bench ran at ff_bcs_hot (band 28, the one nearest 5 GHz at mid code there). The
largest sg13_lv voltage came at fast_cold with VDD at 1.26 V, which no crossing exceeds, since
every crossing with fast MOS has VDD at 1.14 V or is fast_cold itself.
`signoff sim benches/crossed.toml stress --corner ff_bcs_hot --at vcc=2.625 --at temp=-40,105`
on 5da5969, schematic:

| Temperature | soa_devices | lv_max_v (V) | hbt_ie_max_ma (mA) |
|---|---|---|---|
| -40 °C | 0 | 1.192 | 2.51 |
| 105 °C | 0 | 1.184 | 2.15 |

Both are inside the rows (0 devices, 1.32 V, 3.5 mA), and the emitter current is within 0.01 mA of
the locked corners' largest (2.52 mA at fast_cold).

The front end's eye is smallest at ff_bcs_hot, so the lane ran there once,
`signoff sim benches/crossed.toml lane --corner ff_bcs_hot` on 5da5969 (the start-up switches
still opening at 3 ns), schematic:

| Figure | ff_bcs_hot | Row |
|---|---|---|
| errors / bits | 0 / 256 | 0 / at least 254 |
| edge errors / checked | 0 / 111 | 0 |
| rate (GBd) | 10.003 | 9.98 to 10.02 |
| eye height at the sampler input (mV) | 252.2 | at least 60 at the slow corners |
| model agreement (%) | 2.03 | at most 20 |
| energy (pJ/bit) | 17.99 | at most 20, held at typ |
| band, pulse peak (mV) | 28, 161.1 | |

The logic took band 28 and the lane carried PRBS7 with no error and an eye within 12 mV of the
slow_hot one. The run took 29 CPU minutes. `make crossed-slice` repeats the stress and lane runs.

## With the fine DAC's own reference

With the fine DAC on its own filtered reference, fed from a unit replica in the bias block
(commit 03ad847, doc/notes/vco-dac-reference.md), the vco, cml2cmos and bias benches ran again
at all six crossings, and the stress bench and the lane at ff_bcs_hot (`signoff sim
benches/crossed.toml BENCH --corner NAME`, one run each, schematic):

| Figure | Limit | ss_bcs_cold | ff_wcs_hot | ff_bcs_hot | slow_hot_vcc_high | fast_cold_vcc_low | sf_cold |
|---|---|---|---|---|---|---|---|
| vco low_ghz (GHz) | ≤ 4.75 | 4.415 | 3.222 | 4.640 | 3.222 | 4.413 | 3.069 |
| vco high_ghz (GHz) | ≥ 5.25 | 7.738 | 5.557 | 7.676 | 5.533 | 7.784 | 5.594 |
| vco gap_mhz (MHz) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vco iq_phase_deg (deg) | 88 to 92 | 90.08 | 90.04 | 89.66 | 90.03 | 90.06 | 90.82 |
| vco start_ns (ns) | ≤ 2 | 0.42 | 1.31 | 1.04 | 1.30 | 0.42 | 0.60 |
| vco fine_up / fine_down (%) | ≥ 3.0 | 7.11 / 6.74 | 5.31 / 5.17 | 5.37 / 5.23 | 5.39 / 5.25 | 7.19 / 6.80 | 6.77 / 6.42 |
| vco vcc_pushing (ppm/mV) | ±50 | +3.10 | +5.30 | +4.30 | +3.94 | +4.26 | +2.72 |
| vco vbn_pushing (ppm/mV) | ±27,000 | -867 | -241 | -283 | -254 | -820 | -574 |
| vco dac_ref_pushing (ppm/mV) | ±1,090,000 | +579 | +262 | +261 | +252 | +577 | +483 |
| cml2cmos mid_v (V) | 0.8 to 0.9 | 0.882 | 0.828 | 0.863 | 0.882 | 0.864 | 0.850 |
| cml2cmos tail_room_v (V) | ≥ 0.2 | 0.317 | 0.440 | 0.432 | 0.337 | 0.439 | 0.375 |
| cml2cmos duty_pct (%) | 45 to 55 | 50.9 | 48.6 | 48.1 | 50.0 | 49.2 | 49.5 |
| cml2cmos delay_ps (ps) | ≤ 650 | 482 | 425 | 402 | 463 | 386 | 498 |
| bias idac_ua (µA) | | 68.6 | 68.6 | 69.0 | 68.9 | 69.0 | 68.4 |

The fine reach grew at the hot crossings, from 3.8 to 5.2 % and more, because the DAC's cells
carry 0.27 µA at every corner where they carried 0.19 µA on vbm when hot. The bias block's
reference current stays within 2.3 % of its 70 µA at every crossing.

The stress bench at ff_bcs_hot (2.625 V) found no HBT past its safe operating area, sg13_lv at
most 1.192 V (-40 °C) and 1.174 V (105 °C), and npn13G2 emitters at most 2.46 and 2.20 mA. The
lane at ff_bcs_hot took band 29 and compared 256 bits with no error and no edge error, at
10.002 GBd, with a 250.0 mV eye at the sampler input, 1.3 % from the model's, and 18.07 pJ/bit.
It took 28.2 CPU minutes.

## Not run

The lane and the stress bench ran at ff_bcs_hot alone. The deserialiser did not run at sf_cold,
and the deser, front, cmos_deser and sampler benches were not run again at the crossings on the
final clocking core.

## What failed

On the final clocking core two things failed at the crossings and both are mended: the bands
missed 4.75 GHz at ff_bcs_hot (the 11.9 fF band bank), and the vco bench lost its operating
point at slow_hot_vcc_high (gmin at 1e-10 S beside the shunts). With the fine DAC's own
reference nothing failed at any crossing it ran at.

## CPU time

| Bench | Runs | CPU minutes |
|---|---|---|
| vco | 3 | 15.5 (3.9 to 7.0 a run) |
| front | 3 | 12.1 (7.6 at ss_bcs_cold with map retries, 2.2 each at the other two) |
| deser | 5 | 9.5 |
| cml2cmos | 6 | 6.0 |
| sampler, no mismatch | 7 | 1.3 |
| hand runs of the cml2cmos deck and the loads operating point | 8 and 6 | 7.9 |
| vco on 4804060, four locked corners and six crossings | 10 | 62.0 (3.9 to 8.7 a run) |
| hand runs of the vco deck, operating points and single points | 17 and 15 | about 15 |
| vco, cml2cmos and bias on 03ad847, six crossings each | 18 | 40.1 |
| stress and lane at ff_bcs_hot on 03ad847 | 2 | 37.5 |
| Total | | about 207 |
