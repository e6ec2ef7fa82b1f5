# Ring drift through 72 identical digits

The ring shares its bias lines with the data path. The fine DAC's cells and the tails of the
samplers, latches and dividers all hang on vbm, and the ring's tails, the clock buffers and the
CTLE on vbn. Traffic can move those lines, and the ring follows them (1 mV on vbm moved it by
+319 to +1,054 ppm in a run of the clocking parent at typ, design review U5). The phase budget gives the 72 identical digits 0.02 UI over 72 UI,
which is 278 ppm of frequency for the length of the run. PRBS7 never runs longer than 7 bits,
so the lane cannot see this, and the `cid` bench measures it on its own.

## Bench

`scripts/cid.tcl` builds one deck of the clocking parent with its real clock loads on the real
bias block, with the data path in front of the samplers and PRBS7 traffic through it. Every
block is the schematic with its wire-load estimates.

| Part | In the deck |
|---|---|
| bias | cells/bias.spice, supplying vbn, vbm, vcm, vshift and the DAC's reference current idac, from IREF |
| clocking parent | top/clocking.spice (vco_core, vco_dac, two clk_buf) |
| clock loads | four samplers, two edge-retiming cml_latch, first cml_div2, as in rx_slice |
| deserialiser clock | xbuf2i, xbuf2q, the second cml_div2 and xbuf4, as in top/deser.spice |
| data path | tx_nrz, channel, two rx_pad, rx_term, the two-stage CTLE, into the four samplers |
| left out | the twelve cml_demux, the seventeen cml2cmos, the CMOS deserialiser and the logic |

The band is found by bisection at fine code 128 on the clocking parent with its clock loads,
with vbn and vbm from the bias operating point as sources (4 ps step, a 5 fC kick, five periods
after 2.2 ns), and the band nearest 5 GHz is taken. The fine code stays at 128, so the ring sits
within half a band step of 5 GHz. The transient then runs at a 1 ps maximum step. The ring's
frequency follows the step as h², but the fit and the run share one run and one step, so that
offset cancels.

The transmitter idles at 0 V differential until 3.5 ns and then sends seeded PRBS7 (seed 0x7f)
at a fixed 10 GBd: 100 bits to settle, one whole pattern for the fit, then 72 identical digits
and 8 more bits of PRBS7. The run goes in at the first place after bit 227 where two equal bits
meet, and takes the other value, so it is exactly 72 long (72 zeros between two ones at bit 228
with this seed). The PRBS7 carries on after the run where it stopped.

## Start-up

ngspice finds no operating point of the whole deck. Gmin and source stepping fail, and the
transient operating point ends with vcm near 1.5 V, because the 1 nF coupling capacitors are
still charging when it stops. The bias block with the samplers on static clocks fails the same
way. The bias block with the termination and CTLE does solve, so the bench starts as the lane
does, with start-up switches, from these operating points:

1. The bias block with the front end as its load, and a sink on vbn for the 18.8 µA (typ) of
   base current that the clocking parent and its clock loads draw, from their own operating
   point. Without that sink vbn fell 2 mV when the switches opened.
2. The clocking parent and its clock loads at the chosen codes, for the DAC's nets.

The supplies ramp in 1 ns under switches that hold every bias net and every DAC net at its
solved value, scaled with VCC, and the coupling capacitors at vcm. The ring is kicked at 1.5 ns.
The coupling capacitors and the DAC are let go at 3 ns and the traffic starts at 3.5 ns, but the
bias nets are held until 6 ns, so the ring and its loads are running when vbm is let go.

Two earlier orders failed:

- With the ring kicked after every switch had opened, vbm rose 2.4 mV in 0.25 ns when the ring
  started, because the tails' drains on vbm moved and their Cgd pushed it up. The DAC's cells
  put about 12 pF of gate on vbm, so it then settled over more than 40 ns. The ring's period
  was still rising by about 200 ppm over the fit window, and windows of pure PRBS7 before the run
  measured -0.02 to -0.07 UI of "drift" (typ, first version of the bench).
- With the DAC held until 6 ns together with the bias nets, its source nodes jumped from their
  balanced operating point to their running values when it was let go, and the DAC's Cgs moved
  vbm 0.2 mV. Windows of pure PRBS7 then measured about -0.003 UI.

In the order above vbm stays within about 0.05 mV from 8 ns on at typ and slow_hot, and drifts
0.1 mV over 30 ns at slow_cold. A window of pure PRBS7 just before the run, put through the same
fit, measures 0.0015 UI at typ, 0.0023 UI at slow_hot and 0.0005 UI at slow_cold.

## Measurement

`python3 -m teal.cli drift` takes the rising crossings of the I clock at the sampler clock pins
(cki_p − cki_n) and the data crossings at the sampler input (ctp − ctn, 20 mV hysteresis). The
run is the one gap between data crossings that is 72 UI long (within half a UI), and the check
fails if there is none or a second long one. A straight line through the clock crossing times
against their count, over the 127 UI before the run, gives the ring's period. Each crossing's
distance from the line is given in UI of half the fitted period, positive when the clock is early
(the ring ran fast).

| Figure | Meaning |
|---|---|
| drift_ui | largest deviation inside the run, with its sign |
| wander_ui | largest deviation inside the fit window, the PRBS7 wander for comparison |
| ring_ghz | the fitted ring frequency |
| run_ui | length of the run at the sampler input |
| run_cpu_s, bench_cpu_s | CPU seconds of the transient, and of the whole bench with its operating points and search |

As an example, a ring that ran 278 ppm fast for the whole run would end 72 × 100 ps × 278 ppm =
2 ps early, 0.02 UI. The project row cid_drift holds drift_ui to ±0.02 UI at typ. A corner
costs 10 to 12 CPU minutes and CI is already past its time, so the slow corners are run with
`make cid` and recorded here.

## Results

Schematic, `signoff sim signoff/teal.toml cid --corner CORNER` (`make cid` runs typ and both
slow corners, and fast_cold was run on its own). At fast_cold the operating points and the band
search took 5 of the 16.3 CPU minutes.

| Corner | Band, fine | Ring (GHz) | drift_ui | wander_ui | CPU minutes |
|---|---|---|---|---|---|
| typ | 15, 128 | 4.9731 | -0.0025 | -0.0011 | 10.1 |
| slow_hot | 7, 128 | 5.0095 | +0.0017 | +0.0012 | 9.9 |
| slow_cold | 7, 128 | 4.9665 | -0.0028 | -0.0007 | 12.3 |
| fast_cold | 24, 128 | 4.9924 | -0.0014 | -0.0007 | 16.3 |

Through the run vbm stayed inside the 0.04 mV that it wandered over with PRBS7 in the fit
window (typ), and the drift is of the same size as the wander that PRBS7 itself gives and as
the deviation that a window of pure PRBS7 shows. The samplers', latches' and dividers' tails
draw the same current whatever the data, so a long run leaves vbm where it was. The 0.02 UI
share holds with about seven times margin in this deck.

To see what the bench resolves, a copy of the typ deck (a hand run in build/, not a bench) drew
1 µA more from vbm from the start of the run at the sampler input. vbm fell 0.28 mV by the end of
the run, the ring ran faster, and drift_ui went from -0.0025 to +0.0063 UI. That is about 0.06 UI
for each mV of vbm held over the whole run, so the 0.02 UI share stands for about 0.3 mV, and the
drift measured above for a few tens of µV.

## What the bench leaves out

- The CML demux tree (twelve cml_demux on vbm) and the seventeen cml2cmos (vbn and vshift) are
  not in the deck, to keep a corner near 10 CPU minutes. Their tails and followers also carry
  a current that does not depend on the data, but their coupling into vbm through the tail
  drains is not measured.
- The phase loop is open. The ring runs at a fixed code and the bench measures its free drift.
- There is no noise and no mismatch, and only one seed and one polarity of the run (zeros).
- The runs in the table above had the DAC on vbm. The DAC now has a filtered reference of its
  own, and the bench has been run again at typ alone (below).
- fast_cold is in neither the row nor `make cid`.

## With the DAC's own reference

The fine DAC now takes its gate from a filtered reference of its own, fed from the bias block's
idac output (doc/notes/vco-dac-reference.md). The bench holds idac and the DAC's gate line with
the other start-up nets, and the filter's bypass is open, as after the settle state. It also
prints the largest move of vbn and of the DAC's gate line within the run (vbn_move_mv,
dac_ref_move_mv). Each line is averaged over every period of the 5 GHz clock, so ripple at the
clock and bit rates does not count, and the move is taken against its mean over the four
periods before the run. These moves set the limits of the vco bench's pushing rows.

`signoff sim signoff/teal.toml cid --corner typ` on commit 78ae228, schematic:

| Figure | typ |
|---|---|
| Band, fine | 17, 128 |
| Ring (GHz) | 4.9855 |
| drift_ui | -0.0048 |
| wander_ui | -0.0022 |
| vbn before the run (V) | 1.02030 |
| vbn move within the run (mV) | +0.0102 |
| DAC gate line before the run (V) | 0.51217 |
| DAC gate line move within the run (mV) | -0.0000866 |
| CPU minutes | 8.6 |

The drift is still four times inside the 0.02 UI share. It is larger than the -0.0025 UI that
the DAC on vbm gave on band 15, but the bias lines do not account for it: at the vco bench's
pushing at typ (-645 ppm/mV on vbn, +333 ppm/mV on the DAC's line) the two moves above are worth
about 7 ppm, against about 67 ppm for a drift of 0.0048 UI over the whole run. We have not traced
the rest.

With the reference's current from its own unit replica in the bias block, the bench ran at typ
and at both slow corners (`signoff sim signoff/teal.toml cid --corner C` on commit 03ad847,
schematic):

| Figure | typ | slow_hot | slow_cold |
|---|---|---|---|
| Band, fine | 14, 128 | 3, 128 | 3, 128 |
| Ring (GHz) | 4.9838 | 4.9913 | 4.9535 |
| drift_ui | -0.0072 | -0.0183 | -0.0128 |
| wander_ui | -0.0024 | -0.0086 | -0.0062 |
| vbn move within the run (mV) | +0.0103 | +0.0111 | -0.0165 |
| DAC gate line move within the run (mV) | -0.000254 | -0.001346 | -0.000330 |
| CPU minutes | 7.7 | 7.6 | 8.4 |

Every corner is inside the 0.02 UI share, slow_hot by only 0.0017 UI, where the DAC on vbm gave
+0.0017 UI. The bias lines do not account for it: at the vco bench's pushing at slow_hot
(-260 ppm/mV on vbn, +245 ppm/mV on the DAC's line) the two moves are worth about 3 ppm, against
about 250 ppm for a drift of 0.0183 UI over the run, and the wander that PRBS7 itself gives is
half the drift there. We have not traced the rest. The row holds at typ alone, where CI runs
the bench, and fast_cold has not been run with the new reference.
