# Model: block runs and eye

The model bench measures the slice's blocks at its own corner, writes them to a parameter file
and computes the eye from it. The loop part (model/loop.py) reads the same file. Every block
run goes through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in the same bench run, so the
parameters always belong to the netlist and corner being signed off, and nothing is cached.
scripts/model.tcl makes the runs and defines `model::run`, which the lane script calls before
the transistor lane. Run alone, `tclsh scripts/model.tcl` does the same under the environment
that signoff gives a command bench.

## Block runs

| Run | Deck | Gives |
|---|---|---|
| Bias block | bias alone, then with the DC currents that the clocking parent, its clock loads, the CTLE and the deserialiser's clock buffers draw | starts for the front end's operating point |
| Front end | transmitter, channel, pads, rx_term, both CTLE stages, the bias block and the four samplers, clocks parked by two clk_buf with I and Q high | .ac transfer from the transmitter to the sampler input (2000 points, 20 MHz to 40 GHz) with vbn, vbm and vcm of its operating point, then .noise at the sampler input in a deck of its own (1 MHz to 30 GHz, sparse solver) |
| Oscillator map | clocking parent with its clock loads (four samplers, two cml_latch, cml_div2), 4.4 ns transient a point | frequency at bands 0, 6, 12, 18, 24 and 31 at fine 128, the band nearest 5 GHz and its neighbours at fine 128, and fine 0 and 255 on the nearest |
| Ring | the map point nearest 5 GHz | stage current (main and cross-coupled tails), swing at a ring node, and from its I and Q clocks at the sampler pins the lag of Q behind I and the duty error of I |
| VCC pushing | the same point at VCC - 10 mV and + 10 mV, the bias block solved at each supply | ppm/mV |
| Sampler aperture | one sampler clocked by a clk_buf from 30 ps edges, its output into a cml_latch, 100 mVppd data steps of 20 ps behind 86 ohm | setup and hold by bisection (8 steps each, 0.3 ps) |

The front end's operating point with the bias block in the deck converges only from a close
start (doc/notes/model-front-operating-point.md), so it is started from the nodes of the bias
block alone and of the front end on sources at the bias values. The oscillator points and the
sampler runs hold vbn and vbm with sources at the values of that joint operating point, because
the ring's operating point with the bias block in the deck failed or took minutes. At typ the
held map point lands within 0.12 % of one run with the bias block in the deck.

At typ that joint operating point is not a DC solution. Direct iteration, gmin stepping and
source stepping all fail there, and the point the bench uses is the end of ngspice's transient
operating point, with vcm at 1.403 V and vbn at 1.0043 V. The bias block alone gives vcm =
2.100 V, and at slow_hot, where true gmin stepping converges, the joint vcm is 1.971 V. A deck
run by hand at typ, started from every node of that end state with gmin 1e-11 S and 10 Gohm
shunts, converged by dynamic gmin stepping in 8 s to vcm = 2.091 V and vbn = 1.0101 V. Its .ac
and .noise give pulse_main_mv 200.5, eye_pd_mv 274.1, eye_prbs_mv 292.2 and noise_mv_rms 1.176,
against 193.9, 263.6, 285.4 and 1.143 from the bench. The bench still takes the transient end
state, so at typ its eyes are 2 to 4 % low and the vbn it holds for the oscillator is 6 mV low.

## Eye

The pulse is the transfer times the spectrum of one 100 ps bit with 50 ps straight ramps (30 ps
from 20 to 80 %), 800 mVppd from 50 ohm, taken back to time at 1 ps steps. Times count from the
centre of the sent bit, and the file holds 10 UI before the peak to 60 UI after it. NRZ data is
the sum of the pulse times +1 or -1 for each bit, and the transmitter is idle (0) outside a
burst, as in the lane.

| Figure | Meaning |
|---|---|
| pulse_main_mv | pulse at the centre of its main lobe at 90 % of its height, as the lane's pulse deck takes it |
| eye_pd_mv | peak-distortion eye, 2 (p0 - sum of the other cursors' magnitudes), best phase |
| eye_prbs_mv | eye of periodic PRBS7 by superposition, lowest one minus highest zero, best phase |
| lock_offset_ui | lock point against the pulse peak |
| sequence eye_mv | eye of a given sent sequence at a sampling offset from the pulse peak, as the lane measures it |
| bathtub | log10 BER against offset from the lock point, -0.5 to 0.5 UI in steps of 1/64 UI |
| ber | BER read off the bathtub at the loop's worst offset, the worse of both signs |

The lock point is where the edge samplers' early and late votes balance over PRBS7, the median
data crossing, with the data samplers one I-to-Q phase before it (p / 180 UI for a lag of p
degrees, half a UI for quadrature clocks). The edge samplers' offsets move the crossings they
see. The bathtub is taken about the lock point of quadrature clocks, because the loop's
measured phase error already holds the clocks' skew. In the loop, E0 samples p / 360 of a period
after D0, E1 half a period after E0, and D1 at (1/2 + e) of a period for a duty error e of I
(doc/notes/clock-iq-balance.md).

The statistical eye takes every cursor but the main one as an independent +1 or -1 symbol and
builds the distribution of their sum on a 0.05 mV grid. Gaussian noise of the .noise figure
is added, and each data sampler decides against its own offset with half the bits. The pulse
seen by the sampler is first averaged over the measured aperture. Random jitter is folded in by
averaging the BER over a Gaussian spread of sampling offsets.

## Assumptions

| Item | Value | Reason |
|---|---|---|
| Random jitter | 0.01 UI rms (1 ps) | transmitter and clock jitter the loop does not track; the ring's own phase noise goes to the loop part |
| Sampler offsets d0, d1, e0, e1 | +10, -10, +10, -10 mV | the specification's 10 mV budget before trim taken as 3 sigma, opposite signs in each pair; no mismatch run is made per corner |
| Sampler noise | not added | .noise sees the samplers only as a load, so the figure is the front end's noise at the sampler input |
| Sampler sensitivity | not added | 2.3 to 4.2 mVppd in the sampler note, small against the 10 mV offsets |
| Supply ripple | 1 mV at 10 MHz | for the loop part, with the measured pushing |
| Ring phase noise | L = 8/(3 eta) N (kT/P) (V/Vchar + V/Vswing) (f0/df)^2 | the differential ring of Hajimiri, Limotyrakis and Lee (Jitter and phase noise in ring oscillators, IEEE JSSC, 1999), N = 2, eta = 0.75, Vchar = 4kT/q for the collector shot noise of a pair in the middle of its transition (each transistor at I_stage / 2), P = N VCC I_stage |

## Commands

| Command | Prints |
|---|---|
| `python3 -m model.blocks --corner C --ac RAW --noise-mv N ... --out params.json` | writes the parameter file, prints the block figures |
| `python3 -m model.eye summary --params P` | pulse cursors, eyes, lock offset, BER at the lock point |
| `python3 -m model.eye sequence --params P --sent FILE --offset-ui X --first N --count M` | eye_mv of bits N to N + M - 1 of the sent file, sampled X UI after the pulse peak |
| `python3 -m model.eye ber --params P --offset-ui X --both-signs` | ber and log10_ber |
| `python3 -m model.eye bathtub --params P` | the bathtub, one row an offset |

## Results

From `signoff sim signoff/teal.toml model --corner C` on the schematic with wire loads, one run
a corner. The eyes and cursors are from the model's linear pulse. The last row gives the PRBS7
eyes by superposition that the third design review took from transients of the front end with
static sampler clocks, and the transient check at typ reads the model 3.5 % high
(doc/notes/model-pulse-check.md).

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| pulse_main_mv | 200.1 | 188.4 | 235.6 | 201.6 |
| cursor -1 UI (mV) | 9.9 | 12.5 | 13.6 | 7.0 |
| cursor +1 UI (mV) | -18.1 | -3.3 | -18.0 | -29.0 |
| cursor +2 UI (mV) | -28.2 | -32.4 | -44.8 | -18.3 |
| eye_pd_mv | 273.7 | 241.2 | 294.3 | 277.4 |
| eye_prbs_mv | 292.0 | 261.2 | 316.1 | 303.8 |
| eye_prbs_lock_mv (PRBS7 eye at the lock point) | 272.0 | 257.3 | 291.9 | 284.6 |
| lock_offset_ui | -0.016 | -0.011 | -0.015 | -0.020 |
| noise_mv_rms | 1.17 | 1.14 | 1.14 | 1.18 |
| Bathtub below 1e-12 (UI from the lock point) | -0.31 to 0.30 | -0.28 to 0.28 | -0.28 to 0.27 | -0.33 to 0.31 |
| aperture_ps | 1.9 | 2.5 | 2.2 | 1.6 |
| aperture_delay_ps (before the clock crossing) | 13.0 | 14.5 | 15.3 | 11.3 |
| vbn held for the oscillator (V) | 1.0098 | 0.9630 | 1.0886 | 1.0372 |
| band nearest 5 GHz, frequency at fine 128 (GHz) | 11, 5.049 | 10, 5.037 | 14, 4.981 | 7, 4.990 |
| fine 0 to 255 on that band (GHz) | 4.862 to 5.240 | 4.895 to 5.180 | 4.745 to 5.227 | 4.728 to 5.258 |
| osc_pushing_ppm_mv | -646 | -449 | -544 | -876 |
| phase_noise_dbc_hz_1mhz | -82.0 | -81.2 | -81.8 | -82.8 |
| CPU of the block runs and the eye (min) | 2.8 | 5.8 | 4.3 | 4.8 |
| PRBS7 eye of the review's transients (mV) | 283 | 263 | 306 | not run |

At slow_hot the first start of the front end's operating point failed and the second one
converged, which costs about 1.5 minutes. The pushing is 9 to 18 times the 50 ppm/mV that the
design review asks of the oscillator (T1), because its cross-coupled tail reference is still fed
from VCC. The loop figures (lock_us, phase_error_ui, jtol_uipp and the BER at the loop's worst
offset) wait for model/loop.py, so every run above ended with the bench failing at that step
after printing the figures here. The phase_noise_dbc_hz_1mhz row still comes from Vchar = 2kT/q.
The corrected Vchar of 4kT/q lowers it by 2.2 dB at typ (-84.35 dBc/Hz in a later bench run)
and by about 2.3 dB at the cold corners (doc/notes/phase-budget.md).

## Bench time

Before the changes below, a model corner took 19.1 CPU minutes at typ and 8.2 at slow_hot,
measured with `/usr/bin/time` around `signoff sim signoff/teal.toml model --corner C` on a
shared machine. At typ 12.9 minutes
of the 19.6 wall-clock minutes went to the front end and 3.8 to the loop.

The front end's operating point is the expensive part. At typ a start that fails costs about two
CPU minutes, and a start that converges still takes about a minute, through the transient
operating point. When .op, .ac and .noise shared one deck, ngspice solved the operating point
three times, and a failed start failed three times. The .ac deck now runs alone and keeps its
operating point (`option keepopinfo`), which gives vbn, vbm and vcm without an `op` of its own,
and the .noise deck runs only after a converged .ac deck. Both decks start from the same nodes
with the same solver setting, so ngspice takes the same path to the same operating point. The
unloaded start is tried with every setting before the loaded one. The settings are the default
solver, gmin stepped by a factor of 3 and the shunts. The second one is there because at
slow_hot only the finer gmin steps converged (model-front-slow-hot.md).

The .ac run stops at 40 GHz, four times the baud rate and the least that the pulse needs. With
the points above 40 GHz taken out of the typ transfer, no pulse, cursor or eye figure moved by
more than 0.001 %. A 40 MHz step instead of 20 MHz moved eye_pd_mv by 1.1 %, so the step stays.

The loop adds the pulses of every bit within reach of a sample in one array operation instead of
one bit at a time. The sums are the same to the last bit: the loop's result file at typ and the
logic bench's output came out identical, and the loop took 41 CPU s at typ instead of 261 s.

| CPU minutes | typ | slow_hot |
|---|---|---|
| before | 19.1 | 8.2 |
| after | 7.4 | 3.7 |

Every printed figure of both corners came out the same, except cursor_m1_mv at typ (9.6828 to
9.6827 mV) and ber (2.7131e-14 to 2.7134e-14 at typ, 0.00674112 to 0.00674115 at slow_hot).

Other cuts would change the loop's figures. The six scenarios run one after another in one
Icarus run, and each starts where the one before it ended. The SJ and the VCC ripple are
functions of that absolute time, so a scenario that ends earlier moves the phases that every
later one sees. Ending each jitter-tolerance staircase at its first miss left jtol_uipp at 0 at
typ, but moved phase_error_ui from 0.2989 to 0.3161 UI. Fewer acquisitions and shorter holds
would do the same. The oscillator map is kept whole too. The ring runs on the map from reset
(band 16) and through the band search, so a point whose absence changes the interpolated
frequency of any band it visits changes the number of periods drawn before lock, and with them
the noise of every later sample.
