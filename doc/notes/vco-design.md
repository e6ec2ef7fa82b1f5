# Oscillator, fine-tune DAC and clock buffers

The clocking parent holds the ring oscillator core, its 8-bit fine-tune DAC and two clock buffers, one for I and one for Q. The core is a two-stage HBT CML ring. Each stage is a main differential pair and a cross-coupled pair that share one pair of 54 ohm rppd loads. The main pair drives the output towards the input, and the cross-coupled pair holds the present state, so the more current the cross-coupled pair carries the longer each stage takes to switch. The inversion of the loop sits at the input of stage I (it is driven by qn, qp), so Q lags I by one stage delay, 90 degrees. Moving the inversion to stage Q would make Q lead and flip the phase detector's sign (design review R6).

The frequency is set by two things. A 5-bit binary bank of MIM caps on the four ring nodes sets the band, and f falls as the band code rises. The DAC takes current away from the cross-coupled pairs, so f rises with the fine code.

| Block | Ports | Current at typ | vbias |
|---|---|---|---|
| vco_core | ip in qp qn band4..band0 itune vbias vcc vdd vss | 11.4 mA (two stages of 2.70 mA main and 2.98 mA cross tail, 26 uA hold) | vbn |
| vco_dac | fine7..fine0 itune idac bypass vcc vdd vss | 70 uA full scale through itune, 50 uA cascode bias, both from VCC, and 70 uA into its reference diode | idac from the bias block |
| clk_buf | ip in op on vbias vcc vss | 2.5 mA (1 mA buffer, two 0.75 mA followers) | vbn |
| clocking | ckip ckin ckqp ckqn band4..band0 fine7..fine0 vbn idac dac_bypass vcc vdd vss | 16.4 mA from VCC | |

The vdd port of vco_core is not used inside. The band bits arrive at VDD level from the logic and drive the switch gates directly.

## Ring core

The ring runs at 3.7 times the power of the previous ring, at the same swing and frequency
plan, because the ring's own phase noise set the phase error (doc/notes/phase-budget.md) and
the noise goes as 1/P at a fixed swing. Each stage runs 2.70 mA in its main pair and up to
2.98 mA in its cross-coupled pair at typ, and the 54 ohm loads give 0.3 V at the full
5.5 mA. The ring is RC limited and swings about 0.18 V single-ended at a ring node. The clock
buffer restores the full 0.6 Vppd. Every size scales with the current:

| Item | Size | Reason |
|---|---|---|
| loads | 54 ohm (8 um by 1.39 um) | 0.3 V at the stage current |
| main and cross pairs | Nx = 4 | about 0.7 mA an emitter, and a switched cross pair stays below 3.5 mA an emitter at 2.625 V |
| main sources | Nx = 6, 64 ohm | 2.70 mA at 1.8 times the unit's density, the temperature slope |
| cross sources | Nx = 10, 65 ohm | 2.98 mA near the unit's density |
| collector relief | 109 ohm | 0.3 V off each source's Vce at 2.625 V and 105 C |
| vring filter | 270 ohm, 1.85 pF | the same 4 mV of base-current drop and 320 MHz corner as before |
| fine-tune copies | 5:1 | the DAC's full scale is 9 % of a cross tail, as before |
| fixed caps | 218 fF a node | band 0 near 6.4 GHz at typ, and 2 % above 5.25 GHz at fine 255 at slow_hot |
| band caps | 11.9 fF units, 2^k a node for bit k | band 31 2 % below 4.75 GHz at ff_bcs_hot, step at most 2 % around 5 GHz at every corner |
| band switches | 7.4 um units (two fingers), 2^k for bit k | Ron well below the unit's reactance |

The pairs keep their current density, so their capacitance grows with the current and the fixed
and band caps take the rest. The ring spans 3.76 to 6.42 GHz at typ, a ratio of 1.71 against
the 1.75 of the frequency plan, and the largest step between the mid-code bands around 5 GHz is
1.2 to 2.0 % over the four locked corners and the crossings. The bank first had 11 fF units on
211 fF, which kept the steps at 1.3 to 1.8 % but left band 31 at 4.864 GHz at ff_bcs_hot, so no
code reached the bottom 114 MHz of the window there. The unit and the fixed cap were then sized
together. A larger unit moves the slow end down, and the fixed cap moves the whole map down, at
the cost of the fast end at slow_hot. The step at the top bands of slow_cold grows with the
unit alone and is already 1.96 % at 11.9 fF, so the unit cannot grow further. The margins left are
about 2 % at each end, in the results below.

The main sources run at 1.8 times the unit's emitter current density. Their Vbe sits above the
unit's by about Vt ln 1.8 plus the ohmic drop, and the step grows with temperature, so the main
current falls a little as the die warms while the cross tails hold theirs. That cancels the
ring's own speed-up with temperature, whose cause and sizing are in the note on the drift over
temperature (doc/notes/vco-temperature-slope.md).

Every HBT source has a relief rppd in its collector. Without it the source would see 1.7 V Vce
with VCC at 2.625 V and 105 C, because the pair emitters sit one hot Vbe below VCC.

The cross-coupled tails are vbn units too, and all four tails sit on vring, vbn behind 270 ohm
and 1.85 pF. The itune port is the drain of an sg13_hv PMOS diode on VCC, between 1.35 and
1.91 V over the corners. The DAC draws its current through that diode, and two 5:1 copies of
it feed the emitters of the cross tails, so the DAC current is taken off the cross pairs. The
cross tails used to mirror a reference fed from VCC through 1.87 kohm, which made the ring
follow VCC by about -680 ppm/mV. The note on the oscillator following VCC has the change and
its figures. We chose this over steering inside the stage, because a steering pair or a
splitter below the ring pairs leaves no headroom at slow_cold, where each HBT in the stack
costs about 0.7 V.

The band bank puts 2^k unit caps of 11.9 fF (2.76 um square) on each ring node for bit k,
behind an sg13_lv switch of 2^k units of 7.4 um between the two nodes of a stage. A fixed 218
fF (12 um square) sits on each node. The unit grew by 8 % from the first bank's 11 fF, which
moves a switch's Ron against the unit's reactance by as much, so the switches kept their size.
The units are separate instances. The note on the cap multiplier says why. Each switch drain
has a 10 kohm rppd bleed to vss. An off switch's drain would otherwise float behind its MIM cap
and could be pushed to about 2 V by a VCC step at power-up, across a device that may see only
1.32 V. With the bleeds the drains stay at vss, and the switch sees VDD between gate and drain
at most.

### Wire loads

vco_core carries only the estimate of its own wiring, 12 fF on each ring node and 3 fF on
itune. A ring node runs from its load to two pair collectors, the next stage's pair bases, its
fixed cap and its part of the band bank, about 80 um of 1 um wide metal at 0.15 fF/um in a
core of this size. The routes that leave the core are estimated in the clocking parent: 6 fF
on each ring-to-buffer net (about 40 um to the buffer inputs) and 5 fF on the DAC's itune
route. The drawn core's extraction then replaces the 12 fF and 3 fF, and the parent's
estimates stay. The earlier 10 fF a node covered both parts of a core a quarter of this size.

## Fine-tune DAC

The DAC is 255 identical long-channel cells (sg13_lv, w = 0.3 um, l = 20 um) on a filtered gate reference of their own, 2^k of them for bit k (doc/notes/vco-dac-reference.md). One cell carries about 0.27 uA at every corner, so the full scale is 70 uA. The cells run near weak inversion, so they need their drains well clear of 0.1 V. Each cell therefore has its own switch unit, and the sum node sits near 0.38 V. With one small switch per bit, bit 7 dropped about 0.25 % of its current and code 128 ran 80 ppm slower than code 127. The summing node goes to itune through one npn13G2 common-base cascode, whose base sits one Vbe plus 0.35 V above vss (a diode and 7 kohm fed with 50 uA from VCC). The sum node then stays between 0.32 and 0.38 V over the corners and no sg13_lv device of the DAC sees the 2.5 V domain (design review R9). The DAC draws nothing from VDD except leakage, so its 1 mA VDD budget is unused. Its current comes from VCC through the core.

On vbm the full scale followed the long cells over the corners, which the vbm replica does not hold. From operating points of the DAC alone on vbm with itune at 1.05 V, before the DAC had its own reference:

| Corner | Full scale |
|---|---|
| typ | 55.5 uA |
| slow_hot | 47.8 uA |
| slow_cold | 62.9 uA |
| fast_cold | 65.7 uA |

## Clock buffer

clk_buf is a CML pair at 1 mA (four vbn units) with 300 ohm loads and an emitter follower on each output at 0.75 mA (three units). The clock high level is VCC minus one follower Vbe. Each follower source has a 600 ohm rppd in its collector, which keeps its Vce near 1.3 V when the output sits at 2.625 V minus a hot Vbe. The buffer tail has 300 ohm for the same reason.

Clock I drives two data samplers, two edge latches and the 5 GHz divider. Clock Q drives only the two edge samplers. We left Q without dummy loads. The lighter Q buffer is about 2.6 ps faster than I, so Q lags I by 84 to 86 degrees at the clock pins instead of 90. With the same loads on Q (two cml_latch and one cml_div2 as dummies) the bench read 89.8 to 90.0 degrees, at a cost of 5 mA from VCC. 2.6 ps is 0.026 UI at 10 GBd, a small shift of the data samplers from the eye centre once the edge samplers sit on the crossings, and we judged 12.5 mW too much for it.

## Voltage limits

A power-up transient of the clocking parent with 100 fF and 60 fF clock loads (VCC to 2.625 V in 10 ns, then VDD to 1.26 V) was run at tt -40 C, tt 105 C, ss -40 C, ss 105 C, ff -40 C and ff 105 C with `.option warn=1`. No HBT left its safe operating area. The largest voltage between any two terminals of an sg13_lv device in the core and DAC was 1.263 V, the gate drive of an on band switch. itune stayed at or below 1.10 V and the DAC sum node at or below 0.66 V.

That run was of the earlier, resistor-fed core. With the PMOS-fed itune the stress bench at fast_cold (2.625 V, -40 and 105 C) found no HBT past its safe operating area, in the operating run or at power-up. In operating points of the clocking parent at ff and 2.625 V the largest Vce in the core and DAC is 1.39 V, at the hold unit with fine code 0 and 105 C.

For the ring at 3.7 times its power, hand runs of the clocking parent on the vco bench's loads
at ff, 2.625 V, -40 and 105 C, band 31 fine 0 and band 0 fine 255, with `.option warn=1`,
printed no safe-operating-area warning. The largest emitter current was 2.95 mA in a cross
pair device of four emitters (0.74 mA an emitter, -40 C), 2.87 mA in a main pair device, 2.78 mA
in a main source of six emitters and 2.86 mA in a cross source of ten. The largest Vce was
1.38 V at the hold unit (105 C, fine 0) and 1.37 V at a main source.

`signoff sim signoff/teal.toml stress --corner fast_cold` on this ring found no HBT past its
safe operating area at -40 or 105 C, a largest emitter current of 2.72 mA and a largest
sg13_lv voltage of 1.315 V (a cmos_demux4 pass gate). The stress bench used to run every corner
on band 14, which at fast_cold now puts the ring near 6.1 GHz, and a cmos_clkdiv flop then
reached 1.327 V. It now runs each corner on the band nearest 5 GHz at mid code.

## Bench

benches/vco.sp runs the clocking parent with its real loads (four samplers, two cml_latch and one cml_div2, data inputs held at data level) and bench replicas of vbn and vbm, and 70 uA into the DAC's reference diode with its filter bypass open. Each point is a fresh operating point, solved with 10 Gohm shunts on every node and gmin at 1e-10 S (doc/notes/vco-bench-points.md), and a 3.5 ns transient. A 20 ps, 10 uA pull on ckip starts the ring. It couples into the core only through the buffer, a few microvolts (6 uV at 50 ps in a run without the loads), about the level that noise would give. start_ns is the time at which the I clock first reaches 0.2 V differential, and the frequency comes from three periods after 2 ns. The deck runs the two ends of the map (band 31 fine 0, band 0 fine 255) and band 31 fine 255, finds by bisection at fine 0 the bands that reach 4.75 to 5.25 GHz and runs both fine ends of those and of one band beyond each side, then mid code on the band whose code 0 lies nearest 4.83 GHz and its two neighbours, 21 to 39 points (doc/notes/vco-bench-points.md). It writes vco_map.txt (band, fine, f_ghz, start_ns, iq_deg, icc_ma) and the I and Q clocks of the centre mid-code point to vco_wave.txt. Last it runs the centre band at mid code four more times for 5.5 ns each, once with every input at its level and then with every VCC node of the bench 10 mV up, vbn 1 mV up and the DAC's reference current 1 % up, and writes the frequency over ten periods from 2.5 ns and the level of the moved input to vco_push.txt.

`python3 -m teal.vco_map vco_map.txt` prints the figures. low_ghz and high_ghz are read at the two ends of the map, which is monotonic in both codes by design and is checked for order on the points run. gap_mhz is the widest part of 4.75 to 5.25 GHz that no band reaches anywhere between its fine code ends. iq_phase_deg is the mean lag of the Q clock's rising crossings behind the I clock's in the waveform, wrapped to (-180, 180], so a Q that leads reads near -90. vcc_pushing_ppm_mv, vbn_pushing_ppm_mv and dac_ref_pushing_ppm_mv are the slopes between each input's two levels in ppm of their mean, the DAC's taken on its filtered gate line, and the post step fails unless all points share one band and fine code, that point is in the map and their mean lies within 1 % of its map frequency. fine_up_pct and fine_down_pct are the smallest reach from mid code to the fine code ends over the three mid-code bands, and band_step_max_pct is the largest step between them at mid code.

A corner takes 4 to 9 CPU minutes, about 40 % of it in the operating points. Since the ring's power change more bands reach the window at typ (the fine reach is about seven band steps), so typ runs 38 points against 31 before.

## Results

Every figure here is from the schematic with the wire-load estimates, the real sampler,
cml_latch and cml_div2 loads and bench replicas of vbn and vbm, from
`signoff sim signoff/teal.toml vco --corner C` on commit 4804060 (11.9 fF band units, 218 fF
fixed caps, the bench with gmin at 1e-10 S). The figures of the first bank (11 fF units on
211 fF) are in brackets, from the whole local run of .ci/run on b088a79 and, for the band step,
from the earlier runs of this ring.

| Corner | low_ghz | high_ghz | gap_mhz | iq_phase_deg | start_ns | fine_up / fine_down (%) | band_step_max_pct | vcc_pushing (ppm/mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 3.765 (3.952) | 6.422 (6.569) | 0 | 90.02 (90.04) | 0.66 (0.63) | 5.03 / 4.88 (5.03 / 4.88) | 1.50 (1.42) | +2.67 (+2.74) |
| slow_hot | 3.221 (3.377) | 5.358 (5.476) | 0 | 90.05 (90.07) | 1.21 (1.16) | 3.73 / 3.69 (3.74 / 3.68) | 1.73 (1.62) | +2.71 (+2.58) |
| slow_cold | 3.069 (3.227) | 5.527 (5.654) | 0 | 90.81 (90.84) | 0.60 (0.58) | 6.20 / 5.96 (6.21 / 5.95) | 1.96 (1.78) | +1.08 (+2.04) |
| fast_cold | 4.414 (4.637) | 7.742 (7.926) | 0 | 90.02 (90.03) | 0.42 (0.41) | 6.88 / 6.55 (6.84 / 6.59) | 1.31 (1.27) | +2.52 (+3.66) |

| Corner | Centre band | Points | CPU (min) | VCC current of the parent (mA) | I-to-Q over the points (deg) |
|---|---|---|---|---|---|
| typ | 12 | 38 | 7.4 | 16.36 to 16.53 | 89.6 to 90.3 |
| slow_hot | 2 | 23 | 3.9 | 15.95 to 16.12 | 89.8 to 90.2 |
| slow_cold | 1 | 25 | 5.9 | 16.45 to 16.63 | 90.1 to 90.9 |
| fast_cold | 24 | 34 | 7.8 | 16.60 to 16.78 | 89.7 to 90.3 |

Every vco row is met at the four corners. The larger bank lowers the slow end by 4.6 to 4.9 %
and the fast end by 2.2 to 2.3 %. The fine reach stays within 0.05 % of its figures, the I-to-Q
phase within 0.03 degrees and the start within 0.05 ns. As with the previous ring, the ss
corner runs fast and the ff corner slow, so 5 GHz sits at band 1 to 2 at the slow corners and at
band 24 at fast_cold. The margins left at the ends are small: vco_high at slow_hot is 2.1 % above 5.25 GHz, and the lowest frequency at the fast
end is 2.3 % below 4.75 GHz at the crossing ff_bcs_hot (doc/notes/crossed-corners.md). The
layout's parasitics beyond the wire-load estimates lower every frequency, which eats the
slow_hot margin first. The largest step, 1.96 % between bands 0 and 1 at slow_cold, is close
to the 2 % of the frequency plan.

The fine LSB is about 390 ppm at typ (9.9 % over 255 codes) and up to 530 ppm at fast_cold,
against 300 ppm at most in the plan. The fine-tune copies keep the DAC's share of the cross
current as before, so the LSB is the previous ring's within a few percent; the DAC's full scale
followed its long cells at vbm over the corners in those runs.

## Band search end against fine reach

The fine reach from mid code must exceed the largest band step near 5 GHz plus 0.8 % of count
error. From the runs above:

| Corner | fine_up_pct | fine_down_pct | band_step_max_pct | Needed | Met |
|---|---|---|---|---|---|
| typ | 5.03 | 4.88 | 1.50 | 2.30 | yes |
| slow_hot | 3.73 | 3.69 | 1.73 | 2.53 | yes |
| slow_cold | 6.20 | 5.96 | 1.96 | 2.76 | yes |
| fast_cold | 6.88 | 6.55 | 1.31 | 2.11 | yes |

## Temperature drift at a fixed band

Lock holds over temperature at the band the search found. The ring's main sources carry the
temperature slope that keeps the drift at a fixed band and mid code inside the fine reach left
after the search at every process corner. `make vco-temp` runs the clocking parent on the vco
bench's loads at fixed codes around 5 GHz at -40, 25 and 105 C on the tt, ss and ff corners.
The note on the drift over temperature (doc/notes/vco-temperature-slope.md) has the cause, the
sizing runs and the tables before and after.

| Process corner | Drift at mid code, before | With the slope | Left after the search | On the 11.9 fF bank | Left |
|---|---|---|---|---|---|
| tt, 2.5 V | 2.66 % | 1.10 % | 1.53 % | 1.14 % | 1.44 % |
| ss, 2.375 V, wcs | 1.11 % | 0.91 % | 1.21 % | 0.88 % | 1.09 % |
| ff, 2.625 V, bcs | 3.88 % | 1.66 % | 1.85 % | 1.79 % | 1.81 % |

The last two columns are `make vco-temp` on 9599330. At ff the drift is inside what is left by
0.02 %.

## Ring noise

The model estimates the ring's phase noise at 1 MHz from the stage current, swing, supply and
temperature that its oscillator point measures (doc/notes/phase-budget.md).

| Corner | phase_noise_dbc_hz_1mhz, previous ring | This ring |
|---|---|---|
| typ | -84.35 | -89.77 |
| slow_hot | | -89.09 |
| slow_cold | | -90.26 |
| fast_cold | | -90.27 |

`make ring-noise` checks the estimate once against a seeded transient-noise run of the
clocking parent at typ (band 14, fine 128, the vco bench's loads). A .noise run at the ring's
balanced operating point gives the white noise of stage I's own devices (loads, pairs and
tails) referred to a differential current at its outputs, 34.5 pA/rtHz between 100 MHz and
1 GHz. Each stage then gets a seeded Gaussian current of that density (trrandom, a new value
every 5 ps, 10.9 uA rms), and teal.jitter fits the random walk of the I clock's rising
crossings over 663 periods after 20 ns. A run without noise gives the simulator's own floor.

| Run | Injected density (pA/rtHz) | Period jitter (fs) | Spread over 66 periods (fs) | L at 1 MHz (dBc/Hz) |
|---|---|---|---|---|
| no noise | 0 | | 90 | |
| every source of the stage | 34.5 | 346 | 3,736 | -78.0 |
| loads and collector shot noise only | 19.9 | 206 | 1,826 | -82.5 |
| model estimate | | | | -89.8 |

The transient run is 11.8 dB noisier than the estimate. Two things make up the difference.
About half the stage's noise comes from the base resistances of the pairs, which the estimate
leaves out (loads 1.5, collector shot noise 2.4 and base resistance 5.6 in units of
1e-22 A^2/Hz). With only the sources the estimate counts, the run still reads 7.3 dB
above it, which is the cross-coupled stage's slow, regenerative transition against the
estimate's plain CML stage. The run holds the noise of the balanced operating point for the
whole period, which overstates the base-resistance noise of a switched pair, so the truth
lies between the two runs. The fit's own spread is about 0.6 dB for 650 periods, and the floor
is 30 dB below the noise. One seed and one corner were run. The simulation of `make ring-noise` ran once, but its
post step looked for the waveforms in the project root and failed; the fixed post step was run
by hand on the same waveforms. The second row is `signoff sim benches/oscillator.toml
ring_noise --corner typ --at shot_only=1`, post step included. Each run took about 24 CPU
minutes.

The phase error that the model gives therefore rests on a ring noise figure that is at least
7.3 dB too low. On the typ parameter file of the model bench the loop around the logic gives
0.246 UI of phase error with -82.5 dBc/Hz and 0.317 UI, with no jitter tolerance left, with
-78.0 dBc/Hz, against 0.152 UI with the estimate (signoff/pending, ring_noise_check). The ring
would need about 7 dB less noise again, or the model a noise figure from this run.

## Energy

The clocking parent drew 8.19 mA from VCC with the previous ring and draws 16.44 mA now (vco
bench loads, typ, band 14, fine 128, `make vco-temp` at 25 C), 8.25 mA more, all of it in
vco_core (3.15 to 11.4 mA). At 2.5 V and 10 Gb/s that is 2.06 pJ/bit, which puts the lane's
17.38 pJ/bit at typ (the whole local run of efaaa93) at about 19.4 pJ/bit against the 20 pJ/bit
row. The lane has not been run on this ring. No other block was changed to pay for it.
