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

The figures below come from one whole run of `bash .ci/run` (`signoff run signoff/teal.toml`)
on a clean clone of commit 66d708f, on the schematic with estimated wire loads. That run ended
SIGNOFF FAIL, because the cml2cmos bench lost its operating point at slow_cold and some rows
were not yet in `signoff/pending`. Commit 1ec703c gave the cml2cmos bench the 10 Gohm shunts
it needs there, and its slow_cold column comes from `signoff sim signoff/teal.toml cml2cmos
--corner slow_cold` on that commit. `signoff/pending` now lists every item that run left
failing, with its reason. No whole CI run has been made since.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Met |
|---|---|---|---|---|---|---|
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV) | ±10 | -6.31 / +6.30 | | | | yes |
| vco_low (GHz) | ≤ 4.75 | 3.609 | 3.625 | 3.743 | 3.338 | yes |
| vco_high (GHz) | ≥ 5.25 | 6.977 | 6.718 | 7.497 | 6.730 | yes |
| vco_gap (MHz) | 0 | 0 | 0 | 0 | 0 | yes |
| vco_iq_phase (deg, Q lags I) | 80 to 100 | 85.3 | 83.8 | 85.0 | 86.5 | yes |
| vco_start (ns) | ≤ 2 | 0.63 | 1.53 | 0.71 | 0.36 | yes |
| vco_fine_up / down (%) | ≥ 3.0 | 3.51 / 3.45 | 2.64 / 2.61 | 4.48 / 4.33 | 4.75 / 4.67 | no (slow_hot) |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.862 | 0.846 | 0.854 | 0.875 | yes |
| cml2cmos duty (%) | 45 to 55 | 49.9 | 50.2 | 51.3 | 49.8 | yes |
| cml2cmos delay (ps) | ≤ 650 | 466 | 597 | 661 | 371 | no (slow_cold) |
| deser L1 margin (ps) | ≥ 40 | 58.3 | 54.0 | 56.6 | 62.0 | yes |
| deser L2 margin (ps) | ≥ 100 | 119.2 | 125.8 | 127.2 | 112.6 | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 60 / 60 | 60 / 61 | 60 / 61 | 60 / 60 | no |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.99 / 2.15 | 1.97 / 2.14 | 1.97 / 2.14 | 2.02 / 2.16 | no |
| hbt_emitter at 2.625 V (mA per emitter) | ≤ 3.5 | 2.39 | 2.06 | 2.06 | 2.70 | yes |
| lane: PRBS7 errors / compared bits | 0 / ≥ 254 | 0 / 320 | 0 / 320 | 0 / 288 | no result | typ, slow_hot, slow_cold |
| lane: rate (GBd) | 9.98 to 10.02 | 10.0047 | 9.9968 | 9.9939 | no result | typ, slow_hot, slow_cold |
| lane: edge errors / checked | 0 | 5 / 156 | 1 / 158 | 1 / 141 | no result | no |
| lane: eye height at the sampler input (mV) | ≥ 60 at the slow corners | 147 | 255 | 146 | no result | yes |
| lane: energy (pJ/bit, held at typ) | ≤ 20 | 19.44 | 17.63 | 16.85 | no result | yes |
| lane: period shift, compared bits against calibration (ppm) | ±100 | 1114 | -71 | 947 | no result | slow_hot only |
| lane: sampling drift over the compared bits (UI) | < 0.05 | 0.33 | 0.08 | 0.28 | no result | no |

The whole lane now carries PRBS7 from the bench transmitter through the channel, the CTLE,
the four samplers and the deserialiser to the 32 data lanes without an error at typ, slow_hot
and slow_cold. Each corner makes a settle run with traffic, takes the oscillator map in the
settled state, calibrates the period over one PRBS7 pattern and then runs the lane at twice
the calibrated frequency (doc/notes/lane-oscillator-settling.md). At fast_cold the lane run
stalled after a NaN in the HBT self-heating model, twice, so that corner has no result
(doc/notes/lane-converter-timestep.md). The sampling instant still drifts 0.08 to 0.33 UI
through a run. The oscillator runs about 1,000 ppm faster over the compared bits than in the
calibration run at typ and slow_cold, and its frequency wanders by about 0.15 % with the
PRBS7 pattern, through the bias lines it shares with the data path and the data-dependent
clock loads. The eye stays open at 146 to 255 mV, so no data bit is lost, but a few edge
samples between equal bits are.

The stress figures come from a power-up in which VCC rises before VDD; the bias block is
still starting at the end of the 12 ns run, and the overstress happens in that window. The
model, the logic, the flow and the oscillator layout are not built yet, so their rows are open.

### CPU time

The CI run above took 75 minutes on 8 cores and 290 CPU minutes, with one to three other lane
runs sharing the machine for most of it. The lane is most of it:

| Bench | CPU minutes a corner | Runs |
|---|---|---|
| lane | 35 to 65 (settle, map, calibration and lane runs, each made again after a stall) | 4 corners |
| stress | 4 | 8 (4 corners, -40 and 105 °C) |
| vco | 3 to 5 | 4 corners |
| sampler | 4 in all | 30 samples at typ |
| deser | 1.5 to 3 | 4 corners |
| cml2cmos | 0.4 | 4 corners |
| channel | under 0.1 | typ |

The lane and stress numbers are from `time` on `signoff sim` at typ and from the CI run's
logs; the others from `signoff sim` at typ and slow_hot. The target of 30 minutes and 180 CPU
minutes is not met yet (`signoff/pending`, row ci_time).

## Running it

The whole lane at the typical corner, printing its figures (35 to 65 minutes on one core):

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
