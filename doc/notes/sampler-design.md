# Sampler and edge retiming latch

The sampler is an HBT CML master-slave flip-flop that captures on the rising edge of ckp - ckn. The master tracks while ckn is high and holds on the rising edge of ckp, when the slave opens and shows the held bit on qp and qn. Each latch is a resistor-loaded npn13G2 input pair and cross-coupled hold pair, stacked on a clock pair whose bases sit at clock level. The clock pair emitters go to an sg13_lv NMOS tail on vbm. The cml_latch is one such latch, transparent while ckp - ckn is high, and retimes the edge sampler streams onto I and Ib.

| Port | Level or use |
|---|---|
| dp, dn | data input, data level (common mode VCC - 0.15 V) |
| ckp, ckn | clock, clock level (one follower Vbe below data level) |
| qp, qn | output, data level (high VCC, low VCC - 0.3 V) |
| vbias | vbm, gate bias of the NMOS tails |
| vcc, vss | 2.5 V supply and ground |

Both cells use these ports in this order.

## Sizing

Each latch of the sampler runs 25 vbm units (1.25 mA at the unit's Vds of 0.3 V) into 240 ohm rppd loads, which gives the 0.3 V data swing. The cml_latch runs 30 units into 200 ohm. Clock pairs, the slave and the cml_latch use single Nx=1 devices near peak fT, where one device steers the whole tail well below ICMAX.

The kit draws HBT area mismatch once per instance, so the master input pair has four separate instances per side, as the design review asks (R3). We had to do the same for the master hold pair. With a single device per side it added about 2 mV rms of offset, because its mismatch at the start of regeneration refers to the input with little gain in between. The note on the hold-pair mismatch has the runs. The slave input pair sees a full-swing master output, so single devices are enough there.

The sampler stack is the tightest in the slice. At slow_cold the clock high level is 1.45 V and the tail drain sits at 0.365 V with the clock stand-in (0.424 V behind the real clk_buf), where the tail unit still carries 46 uA against 50 uA at Vds = 0.3 V (its knee is near 0.2 V). The NMOS tail has a noticeable output conductance (about 4 % per 100 mV), so the current follows the tail drain over the corners.

| Corner | Tail drain, lowest | Sampler current | cml_latch current |
|---|---|---|---|
| typ | 0.61 V | 2.71 mA | 1.62 mA |
| slow_cold | 0.365 V | 2.43 mA | 1.45 mA |
| fast_cold | not run | 2.83 mA | not run |
| slow_hot | not run | 2.63 mA | not run |

Currents are taken from the operating point with the bench vbm replica (a diode-connected unit at 50 uA, so 0.48 V of Vds). At typ the tails sit near 0.6 V and draw about 8 % more than 25 units at 0.3 V would. The real bias cell sets vbm for 50 uA at 0.3 V, so the sampler draws more behind it (2.66 mA at slow_cold, where the replica gives 2.43 mA). The highest tail drain with VCC at 2.625 V is 1.01 V (fast, 105 C), and `.option warn=1` reports no HBT outside its safe operating area at 2.625 V at -40 and 105 C.

## Offset bench

benches/sampler.sp drives the sampler from a DC differential source behind 86 ohm per side, the ctle_stage load resistance (1.75 mA per side across 0.15 V). The clock is a 5 GHz pulse pair at data level with 30 ps edges, fed through 150 ohm into a kit emitter follower on each side. The followers stand in for clk_buf and put the clock exactly one Vbe below the data level at every corner, which gives about 18 ps (20 to 80 %) at ckp. The sampler output drives one cml_latch, as the edge samplers do, and vbm comes from a bench replica.

A binary search of eight steps over -32 to +32 mV finds the DC input at which the decision flips. Each step solves the operating point at the input under test, applies a 100 ps preset bit around the first rising edge and reads qp - qn at the end of the second slave phase. Two brackets at -32 and +32 mV must give full-swing decisions of the right sign against the preset, or the bench prints no figure. Every decision is read from the last point of a fresh transient, never from a measure that can fail, and all plots are destroyed between steps. The search is run once after a one and once after a zero. offset_mv is the mean of the two thresholds and hysteresis_mv is half their difference. The note on bench memory explains why.

A positive offset_mv means the input must be that much above zero before the sampler decides one.

| Run | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| typ, 30 samples | 0.0 mV | 2.10 mV | -6.31 mV | 6.30 mV |
| slow_cold, 30 samples | 0.0 mV | 1.76 mV | -5.33 mV | 5.25 mV |
| slow_hot, 30 samples | 0.0 mV | 2.76 mV | -8.27 mV | 8.29 mV |
| fast_cold, 30 samples | 0.0 mV | 1.55 mV | -4.67 mV | 4.62 mV |

Every run is `signoff sim` of benches/sampler.sp with the kit mismatch libraries, on the schematic with wire-load estimates. The sampler_offset row holds the typ run to 10 mV. The spread grows with temperature because the Vbe offset of a given area mismatch scales with kT/q, so slow_hot has the least margin. The search resolution is 0.25 mV. Hysteresis was 1.4 to 1.8 mV over the typ samples.

## Timing and sensitivity

These figures come from hand-run decks with the kit corner libraries and nominal devices. The first two columns use the same clock and data sources, vbm replica and cml_latch load as the offset bench. The last two columns replace the clock stand-in with a real clk_buf, fed by 30 ps data-level pulses through 100 ohm, that also drives a second sampler, two cml_latch and a cml_div2, as the I clock does in the slice. Its clock edges at the sampler are 21 to 22 ps (20 to 80 %) instead of 18 ps. At slow_cold vbn and vbm come from the real bias cell on a 100 uA IREF. At typ that deck found no operating point, so the typ column uses bench replicas for vbn and vbm.

| Figure | typ | slow_cold | typ, clk_buf | slow_cold, clk_buf |
|---|---|---|---|---|
| Sensitivity, PRBS7 at 10 Gb/s, 47 decisions | 2.3 mVppd | 2.8 mVppd | 2.8 mVppd | 4.2 mVppd |
| Clock-to-q, 600 mVppd input | 7.6 ps | 8.7 ps | 8.3 ps | 9.4 ps |
| Clock-to-q, 20 mVppd input | 9.1 ps | 9.9 ps | 10.2 ps | 11.2 ps |
| Clock-to-q, 6 mVppd input | 12.4 ps | 13.6 ps | 14.5 ps | 16.3 ps |
| Setup, 60 mVppd | 14.4 ps | 17.9 ps | 19.0 ps | 20.8 ps |
| Hold, 60 mVppd | -11.8 ps | -15.1 ps | -16.3 ps | -17.1 ps |
| Setup, 600 mVppd | 7.3 ps | 10.3 ps | not run | not run |
| Hold, 600 mVppd | -6.5 ps | -8.9 ps | not run | not run |
| Input capacitance per side, master holding | 13.5 fF | 15.1 fF | not run | not run |
| Input capacitance per side, master tracking | 8 to 27 fF | 9 to 29 fF | not run | not run |

Sensitivity is the smallest differential swing at which every sampled bit of a PRBS7 stream (30 ps edges, 100 ps bits, clock edge at mid-bit) comes out right, found by bisection to 0.5 mV. It includes the hysteresis but not the offset, which is taken separately. Clock-to-q runs from the ckp - ckn crossing to the qp - qn crossing. Setup is how early a data step must reach the input, before the clock crossing, to be captured. Hold is how long a one-bit pulse must last after the crossing, so a negative hold means the data may leave before the clock edge. Both are found by bisection to 0.4 ps, with the decision read at the second edge after a captured zero. The sampler thus looks at the data 7 to 21 ps ahead of the clock crossing, through an aperture of 1 to 4 ps.

Input capacitance is measured by .ac at 6.25 GHz with one side driven and a static clock. While the master tracks it depends on the input. It is largest at balance (27 fF at typ), smaller on the side that is on (8 fF, bootstrapped by the shared emitter) and 18 fF on the side that is off. We suggest the CTLE load counts 27 fF per side per sampler, which covers the sampling instant.

## Edge retiming latch

Driven by a sampler clocked on the opposite phase, the cml_latch passes a new bit 7.3 ps after the rising ckp - ckn crossing at typ and 8.3 ps at slow_cold, and holds cleanly while ckp is low. Its fast and hot corners have not been run.
