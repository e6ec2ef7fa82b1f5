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

## What was left, and the tracking transmitter

In the whole CI run of commit 66d708f the lane had no data error at typ, slow_hot and
slow_cold, but the oscillator still ran faster over the compared bits than in the calibration
run: 1,114 ppm at typ, 947 ppm at slow_cold and -71 ppm at slow_hot. The sampling instant
drifted 0.33, 0.28 and 0.08 UI, against 0.05 UI. In the whole CI run of 3ddbe09 the lanes at
slow_hot and fast_cold had 5 and 15 errors. Their period, in 3 ns bins over both runs, showed
two causes:

- The ring's period depends on the maximum time step. Both corners had stalled in the lane
  run and repeated it with 3 ps, while the calibration ran with 4 ps, and the 3 ps lane ran
  450 to 800 ppm off the calibration from its first nanoseconds. The settled map, at 5 ps,
  carried a similar offset, and in two runs of the settled map at typ with self-heating off in
  every npn13G2, 8 ps put the ring 1,000 to 1,500 ppm slower than 4 ps. The map,
  calibration and lane runs now share one step, and a stall repeats calibration and lane
  together.
- The slow nodes are still moving after the settle run. At slow_hot the period fell by
  1,300 ppm over the first 15 ns after release and then held. At slow_cold and fast_cold it
  rose about linearly, by about 1,000 ppm over 40 ns. A 19 ns calibration run measured its
  period where the lane had not yet compared a bit.

The real bias block settles within microseconds of power-up, long before lock, so this drift
belongs to the simulation's start and not to the lane. The calibration run is therefore as
long as the lane run, with the same start, codes and step, and PRBS7 at the map's rate. The
sampling instants of its I clock (both crossings) are smoothed over 127 instants, one PRBS7
pattern, around a straight line through them, keeping the clock's duty error (teal track).
Each lane bit is placed so that its pulse peak reaches the samplers on the next smoothed
instant. The transmitter then follows the ring's slow drift, as the phase loop would, while the
wander within a pattern (about ±0.3 ps of period through the shared bias lines and the clock
loads) stays in the lane as sampling jitter. The lane's sampling offset is taken against these
lock points, and its period over the compared bits against the calibration run's over the same
window. This costs a longer calibration run than before (about 46 ns against 19 ns).

The wander with the PRBS7 pattern is a design fault of its own: the ring shares vbn and vbm with
the data path, and it will show up as data-dependent jitter once the loop runs. A separate bias
line for the oscillator is the likely fix.
