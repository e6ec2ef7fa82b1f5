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

RESULTS_TABLE

## Running it

The whole lane at the typical corner, printing its figures (about half an hour on one core):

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
