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
a6d5057 (`signoff run signoff/teal.toml`), as it stood when this table was written: its lanes
at slow_cold and fast_cold were still running ("not finished"). The transistor figures are on the schematic with
estimated wire loads; the model rows come from the model bench, whose block parameters are
simulated at the same corner in the same run. "No figure" marks a run that failed, explained in
signoff/pending.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source | Met |
|---|---|---|---|---|---|---|---|
| channel_loss (dB), run of fdab4ff | 14 to 14.5 | 14.20 | | | | channel deck | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV), run of fdab4ff | ±10 | -6.31 / +6.30 | | | | schematic, mismatch | yes |
| vco_low (GHz) | ≤ 4.75 | 3.611 | 3.626 | 3.744 | 3.340 | schematic | yes |
| vco_high (GHz) | ≥ 5.25 | 6.985 | 6.726 | 7.510 | 6.736 | schematic | yes |
| vco_gap (MHz) | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| vco_iq_phase (deg, Q lags I) | 80 to 100 | 86.1 | 84.8 | 86.0 | 87.1 | schematic | yes |
| vco_start (ns) | ≤ 2 | 0.63 | 1.43 | 0.71 | 0.35 | schematic | yes |
| vco_fine_up / down (%) | ≥ 3.0 | 3.52 / 3.42 | 2.64 / 2.61 | 4.48 / 4.33 | 4.76 / 4.65 | schematic | no (slow_hot) |
| vcc_pushing (ppm/mV) | ±50 | no figure | no figure | no figure | no figure | vco bench | no |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.867 | no figure | 0.854 | 0.881 | schematic | no (slow_hot, no figure) |
| cml2cmos tail room (V) | ≥ 0.2 | 0.381 | no figure | 0.332 | 0.416 | schematic | no (slow_hot, no figure) |
| cml2cmos duty (%) | 45 to 55 | 49.8 | no figure | 51.0 | 49.7 | schematic | no (slow_hot, no figure) |
| cml2cmos delay (ps) | ≤ 650 | 387 | no figure | 547 | 303 | schematic | no (slow_hot, no figure) |
| deser L1 margin (ps) | ≥ 40 | 68.8 | 64.7 | 63.0 | 66.8 | schematic | yes |
| deser L2 margin (ps) | ≥ 100 | 112.3 | 118.1 | 109.7 | 107.5 | schematic | yes |
| deser L2 chain errors | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 0 / 0 | 0 / no figure | 0 / no figure | 0 / 0 | schematic | no (no figure at 105 °C, slow corners) |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.57 / 1.44 | 1.56 / no figure | 1.56 / no figure | 1.58 / 1.46 | schematic | no |
| hbt_emitter at 2.625 V, -40 / 105 °C (mA) | ≤ 3.5 | 2.69 / 2.28 | 2.59 / no figure | 2.59 / no figure | 2.84 / 2.32 | schematic | no (no figure at 105 °C, slow corners) |
| lane: PRBS7 errors / compared bits | 0 / ≥ 254 | 0 / 288 | no figure | not finished | not finished | schematic | no |
| lane: rate (GBd) | 9.98 to 10.02 | 10.0060 | no figure | not finished | not finished | schematic | no (slow_hot, no figure) |
| lane: edge errors / checked | 0 | 0 / 126 | no figure | not finished | not finished | schematic | no (slow_hot, no figure) |
| lane: eye height at the sampler input (mV) | ≥ 60 at the slow corners | 270.2 | no figure | not finished | not finished | schematic | no (slow_hot, no figure) |
| lane: energy (pJ/bit, held at typ) | ≤ 20 | 17.64 |  |  |  | schematic | yes |
| model_agreement, lane eye against the model (%) | ≤ 20 | 8.6 | no figure | not finished | not finished | schematic and model | no (slow_hot, no figure) |
| lane: period shift, compared bits against calibration (ppm) | ±100 | 112 | no figure | not finished | not finished | schematic | no |
| lane: sampling drift over the compared bits (UI) | ≤ 0.05 | 0.071 | no figure | not finished | not finished | schematic | no |
| lock_time (µs) | ≤ 10 (stretch 5) | 7.40 | no figure | 7.40 | 6.96 | model | no (slow_hot, no figure) |
| phase_error (UI) | ≤ 0.2 | 0.334 | no figure | 0.356 | 0.360 | model | no |
| ber_estimate | ≤ 1e-12 | 1.9e-06 | no figure | 2.9e-02 | 1.7e-05 | model | no |
| jitter_tolerance (UIpp) | ≥ 0.15 | 0.00 | no figure | 0.15 | 0.00 | model | no |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 17 | | | | logic bench, Icarus | yes |
| setup_slack, hold_slack, route_violations | | | | | | flow | not built |

The lane runs PRBS7 from the bench transmitter through the channel, the CTLE, the four
samplers and the deserialiser to the 32 data lanes. Before it runs, the logic searches the band
and locks to the reference in Icarus around the model, with the oscillator map measured in the
slice's settled state, and the lane uses the codes it finds (lane figures band, fine and
logic_lock_us). A simulated slice starts from held nets, and its slow nodes are still settling
through the run, which moves the ring by up to 1,000 ppm over 40 ns. The real bias block has
settled long before lock, so a calibration run as long as the lane run, with the same start,
codes and time step, gives the ring's sampling instants, and the transmitter places each lane
bit on them after averaging out the wander within a PRBS7 pattern (doc/notes/lane-oscillator-settling.md).
That wander stays in the lane run as sampling jitter. In the run above the lane at typ compared 288 bits with no error
and no edge error, at 10.0060 GBd, with the eye at 270.2 mV and the model within 8.6 %, but its
sampling instant still drifted 0.071 UI and its period sat 112 ppm off the calibration run's over
the same window. The lane at slow_hot gave no figure, because the model runs it makes for the
logic's codes found no front-end operating point there (doc/notes/model-front-slow-hot.md).
An earlier run of the lane at slow_hot on 8a04b32, with the tracking transmitter and the cells
before this commit's converter and clock buffer changes, had no error in 320 bits, the eye at
273.6 mV, the model within 7.6 %, 16 ppm of period shift and 0.028 UI of drift.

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

| Group | Blocks | pJ/bit at typ | Plan at typ |
|---|---|---|---|
| CTLE | two ctle_stage | 1.75 | 1.75 |
| Samplers and latches | four samplers, two edge latches | 3.86 | 3.25 |
| Oscillator | vco_core, vco_dac, two clk_buf | 2.21 | 2.25 |
| Dividers | two cml_div2 | 1.02 | 0.75 |
| CML demux tree | twelve cml_demux, three clk_buf | 7.01 | 5.5 |
| Converters, VCC side | seventeen cml2cmos | 1.14 | 1.28 |
| Bias | bias | 0.27 | 0.38 |
| CMOS side | all of VDD | 0.34 | 1.08 |
| Rest | pads, meters' closure | 0.03 | |
| Total | | 17.64 | 16.2 |

The CML demux tree with its clock buffers is still where the slice exceeds the plan, 7.0 pJ/bit
against 5.5, down from 9.1 at typ in an earlier run, since the first two latches of each
cml_demux now run at 0.25 mA (doc/notes/deser-demux-energy.md). The lane at typ drew 17.64
pJ/bit against the 20 pJ/bit row (signoff/pending, energy_plan).

### CPU time

The whole CI run of 3ddbe09 took 113 minutes on the CI machine, against a target of 30 minutes
and a hard limit of 120. Since then the stress bench no longer simulates each deck twice and
the model bench solves its front end once, but the lane's calibration run grew to the length
of the lane run. CPU minutes of one bench run, from runs of this commit and the one before it:

| Bench | CPU minutes | Runs |
|---|---|---|
| lane | about 60 a corner (settle run, the model's block runs, calibration and lane runs) | 4 corners |
| model | 4 to 7 a corner | 4 corners, and 4 more under the CTLE fault |
| stress | 5 to 6 a point | 8 (4 corners, -40 and 105 °C) |
| vco | 3 to 5 a corner | 4 corners |
| sampler | 4 in all | 30 samples at typ |
| deser | 1.5 to 3 a corner | 4 corners |
| logic | 1.4 | once, and once under the logic fault |
| cml2cmos | 0.4 a corner | 4 corners, and 4 more under the cml2cmos fault |

A machine with 2 cores would not finish inside the hard limit (signoff/pending, ci_time). The
lane's settle run now leaves out the CMOS deserialiser but for the gates on its inputs, which
takes a third of the CPU time, and a calibration or lane run that stalls after every point it
is measured on is kept. The calibration run itself must hold the whole slice: the ring's period
follows the time steps, which the CMOS edges set, and at typ the cut-down slice ran 100 to 440
ppm faster than the whole one. A lane run that stalls twice and is repeated with the smaller
step can take two hours, so the bench cuts a lane run at 90 minutes and the corner then has no
figure.

## Running it

The whole lane at the typical corner, printing its figures (about an hour on one core):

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
