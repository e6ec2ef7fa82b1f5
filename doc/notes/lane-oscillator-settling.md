# Oscillator drift after the start-up switches open

In the first whole CI run the lane at slow_hot measured a period spread of 4.5 % over its idle
run, and the sampling instant slid 5.2 UI through the PRBS run, so 96 of 288 bits were wrong. A
run of the idle deck at typ (band 14, fine 146, where the map said 5.000 GHz) showed the same:
the period went from 202.8 ps at 4 ns to 209.0 ps at 28 ns and was still moving.

## Cause

The map and the start-up switches took the bias nets from the bias block's operating point,
solved alone. In the running slice the bias block ends somewhere else. Over that 30 ns run vbn
fell from 1017 to 1010 mV and vbm by 1.3 mV, with a time constant of about 8 ns. Neither the
DC loads nor the HBT heating explain it:

- The DC load on vbn is 28 µA of base current and on vcm 5.4 µA (operating point of every load
  of the bias outputs). Solved with these as sinks, vbn moves by only 0.07 mV, because the
  replica loop holds it.
- The average vbn current of the clocking parent is 8.2 µA both at its operating point and
  over five periods while it oscillates, and the vbn ripple is 0.09 mVpp, so the tails do not rectify it.
- The bias block alone, held at its operating point and released, stays within 0.15 mV of it
  for 40 ns.
- With the clocking parent and its clock loads on the real bias block, vbn still settled 3 mV
  low and the ring 1.2 % slow. The whole slice moves it further, to about 10 mV.

So the shift comes from how the running loads interact with the bias loops, and only a run of
the slice itself gives it. The HBT thermal nodes add a smaller drift of their own: the ring
and buffer devices run up to 0.4 K away from their temperature at the balanced operating point,
and every HBT outside the clocking parent started from 0 K of self-heating.

Traffic moves the ring as well. In the first lane run with held slow nodes, the period with
data flowing was about 1,400 ppm shorter than in the idle run before it, and it wandered by
±0.3 ps with the PRBS7 pattern (12.7 ns), through the shared bias lines and the data-dependent
clock loads. The sampling instant drifted 0.38 UI over 256 compared bits, with 1 error and 3
edge errors.

## Fix

The lane script now runs the slice three times:

1. A settle run of 25 ns with PRBS7 traffic at the map's rate, started from the bias block's
   loaded operating point. Every bias net and every HBT thermal node of the slice is averaged
   over its last 2 ns.
2. A calibration run with the same traffic, started with those slow nodes held until 3 ns. It
   measures the period over one PRBS7 pattern (64 periods) and the last I edge.
3. The lane run, started in the same way, with the transmitter at twice the calibrated
   frequency and placed at the pulse peak.

The oscillator map is taken again after the settle run, with vbn and vbm at the settled values
and the clocking parent's thermal nodes held at the slice's settled rises. At typ the settled
map put band 11, fine 96 at 4.99987 GHz, three bands from the first choice (band 14, fine
147), and the idle run with held slow nodes then ran at 5.0018 GHz, 390 ppm from the map, with
its 1 ns period averages between 199.87 and 200.01 ps from 5 to 17 ns.

The lane prints the calibration run's period drift (the mean period of its last quarter
against its first, in ppm) and the sampling drift over the compared bits.

## What is left

In the whole CI run of commit 66d708f the lane had no data error at typ, slow_hot and
slow_cold, but the oscillator still ran faster over the compared bits than in the calibration
run: 1,114 ppm at typ, 947 ppm at slow_cold and -71 ppm at slow_hot. The sampling instant
drifted 0.33, 0.28 and 0.08 UI, against 0.05 UI. Some node still settles after the 25 ns
settle run, and a second settle pass or a longer one, and a look at which bias net moves, are
the next steps. The frequency wander with the PRBS7 pattern (about ±0.3 ps of period) is a
design fault of its own: the ring shares vbn and vbm with the data path, and it will show up
as data-dependent jitter once the loop runs. A separate bias line for the oscillator is the
likely fix.
