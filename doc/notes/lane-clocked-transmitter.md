# Lane transmitter timed from the ring

The lane has no phase loop, so something must put the transmitter's bits where the slice
samples them. Until now the lane made a settle run, took an oscillator map in the settled
state, made a calibration run as long as the lane run and placed each bit on the calibration
run's smoothed sampling instants. That cost three whole-slice runs a corner, and it could not
hold. The simulated ring's frequency follows the maximum time step as h² (-452 ppm at 4 ps
against 0.5 ps at typ) and moves by hundreds of ppm with an ngspice reset, so two runs never
share a period to the ±100 ppm that the lane's rows asked for (design review U4).

## How it works now

The bench transmitter takes its timing from the I clock at the sampler clock pins in the same
run. Every crossing of that clock (both directions, one a unit interval) launches the next bit
of a PRBS7 register after a fixed retiming delay. Whatever the simulated ring does, the
transmitter follows it, as a real CDR's recovered clock follows the data.

The transmitter is a bench part built from XSPICE blocks (scripts/slice.tcl,
`slice::clocked_transmitter`):

- an adc_bridge senses the differential I clock, and an XOR with a 50 ps delayed copy makes a
  clock that rises on every I crossing;
- seven d_dff stages with an XOR form the x^7 + x^6 + 1 register (seed 0x7f, oldest bit sent
  first), and one more flop enables the output at the first crossing after 4.5 ns;
- a d_buffer gives the retiming delay, and a dac_bridge with 50 ps ramps (30 ps from 20 to 80 %)
  drives B sources on dp and dn, which idle at 0 V differential before the start, so the 1 nF
  coupling capacitors see no step;
- tx_nrz, the channel and the pads are as before (800 mVppd, 50 Ω a side).

The XSPICE parts add 4 ps and the ramp's middle another 25 ps, so an edge is centred 29 ps plus
the retiming delay after its crossing. The adc_bridge sees the crossing at the first time point
past it, and the lane's steps stay at their maximum near the clock edges, so each launch is
late by up to one step. The lane reads back what was sent (teal `transmitted`): it samples the transmitter's source in
the middle of every bit, and compares each measured bit change with its planned time. At typ
this gave a mean of +2.0 ps and 1.17 ps rms with a 4 ps step, and +2.5 ps and 1.41 ps rms with
the lane's 5 ps step, which stays in the lane as transmitter jitter.

## Retiming delay

The logic locks the ring to 32 reference periods, 5 GHz, so the lane plans with a 100 ps unit
interval. A bit whose edge leaves at crossing k reaches its lock point at the samplers

    arrival = 29 ps + UI/2 + pulse delay + lock offset × UI

after crossing k, where the pulse delay is the time from a bit's centre to its pulse peak at the
sampler input (the lane's one-UI pulse deck on the front end) and the lock offset is where the
model's bang-bang loop settles against that peak (model figure lock_offset_ui). The retiming
delay is the smallest delay of at least 1 ps that puts the arrival on a later crossing:

    delay = count × UI − arrival,   1 ps ≤ delay < UI + 1 ps.

The lane prints both (retiming_ps, retiming_count). At typ the pulse delay and lock offset gave
a delay of 29.1 ps and a count of 5, so bit k is sampled on the crossing five unit intervals
after the one that launched it. `make lane-shift` adds half a unit interval to the delay.

## What it removes, and where that is measured instead

The transmitter follows any wander of the ring slower than the path from a crossing to the
samplers, about 5 UI. What is left in the lane is the wander within those 5 UI, which the lane
prints as the spread of its sampling offset against the lock points (sampling_drift_ui, 0.0065
UI at typ). The ring's wander through a long run of identical digits, and its frequency with
traffic against a quiet bias line, are therefore no longer seen by the lane. The cid bench
measures the first on transistors (doc/notes/ring-identical-digits.md), and the model carries
the ring's phase noise, pushing and supply ripple. The lane's rows judge bits, edges, eye,
energy and the model's agreement, and the line rate is the ring's own rate at the logic's codes.

The lane's old rows on the ring's period against the calibration run (lane_period_shift) and on
the sampling drift over the compared bits (lane_sampling_drift) guarded the ring holding its
frequency with traffic. With a transmitter timed from the ring the first has nothing to compare
with, and the second cannot fail for that reason, so both give way to the cid bench's row.

## The 27.6 ns stall

Every recorded lane run at slow_hot, and one at slow_cold, stalled at 27.6 to 27.7 ns after the
held settle state was released. The one-run lane starts from the bias block's loaded operating
point and the clocking parent's operating point at the codes, and no run of it stalled at any
corner (the runs listed below and the half-UI shifted run). The cause of the old stall was not found; it moved with the
deck, as every earlier stall did, and with the settle run gone that deck no longer exists. A lane run that stalls is made once more with
10 % higher shunts, and a second stall fails the bench with the run's name.

## Results

The first runs of the method, one `signoff sim signoff/teal.toml lane --corner C` a corner on
commit affcc05 with a 4 ps step, before the clocking changes, and the lanes of the whole local
run of .ci/run on b088a79 with a 5 ps step, on the final clocking core (fast_cold there from
`signoff sim` on 1a78db1, see the README). Schematic with wire loads.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| PRBS7 errors / compared bits, affcc05 | 0 / 320 | 0 / 320 | 0 / 320 | 0 / 320 |
| eye height (mV), affcc05 | 297.0 | 265.1 | 322.1 | 307.2 |
| CPU minutes of the bench, affcc05, 4 ps | 37 | 39 | 46 | 43 |
| PRBS7 errors / compared bits, b088a79 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 |
| edge errors / checked, b088a79 | 0 / 127 | 0 / 126 | 0 / 127 | 0 / 126 |
| rate (GBd), b088a79 | 10.0074 | 10.0035 | 10.0044 | 10.0121 |
| eye height (mV), b088a79 | 298.3 | 260.7 | 323.2 | 305.4 |
| model eye error (%), b088a79 | 5.0 | 2.9 | 6.8 | 2.6 |
| sampling offset against the lock points (UI), b088a79 | -0.030 | -0.028 | -0.027 | -0.031 |
| spread of the sampling offset (UI), b088a79 | 0.0070 | 0.0064 | 0.0086 | 0.0111 |
| launch offset, jitter rms (ps), b088a79 | +2.5, 1.41 | +2.5, 1.42 | +2.4, 1.46 | +2.4, 1.03 |
| retiming delay (ps), count, b088a79 | 29.1, 5 | 21.0, 5 | 25.5, 5 | 37.4, 5 |

No lane run stalled, at 4 ps or at 5 ps. A hand run of the typ lane deck of affcc05 with a 5 ps
step took 18 % fewer time points than with 4 ps and gave the same errors and an eye within
1 mV; the launch jitter grew from 1.17 to 1.40 ps rms. The slow_cold lane is the slowest at either step: it takes as many time points as the
others but more iterations a point.
