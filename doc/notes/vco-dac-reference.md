# Fine DAC reference

The 255 long-channel cells of vco_dac no longer take their gate voltage from vbm. The bias block
sources a fixed fraction of IREF into a diode of 255 cells of the same size inside vco_dac, and
the cells' gates hang on that diode through an RC filter with a time constant of 1.5 to 2.6 µs. vbm carries
the gates of about 700 data-path tails and moved 1.3 mV in the running slice, and 1 mV on vbm
moved the ring +319 to +1,054 ppm, up to five times the 278 ppm that 72 identical digits may cost
(design review U5). A switch shorts the filter from reset until the sequencer's settle state
ends, so the reference is settled when the band search starts counting (design review V3).

## Circuit

| Block | Port | Direction | Meaning |
|---|---|---|---|
| bias | idac | out | 70 µA from VCC: a unit replica on vbn (250 µA, 2.5 IREF) into an sg13_hv PMOS diode, and a 28/100 copy of it |
| vco_dac | idac | in | the reference diode |
| vco_dac | bypass | in | CMOS level, high shorts the filter resistor |
| clocking | idac, dac_bypass | in | passed to vco_dac; vbm is no longer a port |
| rx_slice | dac_bypass | in | from rx_logic, after rst in the port order |

| Device | Value | Reason |
|---|---|---|
| xmd | 255 cells, w = 0.3 µm, l = 20 µm | one diode cell for each source cell, so every cell copies 0.27 µA at every corner |
| xrf | rhigh, w = 1 µm, l = 25 µm, 36 kΩ | small, because the cells' gate leakage drops across it |
| xcf1 to xcf4 | cap_cmim 70 × 70 µm, 29.4 pF | with the cells' own gate, 1.46 to 2.63 µs over the corners |
| xmb | sg13_lv NMOS, w = 8 µm, l = 0.13 µm | bypass, below 1 kΩ so the line settles through it within the first settle |
| xmbd | sg13_lv NMOS, w = 4 µm, gate on bypass_n | dummy that takes back the bypass's channel charge |

The gate line sits at 0.45 to 0.59 V over the corners (vco bench, below), so an NMOS switch
from VDD has 0.55 V or more of gate drive and no PMOS is needed. No sg13_lv device of the
reference sees more than the diode voltage, and the hv PMOS copy in the bias block takes the
rest of VCC. While VDD is off the switch is open, so when VCC comes up first the line charges
through the resistor, and it is shorted once the logic is powered and in reset.

The cells' own gate current is not small. It flows from idac through the resistor into the 255
gates, so the gate line sits 0.1 to 0.6 mV below the diode when the filter is open and on it
when the bypass is closed. That drop is the step the ring sees after the bypass opens, and it
builds up with the filter's time constant. We kept the resistor at 36 kΩ and put the time
constant into MIM for that reason. The bypass's own channel charge adds a step of 4 to 18 µV
with the half-size dummy. The 70 µA setting gives each cell 0.27 µA, what the cells carried on
vbm at the cold corners, so the fine step there stays as it was: the model bench's oscillator
maps at slow_cold with and without the new reference agree within 0.15 % (Model and lane, below).

## Pushing limits

The vco bench moves each input of the clocking parent on its own at mid code on the band
centred nearest 5 GHz: VCC by 10 mV, vbn by 1 mV and the DAC's reference current by 1 %, which
moves the gate line by 1.3 to 2.1 mV. It runs one point with every input at its level and one
point for each move, four points a corner where it ran two for VCC alone before. The DAC's
figure is taken against the gate line, so it holds the cells and the core but not the filter.

The ring may drift 278 ppm through 72 identical digits (0.02 UI over 72 UI of the phase
budget). How far a bias line moves within those 72 UI in steady state, with traffic before
them, sets how much pushing the ring may have on that line. The cid bench measures it: the
clocking parent with its clock loads and the deserialiser's clock buffers on the real bias
block, the termination, CTLE and samplers, PRBS7 with one run of 72 identical digits, 1 ps
step. It averages each line over every period of the 5 GHz clock, so ripple at the clock and
bit rates does not count (the ring's own vring filter takes it out), and takes the period mean
furthest from the line's mean over the four periods before the run. Before the averaging,
vbn swings 0.13 mV from peak to peak within the run.
`signoff sim signoff/teal.toml cid --corner typ` on commit 78ae228:

| Line | Level before the run (V) | Largest move within the run (mV) | Limit, 278 ppm over the move (ppm/mV) |
|---|---|---|---|
| vbn | 1.02030 | +0.0102 | ±27,000 |
| DAC gate line | 0.51217 | -0.0000866 | ±3,200,000 |

The limits stand in the project rows vbn_pushing and dac_ref_pushing. They come from typ alone,
because CI runs the cid bench at typ alone. The DAC's line hardly moves, because the filter
passes almost nothing of the 72 UI and the diode's own node moved only -0.0028 mV. VCC keeps its
row of ±50 ppm/mV (vcc_pushing on the vco bench with held bias). Its second row,
vcc_pushing_bias, takes the model bench's figure, in which vbn, vbm and the DAC's reference
current move as the bias block alone moves with VCC, so it holds the bias block's own share.

## Figures

`signoff sim signoff/teal.toml vco --corner C`, schematic, typ on commit 78ae228, slow_hot and
slow_cold on f5f9cad and fast_cold on e0de75c (the vco bench and its cells are the same on all
three). The gate line's level is the vco bench's, with the filter open.

| Corner | low / high (GHz) | gap (MHz) | iq (deg) | start (ns) | fine up / down (%) | Largest band step (%) | Gate line (V) | VCC (ppm/mV) | vbn (ppm/mV) | DAC gate line (ppm/mV) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.952 / 6.719 | 0 | 90.06 | 0.64 | 6.27 / 6.00 | 1.42 | 0.513 | +3.49 | -645 | +333 | 8.1 |
| slow_hot | 3.377 / 5.639 | 0 | 90.07 | 1.25 | 5.24 / 5.18 | 1.61 | 0.585 | +5.68 | -254 | +245 | 5.3 |
| slow_cold | 3.227 / 5.711 | 0 | 90.83 | 0.57 | 6.73 / 6.44 | 1.77 | 0.555 | +2.32 | -587 | +461 | 9.1 |
| fast_cold | 4.637 / 7.980 | 0 | 90.01 | 0.41 | 7.27 / 6.90 | 1.23 | 0.450 | +7.48 | -914 | +467 | 8.6 |

Every vco row is met at every corner, vbn_pushing about 30 times inside its limit at fast_cold
and more at the others. With the DAC on vbm the whole local run of b088a79 gave fine reaches of
5.03 / 4.88, 3.74 / 3.68, 6.21 / 5.95 and 6.84 / 6.59 % and VCC pushing of +2.74, +2.58, +2.04
and +3.66 ppm/mV. The reach grew most at slow_hot, where the cells carried 0.19 µA on vbm and
now carry 0.27 µA.

The time constant and the step after opening come from runs of the DAC alone on 70 µA at fine
code 128, its bypass closed from the start and opened at 10 ns, with the gate line sampled at
equal spacing 6 µs on. The model bench makes this run at its own corner with the bias block's
current (model::dac_settling, figures dac_ref_tau_us, dac_ref_step_mv and dac_ref_residual_mv),
and the same procedure was run by hand at the other corners (tclsh around model::dac_settling on
commit e0de75c, with each corner's kit header). The residual is the level the line heads for
after opening, against the level before it, and the ppm figure takes it at the vco bench's
pushing of that corner.

| Corner | Time constant (µs) | Step at opening (µV) | Residual after opening (mV) | Residual (ppm) | Source |
|---|---|---|---|---|---|
| typ | 1.77 | -11 | -0.40 | -132 | model bench |
| slow_hot | 1.97 | -9 | -0.28 | -69 | hand run |
| slow_cold | 2.63 | -4 | -0.12 | -55 | model bench |
| fast_cold | 1.46 | -15 | -0.48 | -224 | hand run |

## Bypass timing

The sequencer drives dac_bypass high from reset and takes it low when the settle state ends,
together with lane_rst (rtl/README.md). While VDD is off the line charges through the resistor
alone, and when the bypass closes it shares its charge with the diode, which then has to settle
again through the switch. The default settle of 80 refclk cycles after bias_ready (0.51 µs) is
shorter than one time constant, so the first settle after reset lasts until bias_ready has been
high for 320 refclk cycles (2.05 µs). Later settles use settle_cycles alone, because the line is
already charged and only the leakage drop has to settle through the switch. In the stress run
below, which opens the bypass at that time, the line was within 0.01 mV (-40 °C) and 0.09 mV
(105 °C) of the diode's level at the end of the run when the bypass opened.

## Residual step at opening

The stress bench's power-up run holds vco_dac, inside the clocking parent, on the bias block's
idac output. VCC and IREF rise in 1 µs and VDD from 1.4 to 2.4 µs. The bypass follows VDD and
opens at 3.448 µs, the earliest end of the first settle state, and the run goes on for 4 µs. The
bench prints the gate line just before opening, its step 20 ns after, its move at the end of
the run, the filter's time constant from three samples at equal spacing after the step, and
the level the line heads for. `signoff sim signoff/teal.toml stress --corner typ` (2.625 V) on
commit f5f9cad:

| Temperature | Gate line before opening (V) | Step 20 ns after (µV) | Move over 4 µs (mV) | Time constant (µs) | Residual after opening (mV) | Leakage drop at the end (mV) |
|---|---|---|---|---|---|---|
| -40 °C | 0.50257 | -8.2 | -0.225 | 2.02 | -0.260 | 0.234 |
| 105 °C | 0.53097 | -17.7 | -0.511 | 1.51 | -0.549 | 0.605 |

The step at opening is the switch's charge. What follows is the leakage drop building up across
the resistor, so the whole residual is about the final drop, 0.26 mV at -40 °C and 0.55 mV at
105 °C, of which the 4 µs show 87 to 93 %. At the vco bench's pushing at typ (+333 ppm/mV) that
is about 87 and 183 ppm, far below a band step. It settles with the filter's time constant
while the band search and the reference lock run, which the model does not carry yet (Known
limits). The 105 °C figure is above the 0.2 mV that the review
expected, because the gate leakage grows with temperature. Every other figure of the run was as
before: no HBT past its safe operating area, sg13_lv at most 1.255 V (1.222 V in the power-up
run), npn13G2 emitters at most 2.42 mA. The bench took 11.0 CPU minutes for both temperatures,
of which the longer power-up run took about 22 s of analysis at each.

## Model and lane

`signoff sim signoff/teal.toml model --corner C`, model with block runs on the schematic, typ and
slow_cold on commit e0de75c. The figures in brackets are the whole local run of b088a79, before
the longer first settle and the DAC's reference.

| Corner | vcc_pushing_bias (ppm/mV) | lock_time (µs) | phase_error (UI) | jitter_tolerance (UIpp) | ber_estimate | Band | CPU minutes |
|---|---|---|---|---|---|---|---|
| typ | -0.70 | 8.495 (6.95) | 0.153 (0.152) | 0.40 (0.40) | 1e-300 | 17 | 5.2 |
| slow_cold | -28.1 | 8.495 (6.96) | 0.169 (0.148) | 0.40 (0.35) | 1e-300 | 4 | 7.6 |

The lock takes 1.5 µs longer because of the first settle of 320 refclk cycles, which the
logic bench already showed (8.49 to 8.93 µs). To part the DAC's reference from that, the model
bench also ran at slow_cold on commit 91413d3, the first settle already long and the DAC still
on vbm: lock_time 8.489 µs, phase_error 0.152 UI, jitter_tolerance 0.40 UIpp, and the VCC
pushing with the bias block -18.3 ppm/mV. The oscillator maps of the two runs agree within
0.15 % at every point, so the fine step is the same, but the phase error rose from 0.152 to
0.169 UI with the new reference. We have not traced that difference. The larger VCC pushing
with the bias block (-28.1 against -18.3 ppm/mV) is worth far less than it at the model's 1 mV
of ripple, and both runs are inside the 0.2 UI row.

`signoff sim signoff/teal.toml lane --corner typ` on commit 78ae228 gave no figure. Its
operating points and the logic on the model went through (band 16, fine 107), but the bench's
75-minute limit cut the whole-slice transient after about 56 CPU minutes in it, with five other
lane transients running on the eight cores. To see where the time went, the lane deck of that run was run by hand with its stop
time cut short, against the lane deck that the same bench writes on commit 91413d3 (the DAC on
vbm, band 16 fine 124 against band 16 fine 107). The deck of 91413d3 ran 12 ns in 6.6 CPU
minutes and 5 ns in 3.0. The new deck ran 1.5 ns in 1.4 CPU minutes with twice the Newton
iterations a time point (2,612 against 1,221 for 352 and 334 points), and then crawled: it had
not reached 3 ns after 8 CPU minutes, while the start-up switches still held the slice. With the
hold on the DAC's bypass_n left out, the same deck stopped at 1.66 ns with the time step too
small in the first CTLE stage's npn13G2 (xctle.xstage1.xq3), the time-step fragility that the
lane bench already retries on a stall. So the crawl is most likely that fragility landing
somewhere else in the changed deck, but we have not found its place, and the bench retries a
stall, not a crawl. The lane rows of the README are still
from b088a79.

## Known limits

- The model bench measures the reference's settling after the bypass opens but does not pass it
  to the model's oscillator yet. The time constant and the residual above are what it should
  take. Before the opening the line sits on the diode through the closed bypass, so the ring's
  offset is flat until the opening and decays with the filter's time constant after it.
- A wake at power-up locks about 1.5 µs later than with settle_cycles alone (8.5 µs in the model
  bench against 7.0 µs before), which leaves 1.5 µs of the 10 µs lock row.
- The vco bench holds vbn and the DAC's reference current with bench replicas, so its VCC
  pushing leaves out the bias block's own share. The model bench's figure (vcc_pushing_bias)
  holds it, at typ and slow_cold so far.
- The line moves that set the pushing limits come from typ alone, with the CML demux tree and
  the converters left out of the cid deck.
- The leakage drop moves with the code: -0.56, -0.40 and -0.24 mV at codes 0, 128 and 255 at
  typ (hand runs of model::dac_settling on e0de75c), because an off cell's drain falls to vss
  and its gate leaks more. The cells' gate therefore sits 0.32 mV higher at full scale than at
  code 0, which bends the DAC's characteristic. We have not measured its INL.

## Runs

On this design: `signoff sim signoff/teal.toml vco --corner C` at the four corners, `... cid
--corner typ`, `... stress --corner typ` (both temperatures), `... model --corner typ` and
`... model --corner slow_cold`, and `... lane --corner typ`, each once; the lane was cut by its
time limit and gave no figure. By hand: the DAC's settling at slow_hot and fast_cold and at
codes 0 and 255, the model at slow_cold on 91413d3, and the cut-short lane decks above. Not run:
the cid bench at the slow corners and fast_cold, the stress bench at the corners other than typ,
the model and lane at the other corners, `make vco-temp` and the crossed corners.
