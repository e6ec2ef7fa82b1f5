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

Every figure below comes from one whole run of `bash .ci/run` on a clean clone of commit
fdab4ff (`signoff run signoff/teal.toml`, SIGNOFF OPEN), unless the row says otherwise. The
transistor figures are on the schematic with estimated wire loads; the model rows come from the
model bench, whose block parameters are simulated at the same corner in the same run.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source | Met |
|---|---|---|---|---|---|---|---|
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | | channel deck | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV) | ±10 | -6.31 / +6.30 | | | | schematic, mismatch | yes |
| vco_low (GHz) ¹ | ≤ 4.75 | 3.609 | 3.625 | 3.743 | 3.338 | schematic | yes |
| vco_high (GHz) ¹ | ≥ 5.25 | 6.977 | 6.718 | 7.497 | 6.730 | schematic | yes |
| vco_gap (MHz) ¹ | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| vco_iq_phase (deg, Q lags I) ¹ | 80 to 100 | 85.3 | 83.8 | 85.0 | 86.5 | schematic | yes |
| vco_start (ns) ¹ | ≤ 2 | 0.63 | 1.53 | 0.71 | 0.36 | schematic | yes |
| vco_fine_up / down (%) ¹ | ≥ 3.0 | 3.51 / 3.45 | 2.64 / 2.61 | 4.48 / 4.33 | 4.75 / 4.67 | schematic | no (slow_hot) |
| vcc_pushing (ppm/mV) | ±50 | no figure | no figure | no figure | no figure | vco bench | no |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.860 | 0.843 | 0.851 | 0.874 | schematic | yes |
| cml2cmos tail room (V) | ≥ 0.2 | 0.412 | 0.378 | 0.377 | 0.451 | schematic | yes |
| cml2cmos duty (%) | 45 to 55 | 49.9 | 50.2 | 51.3 | 49.8 | schematic | yes |
| cml2cmos delay (ps) | ≤ 650 | 465 | 594 | 659 | 371 | schematic | no (slow_cold) |
| deser L1 margin (ps) | ≥ 40 | 58.3 | 54.0 | 56.6 | 62.0 | schematic | yes |
| deser L2 margin (ps) | ≥ 100 | 119.2 | 125.8 | 127.2 | 112.6 | schematic | yes |
| deser L2 chain errors | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | yes |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.57 / 1.44 | 1.56 / 1.44 | 1.56 / 1.44 | 1.58 / 1.46 | schematic | no |
| hbt_emitter at 2.625 V, -40 / 105 °C (mA) | ≤ 3.5 | 4.39 / 3.88 | 4.11 / 3.74 | 4.11 / 3.74 | 7.22 / 4.01 | schematic | no |
| lane: PRBS7 errors / compared bits | 0 / ≥ 254 | 0 / 320 | 5 / 288 | 0 / 288 | 15 / 288 | schematic | no |
| lane: rate (GBd) | 9.98 to 10.02 | 10.0059 | 9.9997 | 10.0082 | 10.0041 | schematic | yes |
| lane: edge errors / checked | 0 | 5 / 156 | 2 / 144 | 1 / 144 | 3 / 141 | schematic | no |
| lane: eye height at the sampler input (mV) | ≥ 60 at the slow corners | 280.4 | 53.6 | 256.7 | -357.1 | schematic | no (slow_hot) |
| lane: energy (pJ/bit, held at typ) | ≤ 20 | 19.77 | 17.92 | 17.09 | 21.76 | schematic | yes |
| model_agreement, lane eye against the model (%) | ≤ 20 | 8.8 | 276 | 3.0 | -86.3 | schematic and model | no |
| lane: period shift, compared bits against calibration (ppm) | ±100 | 294 | -1087 | 579 | 1615 | schematic | no |
| lane: sampling drift over the compared bits (UI) | ≤ 0.05 | 0.08 | 0.35 | 0.17 | 0.57 | schematic | no |
| lock_time (µs) ² | ≤ 10 (stretch 5) | 6.96 | 6.97 | 7.40 | 6.97 | model | yes (stretch no) |
| phase_error (UI) ² | ≤ 0.2 | 0.299 | 0.350 | 0.309 | 0.358 | model | no |
| ber_estimate ² | ≤ 1e-12 | 2.7e-14 | 6.7e-3 | 8.9e-6 | 9.2e-6 | model | no |
| jitter_tolerance (UIpp) ² | ≥ 0.15 | 0 | 0 | 0.15 | 0 | model | no |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 17 | | | | logic bench, Icarus | yes |
| setup_slack, hold_slack, route_violations | | | | | | flow | not built |

¹ From the whole CI run of 66d708f; the oscillator core and the vco bench are the same in
fdab4ff's successor that carries this table. ² From `signoff sim signoff/teal.toml model
--corner X` on the commit that carries this table, whose model bench differs from fdab4ff's in
the solver retries of the front end's operating point and in a run folder of its own for the
loop (in fdab4ff's run the four corners shared one and typ found no operating point). The lane's
typ column comes from `signoff sim signoff/teal.toml lane --corner typ` on the same commit, for
the same reason.

The lane runs PRBS7 from the bench transmitter through the channel, the CTLE, the four
samplers and the deserialiser to the 32 data lanes. Before it runs, the logic searches the band
and locks to the reference in Icarus around the model, with the oscillator map measured in the
slice's settled state, and the lane uses the codes it finds (lane figures band, fine and
logic_lock_us). A simulated slice starts from held nets, and its slow nodes are still settling
through the run, which moves the ring by up to 1,000 ppm over 40 ns. The real bias block has
settled long before lock, so a calibration run as long as the lane run, with the same start,
codes and time step, gives the ring's sampling instants, and the transmitter places each lane
bit on them after averaging out the wander within a PRBS7 pattern (doc/notes/lane-oscillator-settling.md).
That wander stays in the lane run as sampling jitter. @@LANETEXT@@

The model gives the pulse response and eyes at the sampler input from an .ac and .noise run of
the front end with the bias block at the corner, and closes the logic's loops in Icarus around
an oscillator of the measured map, pushing and phase noise. It assumes sampler offsets of
±10 mV (the specification's budget taken as 3 sigma), 0.01 UI rms of random jitter and 1 mV of
VCC ripple at 10 MHz (doc/notes/model-design.md). Lock from wake takes 7.0 to 7.4 µs at every corner. The phase
error misses 0.2 UI at every corner, because the ring follows VCC at about -650 ppm/mV and the
assumed ripple alone moves the sampling phase by about 0.1 UI (doc/notes/phase-budget.md). A
reference fed from IREF brought the pushing to -17 to -45 ppm/mV and met ber_estimate and
jitter_tolerance at typ, but failed in the slice and was taken out
(doc/notes/vco-vcc-pushing.md).

The logic bench (`python3 tests/logic/run.py`, 85 CPU seconds) runs 17 cases around the model
with one typical parameter file: lock from wake at ±100 ppm, 72 identical digits, sinusoidal
jitter, a target outside the band range, dead inputs (0, 1010, random bits), a dead oscillator,
bias never ready, the search residue over a band step and reset released before lane_clk runs.
Every case passes. The register map and training sequence are in rtl/README.md.

The stress bench makes two runs at 2.625 V for each corner and temperature: the whole slice
started as the lane starts with 50 bits of PRBS7, and a 2.6 µs power-up of the bias block with
one of each tail and converter, VCC rising in 1 µs before VDD (doc/notes/stress-bench.md).
No HBT leaves the safe operating area in the runs that completed. The followers of the
deserialiser's 1.25 GHz clock buffer now have two emitters and carry at most 2.84 mA each,
against 7.2 mA before (doc/notes/stress-clock-buffer-emitter.md). The inner nodes of the stacked
delay devices in cmos_demux4 still reach 1.58 V (doc/notes/stress-demux4-stack.md). The power-up
run at slow_hot and slow_cold at 105 °C found no solver setting that completed it with the new
clock buffer and demux cells, so those two points have no figure.

### Energy by block group

The lane meters the VCC of each block group; the CMOS side is the whole VDD current. Figures
from the lane at typ in the run above, over the compared window.

| Group | Blocks | pJ/bit at slow_hot | Plan at typ |
|---|---|---|---|
| CTLE | two ctle_stage | 1.64 | 1.75 |
| Samplers and latches | four samplers, two edge latches | 3.46 | 3.25 |
| Oscillator | vco_core, vco_dac, two clk_buf | 2.01 | 2.25 |
| Dividers | two cml_div2 | 0.92 | 0.75 |
| CML demux tree | twelve cml_demux, three clk_buf | 8.36 | 5.5 |
| Converters, VCC side | seventeen cml2cmos | 0.95 | 1.28 |
| Bias | bias | 0.26 | 0.38 |
| CMOS side | all of VDD | 0.30 | 1.08 |
| Rest | pads, meters' closure | 0.02 | |
| Total | | 17.92 | 16.2 |

The CML demux tree with its clock buffers is where the slice exceeds the plan: 8.4 pJ/bit
against 5.5. The lane at typ drew 19.44 pJ/bit in an earlier run of the same blocks
(demux tree 9.07), just inside the 20 pJ/bit row (signoff/pending, energy_plan).

### CPU time

The whole CI run of fdab4ff took about 90 minutes on 8 cores, with other runs sharing the
machine, against a target of 30 minutes and a hard limit of 120. The lane is most of it:

| Bench | CPU minutes | Runs |
|---|---|---|
| lane | 45 to 55 a corner (settle, maps, the model's block runs, calibration and lane runs, a rerun after a stall) | 4 corners |
| model | 8 to 12 a corner | 4 corners, and 4 more under the CTLE fault |
| stress | 6 to 9 a run | 8 (4 corners, -40 and 105 °C) |
| vco | 3 to 5 a corner | 4 corners |
| sampler | 4 in all | 30 samples at typ |
| deser | 1.5 to 3 a corner | 4 corners |
| logic | 1.4 | once, and once under the logic fault |
| cml2cmos | 0.4 a corner | 4 corners, and 4 more under the cml2cmos fault |

A machine with 2 cores would not finish inside the hard limit (signoff/pending, ci_time).

## Running it

The whole lane at the typical corner, printing its figures (about 50 minutes on one core):

    make lane-typ

The tests and the sign-off, as CI runs them:

    bash .ci/run

`make test` runs the synthesis check, the reset test in Icarus and the unit tests, `make logic`
the logic bench, and `make plots` redraws the channel loss plot and the schematic picture.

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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
