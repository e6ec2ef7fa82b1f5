# Oscillator, fine-tune DAC and clock buffers

The clocking parent holds the ring oscillator core, its 8-bit fine-tune DAC and two clock buffers, one for I and one for Q. The core is a two-stage HBT CML ring. Each stage is a main differential pair and a cross-coupled pair that share one pair of 200 ohm rppd loads. The main pair drives the output towards the input, and the cross-coupled pair holds the present state, so the more current the cross-coupled pair carries the longer each stage takes to switch. The inversion of the loop sits at the input of stage I (it is driven by qn, qp), so Q lags I by one stage delay, 90 degrees. Moving the inversion to stage Q would make Q lead and flip the phase detector's sign (design review R6).

The frequency is set by two things. A 5-bit binary bank of MIM caps on the four ring nodes sets the band, and f falls as the band code rises. The DAC takes current away from the cross-coupled pairs, so f rises with the fine code.

| Block | Ports | Current at typ | vbias |
|---|---|---|---|
| vco_core | ip in qp qn band4..band0 itune vbias vcc vdd vss | 3.15 mA at fine code 0 (two stages of 0.74 mA main and 0.82 mA cross tail, 26 uA hold) | vbn |
| vco_dac | fine7..fine0 itune ibias vcc vdd vss | 55 uA full scale through itune, 50 uA cascode bias, both from VCC | ibias on vbm |
| clk_buf | ip in op on vbias vcc vss | 2.5 mA (1 mA buffer, two 0.75 mA followers) | vbn |
| clocking | ckip ckin ckqp ckqn band4..band0 fine7..fine0 vbn vbm vcc vdd vss | 8.2 mA from VCC | |

The vdd port of vco_core is not used inside. The band bits arrive at VDD level from the logic and drive the switch gates directly.

## Ring core

Each stage runs 0.74 mA in its main pair (three vbn units) and up to 0.82 mA in its cross-coupled pair. The 200 ohm loads give 0.3 V at the full 1.5 mA, but the ring is RC limited and swings about 0.2 V single-ended (0.4 Vppd) between VCC - 0.25 V and VCC - 0.06 V. The clock buffer restores the full 0.6 Vppd. Every HBT source has a 400 ohm rppd in its collector. Without it the source would see 1.7 V Vce with VCC at 2.625 V and 105 C, because the pair emitters sit one hot Vbe below VCC.

The cross-coupled tails are vbn units too (Nx=3, 240 ohm), and all four tails sit on vring, vbn behind 1 kohm and 0.5 pF. The itune port is the drain of an sg13_hv PMOS diode on VCC, between 1.35 and 1.91 V over the corners. The DAC draws its current through that diode, and two 4:3 copies of it feed the emitters of the cross tails, so the DAC current is taken off the cross pairs. The cross tails used to mirror a reference fed from VCC through 1.87 kohm, which made the ring follow VCC by about -680 ppm/mV. The note on the oscillator following VCC has the change and its figures. We chose this over steering inside the stage, because a steering pair or a splitter below the ring pairs leaves no headroom at slow_cold, where each HBT in the stack costs about 0.7 V.

The band bank puts 2^k unit caps of 3.8 fF (1.6 um square) on each ring node for bit k, behind an sg13_lv switch of 2^k x 2 um between the two nodes of a stage. A fixed 27 fF sits on each node. The units are separate instances. The note on the cap multiplier says why. Each switch drain has a 10 kohm rppd bleed to vss. An off switch's drain would otherwise float behind its MIM cap and could be pushed to about 2 V by a VCC step at power-up, across a device that may see only 1.32 V. With the bleeds the drains stay at vss, and the switch sees VDD between gate and drain at most.

## Fine-tune DAC

The DAC is 255 identical long-channel cells (sg13_lv, w = 0.3 um, l = 20 um) at the vbm gate, 2^k of them for bit k. One cell carries about 0.22 uA at typ, so the full scale is 55 uA. The cells run near weak inversion, so they need their drains well clear of 0.1 V. Each cell therefore has its own switch unit, and the sum node sits near 0.38 V. With one small switch per bit, bit 7 dropped about 0.25 % of its current and code 128 ran 80 ppm slower than code 127. The summing node goes to itune through one npn13G2 common-base cascode, whose base sits one Vbe plus 0.35 V above vss (a diode and 7 kohm fed with 50 uA from VCC). The sum node then stays between 0.32 and 0.38 V over the corners and no sg13_lv device of the DAC sees the 2.5 V domain (design review R9). The DAC draws nothing from VDD except leakage, so its 1 mA VDD budget is unused. Its current comes from VCC through the core.

The full scale follows the long cells over the corners, which the vbm replica does not hold. From operating points of the DAC alone with itune at 1.05 V:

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

## Bench

benches/vco.sp runs the clocking parent with its real loads (four samplers, two cml_latch and one cml_div2, data inputs held at data level) and bench replicas of vbn and vbm. Each point is a fresh operating point and a 3.5 ns transient. A 20 ps, 10 uA pull on ckip starts the ring. It couples into the core only through the buffer, a few microvolts (6 uV at 50 ps in a run without the loads), about the level that noise would give. start_ns is the time at which the I clock first reaches 0.2 V differential, and the frequency comes from three periods after 2 ns. The deck runs the two ends of the map (band 31 fine 0, band 0 fine 255) and band 31 fine 255, finds by bisection at fine 0 the bands that reach 4.75 to 5.25 GHz and runs both fine ends of those and of one band beyond each side, then mid code on the band whose code 0 lies nearest 4.83 GHz and its two neighbours, 25 to 27 points (doc/notes/vco-bench-points.md). It writes vco_map.txt (band, fine, f_ghz, start_ns, iq_deg, icc_ma) and the I and Q clocks of the centre mid-code point to vco_wave.txt. Last it runs the centre band at mid code twice more, with every VCC node of the bench 10 mV down and then up, for 5.5 ns each, and writes the frequency over ten periods from 2.5 ns to vco_push.txt.

`python3 -m teal.vco_map vco_map.txt` prints the figures. low_ghz and high_ghz are read at the two ends of the map, which is monotonic in both codes by design and is checked for order on the points run. gap_mhz is the widest part of 4.75 to 5.25 GHz that no band reaches anywhere between its fine code ends. iq_phase_deg is the mean lag of the Q clock's rising crossings behind the I clock's in the waveform, wrapped to (-180, 180], so a Q that leads reads near -90. vcc_pushing_ppm_mv is the slope between the two pushing points in ppm of their mean, and the post step fails unless both points share one band and fine code, that point is in the map and their mean lies within 1 % of its map frequency. fine_up_pct and fine_down_pct are the smallest reach from mid code to the fine code ends over the three mid-code bands, and band_step_max_pct is the largest step between them at mid code.

A corner takes 5 to 7 CPU minutes, about 40 % of it in the operating points.

## Results

The figures in this section are of the earlier, resistor-fed core. The note on the oscillator following VCC gives the map rows of the present core at every corner.

Every figure here is from the schematic with the wire-load estimates, the real sampler, cml_latch and cml_div2 loads and bench replicas of vbn and vbm. typ went through `signoff sim` on the full deck. slow_hot is a hand run of the same full deck. slow_cold and fast_cold are hand runs of a reduced point list (both fine code ends of the bands that reach 4.75 to 5.25 GHz plus their neighbours, band 31 at code 0, band 0 at code 255 and the mid-code trio), because a full corner takes about 30 minutes on this machine. The DAC switch fix came after the typ, slow_hot and fast_cold runs and before the second half of slow_cold. It leaves code 0 unchanged and raises code 255 by 0.1 to 0.3 %, which only widens each band's reach.

Frequency map at typ (GHz):

| Band | Fine 0 | Fine 128 | Fine 255 |
|---|---|---|---|
| 0 | 6.540 | 6.753 | 6.973 |
| 15 | 4.707 | 4.873 | 5.044 |
| 31 | 3.609 | 3.742 | 3.879 |

The band ratio at typ is 1.81 at code 0. Over band 14 at typ the fine steps are even, 273 to 277 ppm per code in each quarter of the range (run before the DAC switch fix).

| Corner | low_ghz | high_ghz | gap_mhz | iq_phase_deg | Slowest start | Fine range | Largest band step (code 0) | VCC current |
|---|---|---|---|---|---|---|---|---|
| typ | 3.609 | 6.973 | 0 | 85.3 | 0.63 ns | 6.6 to 7.5 % | 2.59 % | 8.81 to 8.91 mA |
| slow_hot | 3.625 | 6.704 | 0 | 83.8 | 1.53 ns | 4.8 to 5.5 % | 2.41 % | 8.53 to 8.61 mA |
| slow_cold | 3.743 | 7.497 | 0 | 85.0 | 0.64 ns | 8.2 to 9.4 % | 2.53 % | 8.33 to 8.44 mA |
| fast_cold | 3.338 | 6.726 | 0 | 86.5 | 0.31 ns | 9.6 to 10.1 % | 2.61 % | 9.18 to 9.29 mA |

At slow_cold and fast_cold the fine range and band step cover only the bands that were run (2 to 20 and 5 to 15 respectively).

iq_phase_deg is taken at mid code on the band nearest 5 GHz. Over all points it runs from 81.7 to 88.3 degrees, always Q lagging. These figures predate the Q clock's matched load, which brings it to 90.0 to 90.8 degrees (doc/notes/clock-iq-balance.md). The corners move the map far less than RC alone would (0.82 to 1.25 of typ), because the reference of the cross-coupled tails is fed from VCC through an rppd and follows VCC, the rppd corner and Vbe. slow_cold runs faster than typ and fast_cold slower.

Plan items that the map does not meet:

- The band step reaches 2.59 % at the top of the range against 2 %. With a binary bank the capacitance grows by the same amount per code, so the relative step at band 0 is (ratio - 1) / 31, 2.42 % for a ratio of 1.75, whatever the unit. The measured steps also alternate by about 0.2 % because bit 1 and bit 2 weigh 5 % more per unit than bit 0.
- The fine LSB is 275 ppm at typ against 156 ppm nominal, and the fine range varies from 4.8 % (slow_hot) to 10 % (fast_cold), so the LSB runs from about 190 to 390 ppm against 300 ppm at most. The DAC full scale follows the long cells at vbm (-14 % to +18 %) and the core's sensitivity follows the VCC-fed reference.

## Band search end against fine reach

The fine reach from mid code must exceed the largest band step near 5 GHz plus 0.8 % of count error.

| Corner | fine_up_pct | fine_down_pct | band_step_max_pct | Needed | Met |
|---|---|---|---|---|---|
| typ | 3.51 | 3.39 | 2.12 | 2.92 | yes |
| slow_hot | 2.57 | 2.46 | 2.00 | 2.80 | no |
| slow_cold | 4.48 | 4.34 | 1.98 | 2.78 | yes |
| fast_cold | 4.73 | 4.62 | 2.44 | 3.24 | yes |

slow_cold takes bands 16 and 17, both run with the fixed DAC. slow_hot misses by about 0.3 %, because its fine range is the smallest.

## Temperature drift at a fixed code

At tt and VCC = 2.5 V, band 14 at code 153 runs at 4.999 GHz at 25 C, 5.069 GHz at -40 C and 4.876 GHz at 105 C. The frequency falls with temperature, by 3.8 % over the range (+1.4 % and -2.5 % from 25 C). From mid code band 14 reaches 3.5 % up and 3.4 % down at 25 C. A band search can leave the target half a band step (1.05 %) plus 0.8 % of count error from mid code, which leaves about 1.6 % each way. That covers cooling from 25 C to -40 C but not heating to 105 C, so the fine range alone does not hold a lock over the whole temperature range. The logic must search the band again when the loop reaches a fine-code end, or the core needs a temperature-flat reference.
