# TEAL

TEAL is a 10 GBd NRZ receive slice for a switch or retimer port, on IHP SG13G2. It takes the
signal from the pad through a two-stage CTLE into four half-rate samplers clocked by a two-stage
quadrature ring oscillator, deserialises it in npn13G2 CML 1:2 stages down to 1.25 Gb/s, converts
to sg13_lv CMOS and ends in 32 data and 32 edge lanes at 312.5 MHz. The data path and the
oscillator run from VCC = 2.5 V, the CMOS side from VDD = 1.2 V.

```
 pad ─ rx_term ─ ctle_stage ─ ctle_stage ─┬─ sampler D0 (I)  ───────────── cml_demux (L1) ─ cml_demux ×2 (L2) ─┐
 (150 fF pad and ESD in the channel)      ├─ sampler D1 (Ib) ───────────── ...                                 ├─ cml2cmos ×16 ─ cmos_demux4 ×16 ─ 32 data + 32 edge lanes
                                          ├─ sampler E0 (Q)  ─ cml_latch (Ib) ─ ...                             │
                                          └─ sampler E1 (Qb) ─ cml_latch (I)  ─ ...                             ┘
 vco_core (band[4:0]) ─ clk_buf I, Q ─ samplers, cml_div2 5→2.5 GHz ─ cml_div2 2.5→1.25 GHz ─ cml2cmos (clock) ─ cmos_clkdiv ─ lane_clk
 vco_dac (fine[7:0]) ─ vco_core            bias (IREF) ─ every tail, VCM, the cml2cmos shift
```

## Results

Every figure below comes from the whole local run of `bash .ci/run` on a clean clone of commit
081a655 (`signoff run signoff/teal.toml`), in which every row but the flow's was met and all
three faults were caught. The transistor figures are on the schematic with estimated wire
loads, and every npn13G2 is simulated without self-heating
(doc/notes/lane-converter-timestep.md). The model rows come from the model bench, whose block
parameters are simulated at the same corner in the same run. After that run the logic and the
model took the deserialiser's order of edge lane 31, and `signoff sim signoff/teal.toml model`
at each corner on commit 3a362e9 gave every model row again with the same figures to the
table's precision (lock_time 8.924, 8.918, 8.495 and 8.489 µs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source | Met |
|---|---|---|---|---|---|---|---|
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | | channel deck | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV) | ±10 | -6.53 / +6.50 | | | | schematic, mismatch | yes |
| vco_low (GHz) | ≤ 4.75 | 3.765 | 3.221 | 3.069 | 4.414 | schematic | schematic only; the band range fails on the extracted core at slow_hot and slow_cold |
| vco_high (GHz) | ≥ 5.25 | 6.571 | 5.519 | 5.583 | 7.796 | schematic | schematic only; fails on the extracted core at slow_hot and slow_cold |
| vco_gap (MHz) | 0 | 0 | 0 | 0 | 0 | schematic | schematic only; the band range fails on the extracted core at slow_hot and slow_cold |
| vco_iq_phase (deg, Q lags I, at the sampler clock pins) | 88 to 92 | 90.02 | 90.07 | 90.79 | 89.99 | schematic | yes |
| vco_start (ns) | ≤ 2 | 0.67 | 1.30 | 0.60 | 0.42 | schematic | yes |
| vco_fine_up / down (%) | ≥ 3.0 | 6.28 / 6.03 | 5.21 / 5.17 | 6.74 / 6.44 | 7.29 / 6.89 | schematic | yes |
| vcc_pushing, held bias (ppm/mV) | ±50 | +3.51 | +5.92 | +3.12 | +4.45 | schematic | yes |
| vcc_pushing_bias, with the bias block (ppm/mV) | ±50 | +0.30 | +3.81 | -13.4 | +1.31 | schematic and model | yes |
| vbn_pushing (ppm/mV) | ±27,000 | -472 | -260 | -614 | -945 | schematic | yes |
| dac_ref_pushing, DAC gate line (ppm/mV) | ±1,090,000 | +391 | +245 | +461 | +528 | schematic | yes |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.870 | 0.854 | 0.858 | 0.884 | schematic | yes |
| cml2cmos tail room (V) | ≥ 0.2 | 0.383 | 0.356 | 0.335 | 0.419 | schematic | yes |
| cml2cmos duty (%) | 45 to 55 | 49.8 | 49.9 | 50.9 | 49.7 | schematic | yes |
| cml2cmos delay (ps) | ≤ 650 | 387 | 511 | 549 | 304 | schematic | yes |
| deser L1 margin (ps) | ≥ 40 | 53.5 | 57.1 | 60.6 | 57.8 | schematic | yes |
| deser L2 margin (ps) | ≥ 100 | 121.5 | 128.0 | 123.3 | 115.7 | schematic | yes |
| deser L2 chain errors | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | yes |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.257 / 1.240 | 1.227 / 1.193 | 1.227 / 1.193 | 1.315 / 1.309 | schematic | yes |
| hbt_emitter at 2.625 V, -40 / 105 °C (mA) | ≤ 3.5 | 2.41 / 2.14 | 2.38 / 2.11 | 2.38 / 2.11 | 2.48 / 2.17 | schematic | yes |
| cid_drift, 72 identical digits (UI) | ±0.02 | -0.0072 | | | | schematic | yes |
| lane: PRBS7 errors / compared bits | 0 / ≥ 254 | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 | schematic | yes |
| lane: rate (GBd) | 9.98 to 10.02 | 10.0010 | 10.0003 | 9.9964 | 10.0006 | schematic | yes |
| lane: edge errors / checked | 0 | 0 / 108 | 0 / 112 | 0 / 113 | 0 / 107 | schematic | yes |
| lane: eye height at the sampler input (mV) | ≥ 60 at the slow corners | 296.8 | 264.3 | 323.3 | 303.2 | schematic | yes |
| lane: energy (pJ/bit, held at typ) | ≤ 20 | 18.79 | 17.03 | 16.53 | 20.56 | schematic | yes |
| model_agreement, lane eye against the model (%) | ≤ 20 | 5.0 | 1.3 | 7.2 | 2.6 | schematic and model | yes |
| lock_time (µs) | ≤ 10 (stretch 5) | 8.92 | 8.92 | 8.50 | 8.49 | model, schematic core's map | yes (stretch no) on the schematic core's map; on the drawn core the lock fails at slow_hot and slow_cold, band out of range |
| phase_error (UI) | ≤ 0.2 | 0.159 | 0.171 | 0.152 | 0.164 | model | yes, on the model's noise estimate |
| ber_estimate | ≤ 1e-12 | 1e-300 | 1e-300 | 1e-300 | 1e-300 | model | yes |
| jitter_tolerance (UIpp) | ≥ 0.15 | 0.45 | 0.45 | 0.40 | 0.45 | model | yes |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 32 | | | | logic bench, Icarus | yes |
| setup_slack, hold_slack, route_violations | | | | | | flow | not built |

The lane runs PRBS7 from the bench transmitter through the channel, the CTLE, the four
samplers and the deserialiser to the 32 data lanes, in one whole-slice transient a corner.
Before it runs, the logic searches the band and locks to the reference in Icarus around the
model, whose block runs the lane makes at the same corner, and the lane uses the codes it finds
(lane figures band, fine and logic_lock_us). The transmitter takes its timing from the slice's
own I clock at the sampler clock pins: each crossing launches the next bit after a fixed
retiming delay that puts the model's lock point on the crossing five unit intervals later (lane
figures retiming_ps and retiming_count, doc/notes/lane-clocked-transmitter.md). The simulated
ring's frequency moves with the time step by hundreds of ppm, and this way the transmitter
follows it, much as a phase loop would hold the ring on the data. The transmitter follows any
ring wander slower than those five unit intervals. The ring's wander through 72 identical digits is measured on
transistors by the cid bench (doc/notes/ring-identical-digits.md), and the model carries the
ring's phase noise and pushing. The lane reads the sent bits back from the transmitter's
source and measures its launch jitter, 1.20 to 1.46 ps rms from the 5 ps time step, which stays
in the lane. In the runs above every lane compared 256 bits with no error and no edge error,
and sampled 0.022 to 0.026 UI ahead of the model's lock point. At slow_cold the logic took
band 2 fine 109 and the ring ran 360 ppm below 5 GHz at its codes, the largest rate error of the
four corners (the row allows 2,000 ppm). A lane of a few hundred bits proves no low error rate;
the BER figures come from the model. The lane also ran once at the crossed corner ff_bcs_hot,
where the front end's eye is smallest, with no error in 256 bits and a 250 mV eye
(doc/notes/crossed-corners.md).

The model gives the pulse response and eyes at the sampler input from an .ac and .noise run of
the front end with the bias block at the corner, and closes the logic's loops in Icarus around
an oscillator of the measured map, I-to-Q phase, duty error, pushing and phase noise. It assumes
sampler offsets of ±10 mV (the specification's budget taken as 3 sigma), 0.01 UI rms of random
jitter and 1 mV of VCC ripple at 10 MHz (doc/notes/model-design.md). The fine DAC takes its gate
from its own filtered reference, and the model's ring settles from the offset that the
reference leaves when its filter bypass opens, as the model bench measures it at its corner
(doc/notes/vco-dac-reference.md). On the schematic core's map lock from wake takes 8.48 to
8.92 µs, since the first settle after reset waits for that reference. On the drawn core the lock
fails at slow_hot and slow_cold with band out of range, because band 0 counts below 127 (about
4.96 GHz) at mid fine code there. That follows from the drawn core's coverage figures
(doc/notes/vco-core-extracted-coverage.md); no logic run on the drawn core's map was made.
With the ring at 3.7 times its power its estimated phase noise is -89.0 to -90.3 dBc/Hz at
1 MHz, and the phase error, judged from 10 µs, is 0.153 to 0.166 UI against 0.2
(doc/notes/phase-budget.md). A seeded transient-noise run of the clocking parent at typ reads 7
to 12 dB more ring noise than that estimate, and with it the loop gives 0.25 to 0.32 UI, so the
row holds only on the estimate (signoff/pending, ring_noise_check). The BER estimate and jitter
tolerance are met at every corner.

The logic bench (`python3 tests/logic/run.py`, about five CPU minutes in two processes) runs
32 cases around the model with one typical parameter file, the model bench's map and DAC
reference at typ: lock from wake at ±100 ppm, 72
identical digits, sinusoidal jitter, a target outside the band range, dead inputs (0, 1010,
random bits), a dead oscillator, bias never ready, the search residue over a band step and reset
released before lane_clk runs, and the mode changes: random data with 72 identical digits under
the lock monitor, wake at power-up with the DAC reference settling from below and from above,
the input lost after lock,
the transmitter stepped to +300 ppm, refclk stopped or absent, wake dropped in every state and
glitched during the band search, a band left far from the target, and a temperature ramp while
locked. Every case passes on commit 3a362e9 (doc/notes/logic-bench.md). The register map,
training sequence and lock monitor are in rtl/README.md. `make logic-temperature`, outside CI,
holds the lock from -40 to 105 °C and back on the model (doc/notes/logic-temperature-span.md).

The stress bench makes two runs at 2.625 V for each corner and temperature: the whole slice
started as the lane starts with 50 bits of PRBS7 on the band nearest 5 GHz, and a 7.5 µs
power-up of the bias block with one of each tail and converter and the fine DAC, VCC rising in
1 µs before VDD
(doc/notes/stress-bench.md). Every point completed. No HBT leaves the safe operating area, no
emitter carries more than 2.48 mA, and no sg13_lv device sees more than 1.315 V (fast_cold,
-40 °C), 5 mV inside the limit (doc/notes/stress-demux4-stack.md). In the power-up run the fine
DAC's filter bypass opens at the end of the first settle, and its gate line moves by -1.24 to
+0.56 mV after it over the corners and temperatures (doc/notes/vco-dac-reference.md).

### Energy by block group

The lane meters the VCC of each block group; the CMOS side is the whole VDD current. Figures
from the lane at typ in the run above, over the compared window, against the plan for the final
clocking core.

| Group | Blocks | pJ/bit at typ | Plan at typ |
|---|---|---|---|
| CTLE | two ctle_stage | 1.72 | 1.75 |
| Samplers and latches | four samplers, two edge latches | 3.85 | 3.85 |
| Oscillator | vco_core, vco_dac, two clk_buf | 4.07 | 4.0 |
| Dividers | two cml_div2 | 1.02 | 1.0 |
| CML demux tree | twelve cml_demux, three clk_buf_slow | 6.26 | 5.5 |
| Converters, VCC side | seventeen cml2cmos | 1.14 | 1.14 |
| Bias | bias | 0.35 | 0.3 |
| CMOS side | all of VDD | 0.34 | 0.4 |
| Rest | pads, meters' closure | 0.03 | |
| Total | | 18.79 | 17.9 |

The ring at 3.7 times its power added 2.04 pJ/bit to the oscillator group. The deserialiser's
three clock buffers now draw 1.5 mA each instead of 2.5 (clk_buf_slow,
doc/notes/deser-clock-buffers.md), which took 0.71 pJ/bit off the demux tree. The bias block's
unit replica for the fine DAC's reference added 0.08 pJ/bit. The slice draws 18.79 pJ/bit at
typ against the 20 pJ/bit row, and the demux tree is still 0.76 pJ/bit over its share
(signoff/pending, energy_plan).

### CPU time

The whole local run of 081a655 took 33.9 minutes on 8 cores: 27.4 in the spec check, 5.9 in the
faults and under a minute for the installs, the build and the tests. Its processes used 219
CPU minutes. signoff starts the four lane corners first and runs each fault's corners two at a
time after the spec check, so the slowest lane corner and two rounds of the model bench set the
time. Wall-clock minutes of each run in that run, with eight runs sharing the eight cores:

| Bench | Minutes | Runs |
|---|---|---|
| lane | 20.8 to 27.0 a corner (block runs about 3, one whole-slice run of 40.7 ns); fast_cold is the slowest | 4 corners |
| cid | 6.6 | typ; slow_hot and slow_cold by `make cid` |
| stress | 3.3 to 5.5 a point | 8 (4 corners, -40 and 105 °C) |
| vco | 4.6 to 6.3 a corner | 4 corners |
| model | 2.2 to 5.0 a corner, three oscillator points and three loop simulations at once | 4 corners, and 4 more under the CTLE fault (1.6 to 3.3) |
| deser | 2.8 to 3.5 a corner | 4 corners |
| logic | 2.9, in two processes | once, and once under the logic fault (2.0) |
| cml2cmos | 1.1 to 1.3 a corner | 4 corners, and 4 more under the cml2cmos fault (0.9 to 1.1) |
| sampler | 0.1 to 0.3 a sample | 30 samples at typ |

The earlier whole local runs took 37.5, 39.1 and 39.6 minutes (4d084a7, 25bf0e0, 7c9804e) and
236 to 257 CPU minutes, without the fine DAC's own reference and its runs (two more vco
pushing points, the stress bench's longer power-up run and the model bench's run of the DAC
alone). We have not traced why this run used fewer CPU minutes. A run of 5e63529 just before,
which differed in a solver option of the model's front-end start deck, took 34.0 minutes and
221 CPU minutes. At slow_hot and fast_cold the model bench still spends about 85 s on a first attempt at
its joint operating point that fails, in its own runs, the lane's and the CTLE fault's
(doc/notes/ci-time.md). A machine with 2 cores would need close to two hours, which is about
CI's hard limit (signoff/pending, ci_time).

### Oscillator core layout

The oscillator core is drawn by one KLayout script (layout/vco_core.py), 154.0 by 180.0 µm, with
the two stages mirrored about the ring's axis (doc/notes/vco-core-layout.md). It is clean in the
kit's DRC deck. LVS matches the layout, 190 devices and 14 ports, once the schematic's wire-load
estimates cw1 to cw5 are taken out, which happens when the slice simulates the extraction. On
the extraction the ring's nodes carry 44 to 48 fF of wiring against the 12 fF estimate, and the
top of the band range falls about 7.6 %, so 294 MHz at slow_hot and 141 MHz at slow_cold of the
4.75 to 5.25 GHz window are no longer reached (doc/notes/vco-core-extracted-coverage.md). The
slice still simulates the schematic, and CI does not run signoff/vco_core.toml yet
(signoff/pending, vco_core_layout).

## Running it

The whole lane at the typical corner, printing its figures (about 35 minutes on one core):

    make lane-typ

The tests and the sign-off, as CI runs them:

    bash .ci/run

The oscillator at fixed codes over temperature on the tt, ss and ff corners, and the ring's
phase noise from a seeded transient-noise run, neither of them part of CI:

    make vco-temp
    make ring-noise

The short block benches at the six crossed corners, and the whole slice (stress and lane) at
ff_bcs_hot, neither of them part of CI either:

    make crossed
    make crossed-slice

`make test` runs the synthesis check, the reset test in Icarus and the unit tests, `make logic`
the logic bench, `make logic-temperature` the temperature span on the model, `make layout` draws
the oscillator core into build/gds/vco_core.gds, and `make plots` redraws the channel loss plot,
the schematic picture and the core's layout picture. The core's own sign-off, outside CI:

    make layout
    signoff run signoff/vco_core.toml

## Tools

The project needs ngspice 45, xschem, Tcl 8.6, Icarus Verilog 13, Yosys with read_slang, Python
3.11 with numpy, pytest, matplotlib and cocotb, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. A run of `signoff run signoff/teal.toml` is signed off
only when its last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every item
still failing stands in `signoff/pending` with its reason; CI passes on it, and no release is
cut while it stands.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, kit devices only, wire loads marked as estimates |
| top/ | the parents ctle, clocking and deser, which only instantiate leaves |
| xschem/ | the drawn rx_slice schematic and a symbol for each cell and parent |
| benches/ | ngspice decks of the blocks, and the bench-only channel, pads and transmitter |
| scripts/ | the model, lane, deser and stress bench drivers (Tcl) and the plot scripts |
| rtl/ | the receive logic in SystemVerilog, with its register table |
| model/ | the Python model: eye, block parameters and the closed loop around the logic |
| teal/ | waveform measurements in Python |
| tests/ | unit tests, the logic bench (tests/logic), planted faults and test inputs |
| doc/ | the design review table, design notes and plots |
| layout/ | the KLayout script of the oscillator core |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
