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
on a clean clone of commit f5ebb81, on the schematic with estimated wire loads. Its last line
is SIGNOFF OPEN: the items that fail stand, with their reasons, in `signoff/pending`.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Met |
|---|---|---|---|---|---|---|
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV) | ±10 | -6.3 / +6.3 | | | | yes |
| vco_low (GHz) | ≤ 4.75 | 3.609 | 3.625 | 3.743 | 3.338 | yes |
| vco_high (GHz) | ≥ 5.25 | 6.977 | 6.718 | 7.497 | 6.730 | yes |
| vco_gap (MHz) | 0 | 0 | 0 | 0 | 0 | yes |
| vco_iq_phase (deg, Q lags I) | 80 to 100 | 85.3 | 83.8 | 85.0 | 86.5 | yes |
| vco_fine_up / down (%) | ≥ 3.0 | 3.51 / 3.45 | 2.64 / 2.61 | 4.48 / 4.33 | 4.75 / 4.67 | no (slow_hot) |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.863 | 0.848 | 0.856 | 0.876 | yes |
| cml2cmos duty (%) | 45 to 55 | 49.9 | 50.2 | 51.3 | 49.8 | yes |
| cml2cmos delay (ps) | ≤ 650 | 467 | 598 | 664 | 372 | no (slow_cold) |
| deser L1 margin (ps) | ≥ 40 | 61 | 56 | 53 | 58 | yes |
| deser L2 margin (ps) | ≥ 100 | 126 | 133 | 122 | 116 | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 60 / 60 | 60 / 61 | 60 / 61 | 60 / 60 | no |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.99 / 2.15 | 1.97 / 2.14 | 1.97 / 2.14 | 2.02 / 2.16 | no |
| hbt_emitter at 2.625 V (mA per emitter) | ≤ 3.5 | 2.39 | 2.06 | 2.06 | 2.70 | yes |
| lane at slow_hot: errors / compared bits | 0 / ≥ 254 | | 96 / 288 | | | no |
| lane at slow_hot: edge errors / checked | 0 | | 7 / 150 | | | no |
| lane at slow_hot: rate (GBd) | 9.98 to 10.02 | | 9.974 | | | no |
| lane at slow_hot: eye height at the sampler input (mV) | ≥ 60 | | -502 | | | no |
| lane at slow_hot: sampling drift over the run (UI) | < 0.05 | | 5.2 | | | no |
| lane at slow_hot: energy (pJ/bit, row held at typ) | ≤ 20 | | 17.8 | | | |
| lane at typ, fast_cold, slow_cold | | no result | | no result | no result | no |

The lane runs end to end only at slow_hot so far. There the whole slice carried 288 PRBS7
bits from the transmitter through the channel to the 32 data lanes, and the comparison found 96
errors: the oscillator had not settled when the transmitter was placed (its period spread over
the idle run was 4.5 %), so the sampling instant slid 5.2 UI through the run and the eye at
the sampling instants was closed. At typ and fast_cold the idle run stalls in the clock
cml2cmos, and at slow_cold the oscillator map stops at a band below 4.3 GHz. The design notes
under doc/notes describe each of these.

The stress figures come from a power-up in which VCC rises before VDD; the bias block was
still starting at the end of the 12 ns run, and the overstress happens in that window. The
model, the logic, the flow and the oscillator layout are not built yet, so their rows are open.

## Running it

The whole lane at the typical corner, printing its figures (about half an hour on one core;
it does not finish yet, see `signoff/pending`):

    make lane-typ

The tests and the sign-off, as CI runs them:

    bash .ci/run

`make test` runs the unit tests alone, and `make plots` redraws the channel loss plot.

## Tools

The project needs ngspice 45, xschem, Tcl 8.6, Python 3.11 with numpy, pytest and matplotlib, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. A run of
`signoff run signoff/teal.toml` is signed off only when its last line is `SIGNOFF PASS`. A last
line of `SIGNOFF OPEN` means that every item still failing stands in `signoff/pending` with its
reason; CI passes on it, and no release is cut while it stands.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, kit devices only, wire loads marked as estimates |
| top/ | the parents ctle, clocking and deser, which only instantiate leaves |
| xschem/ | the rx_slice schematic and a symbol for each cell, written by `make schematic` |
| benches/ | ngspice decks of the blocks, and the bench-only channel, pads and transmitter |
| scripts/ | the lane and stress bench drivers (Tcl) and the schematic generator |
| teal/ | waveform measurements in Python, with their tests in tests/ |
| doc/ | the design review table, design notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
