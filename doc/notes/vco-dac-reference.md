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
`signoff sim signoff/teal.toml cid --corner typ` on commit 03ad847:

| Line | Level before the run (V) | Largest move within the run (mV) | Limit, 278 ppm over the move (ppm/mV) |
|---|---|---|---|
| vbn | 1.0203 | +0.0103 | ±27,000 |
| DAC gate line | 0.51129 | -0.000254 | ±1,090,000 |

The first run of the reference, with its current copied straight off the IREF mirror, moved the
gate line by -0.0000866 mV and gave ±3,200,000 ppm/mV; the limit follows the current source.
The limits stand in the project rows vbn_pushing and dac_ref_pushing. They come from typ alone,
because CI runs the cid bench at typ alone. The DAC's line hardly moves, because the filter
passes almost nothing of the 72 UI and the diode's own node moved only -0.0028 mV. VCC keeps its
row of ±50 ppm/mV (vcc_pushing on the vco bench with held bias). Its second row,
vcc_pushing_bias, takes the model bench's figure, in which vbn, vbm and the DAC's reference
current move as the bias block alone moves with VCC, so it holds the bias block's own share.

## Figures

`signoff sim signoff/teal.toml vco --corner C` on commit 03ad847, schematic. The gate line's level
is the vco bench's, with the filter open.

| Corner | low / high (GHz) | gap (MHz) | iq (deg) | start (ns) | fine up / down (%) | Largest band step (%) | Gate line (V) | VCC (ppm/mV) | vbn (ppm/mV) | DAC gate line (ppm/mV) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.765 / 6.571 | 0 | 90.02 | 0.67 | 6.28 / 6.03 | 1.53 | 0.513 | +3.51 | -472 | +391 | 8.0 |
| slow_hot | 3.221 / 5.519 | 0 | 90.07 | 1.30 | 5.21 / 5.17 | 1.72 | 0.585 | +5.92 | -260 | +245 | 5.4 |
| slow_cold | 3.069 / 5.583 | 0 | 90.79 | 0.60 | 6.74 / 6.44 | 1.96 | 0.555 | +3.12 | -614 | +461 | 7.2 |
| fast_cold | 4.414 / 7.796 | 0 | 89.99 | 0.42 | 7.29 / 6.89 | 1.30 | 0.450 | +4.45 | -945 | +528 | 6.9 |

Every vco row is met at every corner, vbn_pushing about 30 times inside its limit at fast_cold
and dac_ref_pushing about 2,000 times inside its own. The reach grew most at slow_hot, where the
cells carried 0.19 µA on vbm and now carry 0.27 µA (3.74 / 3.68 % with the DAC on vbm in the
whole local run of b088a79).

The time constant and the step after opening come from a run of the DAC alone on the bias
block's current at the oscillator's codes, its bypass closed from the start and opened at
10 ns, with the gate line and the DAC's output current sampled at equal spacing 6 µs on. The
model bench makes this run at its own corner (model::dac_settling, figures dac_ref_tau_us,
dac_ref_step_mv and dac_ref_residual_mv). The residual is the level the line heads for after
opening, against the level before it. The DAC's current moves with it, and since the current is
linear in the code, the model takes its relative move as a move of the fine code at the map's
slope (dac_ref_residual_ppm, model/blocks.py). The ring then starts that far above its final
frequency when the bypass opens and settles with the filter's time constant.
`signoff sim signoff/teal.toml model --corner C` on commit 03ad847:

| Corner | Time constant (µs) | Step at opening (µV) | Residual after opening (mV) | Ring at opening against its final frequency (ppm) |
|---|---|---|---|---|
| typ | 1.77 | -11 | -0.39 | +144 |
| slow_hot | 1.97 | -9 | -0.27 | +63 |
| slow_cold | 2.63 | -5 | -0.12 | +53 |
| fast_cold | 1.46 | -15 | -0.48 | +249 |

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
bench prints the gate line just before opening, its step 20 ns after, the filter's time
constant from three samples at equal spacing after the step, and the level the line heads for.
`signoff sim signoff/teal.toml stress --corner C` (2.625 V) on commit 03ad847; slow_hot and
slow_cold are the same points at 2.625 V and gave the same figures:

| Corner | Temperature | Gate line before opening (V) | Step 20 ns after (µV) | Time constant (µs) | Residual after opening (mV) |
|---|---|---|---|---|---|
| typ | -40 °C | 0.50197 | -8.3 | 2.02 | -0.259 |
| typ | 105 °C | 0.53039 | -17.8 | 1.51 | -0.541 |
| slow_hot, slow_cold | -40 °C | 0.55303 | -2.3 | 2.69 | +0.368 |
| slow_hot, slow_cold | 105 °C | 0.58175 | -6.2 | 2.02 | +0.564 |
| fast_cold | -40 °C | 0.45046 | -15.5 | 1.46 | -0.477 |
| fast_cold | 105 °C | 0.47796 | -39.8 | 1.10 | -1.242 |

The step at opening is the switch's charge. At typ and fast_cold what follows is the leakage
drop building up across the resistor. At the slow process corners the line rises instead: the
bypass, closed only once VDD is up, has not yet brought the line up to the diode in the 1 µs
before it opens, so the line goes on charging through the resistor. The largest residual,
-1.24 mV at fast_cold and 105 °C, is about 660 ppm at that corner's pushing on the gate line
(+528 ppm/mV), a twentieth of a band step, and it settles with the filter's time constant
while the band search and the reference lock run. The logic bench locks through 200 ppm from
either side (dac_reference_power_up and dac_reference_power_up_falling). Every other figure of
the stress runs was as before: no HBT past its safe operating area, sg13_lv at most 1.315 V
(fast_cold, -40 °C), npn13G2 emitters at most 2.48 mA.

## Model and lane

`signoff sim signoff/teal.toml model --corner C` and `... lane --corner C` on commit 03ad847,
model with block runs on the schematic, and the lane on the schematic:

| Corner | vcc_pushing_bias (ppm/mV) | lock_time (µs) | phase_error (UI) | jitter_tolerance (UIpp) | ber_estimate | Band | Lane errors / bits | Lane eye (mV) | Lane rate (GBd) | Lane energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | +0.30 | 8.924 | 0.159 | 0.45 | 1e-300 | 14 | 0 / 256 | 296.8 | 10.0010 | 18.79 |
| slow_hot | +3.81 | 8.918 | 0.171 | 0.45 | 1e-300 | 3 | 0 / 256 | 264.3 | 10.0003 | 17.03 |
| slow_cold | -13.4 | 8.495 | 0.152 | 0.40 | 1e-300 | 3 | 0 / 256 | 323.3 | 9.9964 | 16.53 |
| fast_cold | +1.31 | 8.489 | 0.164 | 0.45 | 1e-300 | 27 | 0 / 256 | 303.2 | 10.0006 | 20.56 |

Every row is met at every corner (energy is judged at typ, 18.79 against 19 and 20 pJ/bit).
The unit replica costs 250 µA from VCC, about 0.06 pJ/bit, and the lane at typ drew 18.79 pJ/bit
against 18.67 with the DAC on vbm. The lane at typ took 25.8 CPU minutes, about as long as the
main line's, since the reference's current no longer comes from the IREF mirror
(doc/notes/dac-reference-lane-slowdown.md).

## Known limits

- Before the opening the line sits on the diode through the closed bypass, but the model's term
  follows the decay back from bias_ready, so it puts the ring up to four times the residual off
  before the opening. Nothing measures the ring then, since the band search starts when the
  bypass opens, and from the opening on the term follows the measured decay.
- A wake at power-up locks about 1.5 µs later than with settle_cycles alone (8.5 to 8.9 µs in
  the model bench against 7.0 µs before), which leaves 1.1 µs of the 10 µs lock row.
- The vco bench holds vbn and the DAC's reference current with bench replicas, so its VCC
  pushing leaves out the bias block's own share. The model bench's figure (vcc_pushing_bias)
  holds it.
- The line moves that set the pushing limits come from typ alone, with the CML demux tree and
  the converters left out of the cid deck.
- The leakage drop moves with the code: -0.56, -0.40 and -0.24 mV at codes 0, 128 and 255 at
  typ (hand runs of model::dac_settling on e0de75c, with the first current source), because an
  off cell's drain falls to vss and its gate leaks more. The cells' gate therefore sits 0.32 mV
  higher at full scale than at code 0, which bends the DAC's characteristic. We have not
  measured its INL.

## Runs

On commit 03ad847: `signoff sim signoff/teal.toml B --corner C` for vco, stress, model and lane at
the four corners and cid at typ, slow_hot and slow_cold (doc/notes/ring-identical-digits.md), each once, and the crossed corners and `make vco-temp`
(doc/notes/crossed-corners.md, doc/notes/vco-temperature-slope.md). By hand, on the first
current source: the DAC's settling at codes 0 and 255. Not run: the cid bench at fast_cold.
