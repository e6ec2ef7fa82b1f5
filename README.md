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
efaaa93 (`signoff run signoff/teal.toml`), except the vco and deser rows. In that run the vco
bench at slow_cold never finished its operating point at band 0, fine 255, so the bench now
solves with 10 Gohm shunts on every node, and its rows come from `signoff sim signoff/teal.toml
vco --corner C` on the commit that made that change (doc/notes/vco-bench-points.md),
vco_iq_phase from vco bench runs on the commit that gave the Q clock its matched load
(doc/notes/clock-iq-balance.md), and the deser rows from deser bench runs on the commit that
gave the deserialiser's clocks their own buffer cell (doc/notes/deser-clock-buffers.md). The
transistor figures are on the schematic with estimated wire loads, and every npn13G2 is
simulated without self-heating (doc/notes/lane-converter-timestep.md). The model rows come from
the model bench, whose block parameters are simulated at the same corner in the same run. "No
figure" marks a run that failed, explained in signoff/pending.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source | Met |
|---|---|---|---|---|---|---|---|
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | | channel deck | yes |
| sampler_offset, 30 samples, mean ± 3σ (mV) | ±10 | -6.53 / +6.50 | | | | schematic, mismatch | yes |
| vco_low (GHz) | ≤ 4.75 | 3.952 | 3.377 | 3.227 | 4.637 | schematic | yes |
| vco_high (GHz) | ≥ 5.25 | 6.569 | 5.476 | 5.654 | 7.926 | schematic | yes |
| vco_gap (MHz) | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| vco_iq_phase (deg, Q lags I, at the sampler clock pins) | 88 to 92 | 90.03 | 90.03 | 90.78 | 90.05 | schematic | yes |
| vco_start (ns) | ≤ 2 | 0.63 | 1.16 | 0.58 | 0.41 | schematic | yes |
| vco_fine_up / down (%) | ≥ 3.0 | 5.03 / 4.88 | 3.74 / 3.69 | 6.21 / 5.95 | 6.84 / 6.58 | schematic | yes |
| vcc_pushing (ppm/mV) | ±50 | +2.74 | +2.58 | +2.14 | +3.66 | schematic | yes |
| cml2cmos mid-level (V) | 0.8 to 0.9 | 0.870 | 0.854 | 0.858 | 0.884 | schematic | yes |
| cml2cmos tail room (V) | ≥ 0.2 | 0.383 | 0.356 | 0.335 | 0.419 | schematic | yes |
| cml2cmos duty (%) | 45 to 55 | 49.8 | 49.9 | 50.9 | 49.7 | schematic | yes |
| cml2cmos delay (ps) | ≤ 650 | 387 | 511 | 549 | 304 | schematic | yes |
| deser L1 margin (ps) | ≥ 40 | 53.5 | 57.1 | 60.6 | 57.8 | schematic | yes |
| deser L2 margin (ps) | ≥ 100 | 121.5 | 128.0 | 123.3 | 115.7 | schematic | yes |
| deser L2 chain errors | 0 | 0 | 0 | 0 | 0 | schematic | yes |
| hbt_soa at 2.625 V, -40 / 105 °C (devices) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | yes |
| lv_overstress at 2.625 V, -40 / 105 °C (V) | ≤ 1.32 | 1.26 / 1.24 | 1.23 / 1.20 | 1.23 / 1.20 | 1.32 / 1.31 | schematic | yes |
| hbt_emitter at 2.625 V, -40 / 105 °C (mA) | ≤ 3.5 | 2.71 / 2.25 | 2.60 / 2.18 | 2.60 / 2.18 | 2.72 / 2.28 | schematic | yes |
| lane: PRBS7 errors / compared bits | 0 / ≥ 254 | 0 / 288 | no figure | 0 / 320 | 0 / 256 | schematic | no (slow_hot, no figure) |
| lane: rate (GBd) | 9.98 to 10.02 | 10.0047 | no figure | 10.0017 | 10.0049 | schematic | no (slow_hot, no figure) |
| lane: edge errors / checked | 0 | 0 / 127 | no figure | 0 / 142 | 0 / 112 | schematic | no (slow_hot, no figure) |
| lane: eye height at the sampler input (mV) | ≥ 60 at the slow corners | 291.3 | no figure | 317.0 | 298.9 | schematic | no (slow_hot, no figure) |
| lane: energy (pJ/bit, held at typ) | ≤ 20 | 17.38 | | 15.19 | 19.02 | schematic | yes |
| model_agreement, lane eye against the model (%) | ≤ 20 | 4.3 | no figure | 6.0 | 1.3 | schematic and model | no (slow_hot, no figure) |
| lane: period shift, compared bits against calibration (ppm) | ±100 | -34 | no figure | -60 | -253 | schematic | no |
| lane: sampling drift over the compared bits (UI) | ≤ 0.05 | 0.026 | no figure | 0.039 | 0.083 | schematic | no |
| lock_time (µs) | ≤ 10 (stretch 5) | 6.95 | 6.97 | 6.96 | 6.97 | model | yes (stretch no) |
| phase_error (UI) | ≤ 0.2 | 0.152 | 0.168 | 0.156 | 0.157 | model | yes |
| ber_estimate | ≤ 1e-12 | 1e-300 | 1e-300 | 1e-300 | 1e-300 | model | yes |
| jitter_tolerance (UIpp) | ≥ 0.15 | 0.40 | 0.35 | 0.35 | 0.50 | model | yes |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 17 | | | | logic bench, Icarus | yes |
| setup_slack, hold_slack, route_violations | | | | | | flow | not built |

The lane runs PRBS7 from the bench transmitter through the channel, the CTLE, the four
samplers and the deserialiser to the 32 data lanes. Before it runs, the logic searches the band
and locks to the reference in Icarus around the model, with the oscillator map measured in the
slice's settled state, and the lane uses the codes it finds (lane figures band, fine and
logic_lock_us). A simulated slice starts from held nets, and its slow nodes are still settling
through the run. The real bias block has settled long before lock, so a calibration run as
long as the lane run, with the same start, codes and time step, gives the ring's sampling
instants, and the transmitter places each lane bit on them after averaging out the wander
within a PRBS7 pattern (doc/notes/lane-oscillator-settling.md). That wander stays in the lane
run as sampling jitter. In the run above the lanes at typ, slow_cold and fast_cold compared
288, 320 and 256 bits with no error and no edge error. At typ and slow_cold the sampling
instant drifted 0.026 and 0.039 UI and the period sat -34 and -60 ppm off the calibration run.
The fast_cold lane run stalled at 41.3 ns, after its compared bits had come out, and was kept;
it drifted 0.083 UI. The lane run at slow_hot stalled at 27.68 ns with both shunt settings,
and the repeat at 3 ps was cut by the bench's time limit.

The model gives the pulse response and eyes at the sampler input from an .ac and .noise run of
the front end with the bias block at the corner, and closes the logic's loops in Icarus around
an oscillator of the measured map, pushing and phase noise. It assumes sampler offsets of
±10 mV (the specification's budget taken as 3 sigma), 0.01 UI rms of random jitter and 1 mV of
VCC ripple at 10 MHz (doc/notes/model-design.md). Lock from wake takes 6.95 to 6.97 µs at every
corner. With the ring at 3.7 times its power its estimated phase noise is -89.1 to -90.3 dBc/Hz
at 1 MHz, and the phase error is 0.152 to 0.168 UI against 0.2 (doc/notes/phase-budget.md).
A seeded transient-noise run of the clocking parent at typ reads 7 to 12 dB more ring noise than
that estimate, and with it the loop gives 0.25 to 0.32 UI, so the row holds only on the
estimate (signoff/pending, ring_noise_check).
The ring's pushing is -0.3 to -18.6 ppm/mV in the model bench (the bias block moving with VCC
too), and the BER estimate and jitter tolerance are met at every corner.

The logic bench (`python3 tests/logic/run.py`, about a CPU minute) runs 17 cases around the
model with one typical parameter file: lock from wake at ±100 ppm, 72 identical digits,
sinusoidal jitter, a target outside the band range, dead inputs (0, 1010, random bits), a dead
oscillator, bias never ready, the search residue over a band step and reset released before
lane_clk runs. Every case passes. The register map and training sequence are in rtl/README.md.

The stress bench makes two runs at 2.625 V for each corner and temperature: the whole slice
started as the lane starts with 50 bits of PRBS7, and a 2.6 µs power-up of the bias block with
one of each tail and converter, VCC rising in 1 µs before VDD (doc/notes/stress-bench.md).
Every point completed. No HBT leaves the safe operating area, no emitter carries more than
2.73 mA, and no sg13_lv device sees more than 1.315 V (fast_cold, -40 °C, an output pass gate
of cmos_demux4), 5 mV inside the limit, since the demux lost its stacked delay devices
(doc/notes/stress-demux4-stack.md). The fast_cold stress rows come from `signoff sim signoff/teal.toml stress --corner
fast_cold` on the ring at 3.7 times its power, with the slice on the band nearest 5 GHz at each
corner (band 27 at fast_cold); the other corners were not run again.

### Energy by block group

The lane meters the VCC of each block group; the CMOS side is the whole VDD current. Figures
from the lane at typ in the run above, over the compared window.

| Group | Blocks | pJ/bit at typ | Plan at typ |
|---|---|---|---|
| CTLE | two ctle_stage | 1.72 | 1.75 |
| Samplers and latches | four samplers, two edge latches | 3.85 | 3.25 |
| Oscillator | vco_core, vco_dac, two clk_buf | 2.03 | 2.25 |
| Dividers | two cml_div2 | 1.02 | 0.75 |
| CML demux tree | twelve cml_demux, three clk_buf | 6.98 | 5.5 |
| Converters, VCC side | seventeen cml2cmos | 1.14 | 1.28 |
| Bias | bias | 0.27 | 0.38 |
| CMOS side | all of VDD | 0.33 | 1.08 |
| Rest | pads, meters' closure | 0.03 | |
| Total | | 17.38 | 16.2 |

The CML demux tree with its clock buffers is still where the slice exceeds the plan, 7.0 pJ/bit
against 5.5, down from 9.1 at typ in an earlier run, since the first two latches of each
cml_demux now run at 0.25 mA (doc/notes/deser-demux-energy.md). The lane at typ drew 17.38
pJ/bit against the 20 pJ/bit row (signoff/pending, energy_plan).
The three deserialiser clock buffers have since moved to clk_buf_slow, which draws 4.43 mA
against 7.36 mA at typ, 0.73 pJ/bit less (operating point of the buffers, not a lane run,
doc/notes/deser-clock-buffers.md).

The table is from the lane before the ring went to 3.7 times its power. The clocking parent
now draws 16.44 mA from VCC at typ against 8.19 mA (vco bench loads, band 14, fine 128), which
adds about 2.06 pJ/bit and puts the lane near 19.4 pJ/bit. The lane has not been run on the new
ring.

### CPU time

The whole CI run of d4acd2d took 102 minutes on the CI machine, against a target of 30 minutes
and a hard limit of 120. The whole local run of efaaa93 took about 100 minutes on 8 cores, 90
of them in the spec check, where the lanes ran from the start: typ ended after 54 minutes,
fast_cold after 66, slow_cold after 82 with one stall, and slow_hot was cut. CPU minutes of one
bench run, from that run and the runs of this commit named above:

| Bench | CPU minutes | Runs |
|---|---|---|
| lane | 50 to 75 a corner (operating points, settle run, the model's block runs, calibration and lane runs) | 4 corners |
| model | 5 to 7 a corner | 4 corners, and 4 more under the CTLE fault |
| cid | 10 to 12 a corner (operating points, band search, one 1 ps run of 35 ns) | typ, and slow_hot and slow_cold by `make cid` |
| stress | 5 to 7 a point | 8 (4 corners, -40 and 105 °C) |
| vco | 5 to 9.5 a corner | 4 corners |
| sampler | 4 in all | 30 samples at typ |
| deser | 1.5 to 3 a corner | 4 corners |
| logic | 1 | once, and once under the logic fault |
| cml2cmos | 0.4 a corner | 4 corners, and 4 more under the cml2cmos fault |

A machine with 2 cores would not finish inside the hard limit (signoff/pending, ci_time). The
lane's settle run leaves out the CMOS deserialiser but for the gates on its inputs, which
takes a third of the CPU time, and a calibration or lane run that stalls after every point it
is measured on is kept. The calibration run itself must hold the whole slice: the ring's period
follows the time steps, which the CMOS edges set, and at typ the cut-down slice ran 100 to 440
ppm faster than the whole one. A lane run that stalls twice and is repeated with the smaller
step can take two hours, so the bench cuts a lane run at 80 minutes and the corner then has no
figure.

## Running it

The whole lane at the typical corner, printing its figures (about an hour on one core):

    make lane-typ

The tests and the sign-off, as CI runs them:

    bash .ci/run

The oscillator at fixed codes over temperature on the tt, ss and ff corners, and the ring's
phase noise from a seeded transient-noise run, neither of them part of CI:

    make vco-temp
    make ring-noise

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
