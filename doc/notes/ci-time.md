# CI time

CI runs every bench at every corner on eight cores, and signoff starts the four lane corners first
because they are the longest. The whole run therefore takes the slowest lane corner, then the
faults' reruns, which signoff starts only after the spec check. In the whole local run of b088a79
that was 45 minutes for the slow_cold lane and 16 for the faults. This note records what was tried
to shorten both, and what each measured.

## Where a lane corner spends its time

A lane corner is its block runs (bias, the model's oscillator map and pushing, the sampler's
aperture, the logic's codes, the loads and the pulse deck) and one whole-slice transient. In the
run of b088a79 the block runs took 6.3 to 8.9 minutes and the transient 25.6 (slow_hot), 28.5 (typ)
and 36.3 minutes (slow_cold), each with about 9,700 to 9,950 time points.

The first 8 ns of the lane deck of that run, with `rusage all`, split as follows:

| Corner | Accepted points | Rejected | Newton iterations | Iterations a point | Load time (s) | Analysis (s) |
|---|---|---|---|---|---|---|
| typ | 2,033 | 33 | 9,501 | 4.67 | 274 | 327 |
| slow_cold | 2,024 | 70 | 11,108 | 5.49 | 325 | 382 |

Device evaluation takes 84 % of the time, and slow_cold needs 17 % more Newton iterations for the
same points. Matrix factoring and solving with KLU take under 10 %.

## What did not help

- A longer maximum step. The whole lane at typ on 2a5e3a4 with 5, 8 and 10 ps took 34.7, 38.4 and
  39.6 minutes (same machine load), with 9,775, 8,695 and 8,810 points. The time step is mostly set
  by the truncation error, so the larger cap removed few points and the remaining ones needed more
  iterations. The figures barely moved (0 errors in 288 bits at each, eye 295.5, 296.2 and 295.0
  mV, launch jitter 1.42, 1.46 and 1.58 ps rms), and the rate read 10.0030, 9.9979 and 9.9973 GBd,
  since the model's map was taken at 5 ps. The lane keeps 5 ps.
- Tolerances. On 2 ns of the stress bench's whole-slice deck at typ, abstol 1e-9, vntol 1e-5, both,
  chgtol 1e-15, trtol 14 and Gear integration each left the iterations within 3 % (1,768 to 1,849
  against 1,824), at 415 points.
- Saving fewer currents. The stress deck with and without savecurrents took 149 and 154 CPU
  seconds for 4.5 ns.

## What was changed

- The model bench's front end reaches its operating point by ngspice's transient fallback first.
  At slow_cold gmin and source stepping both failed after about a minute on each of its two decks
  before that fallback solved it in 4 seconds. At typ the same deck gave vbn within 1 µV.
- Oscillator points of the model's map and both pushing points run three at a time, each ngspice on
  one thread. The model bench at typ spent 2.2 minutes in its block runs instead of about 4.5.
- The lane stops 26 bits (2.6 ns) earlier. Its stop time held the latency, the skipped first word,
  the compared bits and two more whole words, so the whole words after the first compared one
  spanned 8.99 words at typ and read 288 bits. One word and 6 bits of slack still span at least
  eight words wherever lane_clk's edges fall, so at least 256 bits are compared.
- The loop's six figure scenarios run in three simulations at once. The peak phase error depends
  on where a scenario sits in its simulation, because each starts at the simulation time that the
  ones before it left: at typ it read 0.1568 UI split three ways against 0.1482 UI in one run.
- The start-up switches open at 2 ns instead of 3 ns, a nanosecond after the supplies reach their
  values, and the lane's transmitter starts 1.5 ns and the stress bench's 0.5 ns after that. The
  densest stretch of a lane run is that hold: at typ the steps averaged 3.2 ps from 1 to 3 ns
  against 4.6 ps once the traffic runs.

Lane runs of these changes, each with the others on the machine (load 7 to 10 on eight cores),
schematic, `signoff sim signoff/teal.toml lane --corner C`:

| Run | Corner | Block runs (min) | Whole-slice run (min) | Wall (min) | CPU (min) | Errors / bits | Eye (mV) |
|---|---|---|---|---|---|---|---|
| 9599330 with the switches at 3 ns | slow_cold | 3.6 | 34.3 | 38.0 | 35.0 | 0 / 256 | 326.9 |
| 9599330 with the switches at 3 ns | typ | 3.8 | 27.6 | 31.6 | 28.5 | 0 / 256 | 295.7 |
| the switches at 2 ns | slow_cold | 5.5 | 30.6 | 36.3 | 33.2 | 0 / 256 | 321.9 |
| the switches at 2 ns | fast_cold | 7.6 | 31.2 | 38.9 | 36.4 | 0 / 256 | 305.4 |

The runs with the switches at 2 ns made their block runs while the machine carried twelve runs.

With the switches at 2 ns the stress bench's largest sg13_lv voltage at fast_cold and -40 °C went
from 1.315 to 1.320 V, 0.4 mV inside the lv_overstress row (whole local run of 4d084a7). It is
the first synchroniser of cmos_clkdiv (a PMOS from VDD to sync1_mb) at 3.535 ns, as reset falls
1.5 ns after the switches open. In the whole local run of b088a79 the largest was in a
transmission gate of cmos_demux4 during traffic (8.4 ns), so the reset edge now comes with the
CMOS side less settled than it was a nanosecond later. The other corners moved by 4 mV or less.
The block runs took 6.3 to 8.9 minutes a corner before.

## The model's first joint operating point

At slow_hot and fast_cold the model bench spends about 85 s before its front end's .ac run,
in its own runs, in the lane's block runs and in the CTLE fault's reruns alike. The time goes to
the first attempt of the joint operating point of the bias block and the front end
(model::front_run), which goes straight to ngspice's transient start and fails there, before
the second attempt, with the default solver, converges. The start deck before it
(model_front_op) takes under 2 s at every corner. A try of 10 GΩ shunts on that start deck
(824a722) changed nothing in the time and was taken out again; the attempt order has not been
changed yet.

## Where it stands

The whole local run of `.ci/run` on a clean clone of 4d084a7 took 37.5 minutes on eight cores,
29.3 of them in the spec check and 7.4 in the faults, and its processes used 236 CPU minutes.
The lane corners took 22.5 to 29.4 minutes and finished within a minute of the last other
bench. signoff runs each fault's corners two at a time, so the CTLE fault's four model reruns
take two rounds of 2 to 4 minutes. In that run two of them ended without figures, because the
loop never locked or lost lock on the faulty front end and the model bench stopped; a run that
does not hold the data now gives the rows failing figures instead, which the fault needs.

A second whole run on a clean clone of 25bf0e0, with that mend, gave the same figure for every row,
caught all three faults and took 39.1 minutes (31.4 in the spec check, 7.1 in the faults) and 250
CPU minutes. The same work took 1.6 minutes longer than the first run, so the 40 minutes hold with
little room.

With the fine DAC on its own reference, whole runs on clean clones of 5e63529 and 081a655 took
34.0 and 33.9 minutes (27.4 in the spec check and 5.9 in the faults on 081a655) and 221 and 219
CPU minutes, every row but the flow's met and all three faults caught. The lane corners took
20.8 to 27.0 minutes, fast_cold the slowest. We have not traced why these runs used fewer CPU
minutes than 7c9804e's 257, with more runs in them.

The aims are not met: 30 minutes on eight cores and 200 CPU minutes, which would keep a
two-core machine near CI's two hours. The lane's whole-slice run is the floor for one corner.
Its points are set by the truncation error at about 4.4 ps and by the 5 ps cap, with 4.7 Newton
iterations a point at typ and 5.5 at slow_cold, and device evaluation takes most of each.
