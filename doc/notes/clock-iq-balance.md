# I and Q clock loads

The I clock buffer drives the data samplers D0 and D1, both edge-retiming latches (xr0, xr1)
and the first divider (xdiv1), eight clock pairs. The Q buffer drove only the edge samplers E0
and E1, four pairs, so its outputs switched earlier and Q lagged I by 84.8 to 87.1 degrees at
the sampler clock pins (vco bench, mid code on the band nearest 5 GHz). The bang-bang loop puts
Q on the data crossings, so the data samplers then sat (90 - phase) / 180 UI off the bit centre,
0.016 to 0.029 UI, which the model did not see.

We now hang a matched load on the Q buffer. clk_load is two MIMs of 36 fF, one on each Q clock
pin, instantiated inside the clocking parent, so every deck that includes top/clocking.spice
(vco, model, lane and stress benches, and the slice) carries it. It draws no current and
changes neither the deserialiser's clocking nor its timing.

| Clock | Loads |
|---|---|
| I (cki_p, cki_n) | D0, D1, xr0, xr1, xdiv1 |
| Q (ckq_p, ckq_n) | E0, E1, clk_load (36 fF a pin) |

## Why the first divider stays on I

Clocking xdiv1 from Q would give six clock pairs on each phase at no cost, but it cannot keep
the L1 demuxes sampling mid-bit. Every stream reaches its L1 demux changing on an I edge (D0
and E1 on the rising one, D1 and E0 on the falling one), every 100 ps. A divider clocked from Q
changes its 2.5 GHz outputs on Q edges only, which fall 50 ps (a quarter of the 5 GHz period)
from every I edge. An L1 demux samples on both edges of its 2.5 GHz clock, so whichever 2.5 GHz
phase and whichever polarity of Q clocks it, each 200 ps bit is sampled 50 ps from one of its
ends. We checked this with the deserialiser bench, its 5 GHz divider clock moved to a second
clk_buf driven 90 degrees behind the I source (hand runs of a copy of the project, `signoff sim
signoff/teal.toml deser --corner C`).

| Corner | Divider on | L1 early / late at D0 (ps) | l1_margin_ps | l2_margin_ps |
|---|---|---|---|---|
| typ | Q | 50.3 / 149.7 | 19.3 | 111.1 |
| typ | Qb | 149.9 / 50.1 | 20.1 | 112.2 |
| slow_cold | Q | 49.0 / 151.0 | 18.0 | 109.1 |
| fast_cold | Q | 44.1 / 146.8 | 13.4 | 104.5 |

The row asks for 40 ps after the 30 ps divider-to-sampler skew, so Q clocking fails by 20 to
27 ps. At slow_hot the window search stopped with too few 1.25 GHz edges inside the L2 pattern
at its second point, so that corner has no figure. A delay of 50 ps in the 2.5 GHz path would
put the sampling back in mid-bit, but only with slow clock edges into every L1 latch and a skew
that follows the corners, so we did not pursue it.

Dummy clock pairs on Q (two cml_latch and a cml_div2, as on I) would match the I loads at every
temperature, but they draw 5 mA (1.25 pJ/bit). A MIM does not follow the HBTs' input capacitance
over temperature, but the four pairs it stands in for shift the phase by only 3 to 5 degrees,
so its error stays a fraction of a degree, and it costs no current.

## Sizing

A hand run of the clocking parent with the vco bench's loads at band 15, mid code, with ideal
capacitors on the Q pins, set the value.

| Load on each Q pin | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| none | 86.13 | 85.63 | 86.88 | 86.66 |
| 36 fF | 90.01 | 89.57 | 90.01 | 90.52 |
| xdiv1 on Q instead | 90.68 | 90.80 | | |

The phase moves 0.116 degrees per fF at typ. cap_cmim of 4.85 µm a side is 36 fF at typ and
moves with the cap corner (plus 10 % at the slow corners, minus 10 % at fast_cold), which is
worth about 0.4 degrees.

## Results

The vco bench measures the lag of Q behind I on the rising crossings at the clocking parent's
outputs, which are the sampler clock pins, with the slice's loads (`signoff sim
signoff/teal.toml vco --corner C`, schematic with wire-load estimates, commit with clk_load).
The project row vco_iq_phase now holds it to 88 to 92 degrees.

| Corner | iq_phase_deg, mid code on the band nearest 5 GHz | Over the points run | Before |
|---|---|---|---|
| typ | 90.03 | 89.72 to 90.42 (31 points) | 86.1 |
| slow_hot | 90.03 | 89.75 to 90.33 (25 points) | 84.8 |
| slow_cold | 90.78 | 89.95 to 90.98 (28 points) | 86.0 |
| fast_cold | 90.05 | 89.66 to 90.40 (34 points) | 87.1 |

Every other vco row was met at every corner in the same runs, and low_ghz and high_ghz agree
with the runs before the change to 1 MHz at every corner, since the MIMs hang on the buffer
outputs, not on the ring.

The deserialiser bench does not include the clocking parent and its deck did not change, so its
figures stand. Runs of `signoff sim signoff/teal.toml deser --corner C` on this change:

| Corner | l1_margin_ps | l2_margin_ps | l2_chain_errors (bits) |
|---|---|---|---|
| typ | 68.9 | 112.2 | 0 (40) |
| slow_hot | 64.7 | 117.9 | 0 (40) |
| slow_cold | 62.9 | 109.6 | 0 (40) |
| fast_cold | 66.8 | 107.4 | 0 (40) |

## Model

The model placed its four samples at exact quarter periods of the oscillator. It now reads two
figures of the clocking parent with its loads from the same oscillator run that gives the ring's
frequency (teal.quadrature on the I and Q clocks at the sampler pins, after 2.2 ns): the lag of
Q behind I on rising crossings, and the duty error of I (its high time as a fraction of the
period, less one half). With a period T starting at s, D0 samples at s, D1 at s + (1/2 + e) T,
E0 at s + p T / 360 and E1 half a period after E0, so Q is taken at 50 % duty. The lock point
in the parameter file moves by (90 - p) / 180 UI, while the bathtub stays centred on the lock
point of quadrature clocks, because the loop's phase error already holds the skew.

Model bench runs (`signoff sim signoff/teal.toml model --corner C`), block parameters from the
schematic at the same corner. The run before is of a6d8b3b, the last commit before this change,
with exact quarter periods and the unmatched Q load.

| Corner | Run | iq_phase_deg | i_duty_error | phase_error_ui | jtol_uipp | ber | lock_us |
|---|---|---|---|---|---|---|---|
| typ | before | | | 0.1888 | 0.35 | 1.8e-300 | 6.959 |
| typ | after | 89.96 | 2.9e-5 | 0.1925 | 0.35 | 9.4e-300 | 6.959 |
| slow_hot | after | 89.99 | 2.4e-6 | 0.229 | 0.30 | 1.9e-94 | 7.394 |
| slow_cold | after | 90.57 | 1.2e-5 | 0.1901 | 0.30 | 6.2e-277 | 6.959 |
| fast_cold | after | 89.91 | 4.4e-6 | 0.1922 | 0.35 | 1e-300 | 6.953 |

The rise of 0.004 UI at typ does not come from the clocks. The loop alone (`python3 -m
model.loop figures`) on the typ parameter file of the run after, with the phase set to exactly
90 degrees and no duty error, gave the same 0.1925 UI, so it follows from the small changes of
the other block figures (VCC pushing -3.22 against -3.32 ppm/mV, for one), which move the
loop's trajectory. With the phase set to 86.13 degrees, the lag of the unmatched Q load at typ,
the same run gave 0.2182 UI, 0.026 UI more, against the 0.0215 UI of static offset that
(90 - 86.13) / 180 UI predicts. The model now sees that case. slow_hot still misses the 0.2 UI
row, where the ring's own phase noise sets it (doc/notes/phase-budget.md).
