# Lock over the temperature span on the model

`make logic-temperature` (tests/logic/temperature.py) locks the logic at -40 °C on the model
with the logic bench's typical parameters and +100 ppm PRBS7, then warms the ring to 105 °C and
cools it back to -40 °C at 0.25 °C per µs of simulated time, 1,160 µs in all, with the band held
where the search left it. The ring's frequency follows the parabola through its measured
frequencies at -40, 25 and 105 °C (`make vco-temp` at a fixed band and mid code,
doc/notes/vco-temperature-slope.md), one run each on the tt, ss and ff curve, all on the
typical map. A run passes when it stays LOCKED from lock to the end with no wrong bit and the
tracking checks of the logic bench.

The ramp is about 10^5 times faster than any die warms, so that the span fits in a simulation.
At 0.25 °C/µs the ring moves up to 90 ppm/µs on the ff curve at -40 °C (361 ppm/°C), 68 on tt
and 57 on ss at their steepest ends (272 and -229 ppm/°C), which the integrator follows at
about 1 ppm a word from its votes.

## Result

Run on commit 7a19510, two workers, 49.7 CPU minutes (34 minutes of wall clock). Every run
passed, `failures = 0`.

| Curve | Drift, -40 to 105 °C | Lock | Bits checked | Wrong bits | Peak phase error | Lost lock |
|---|---|---|---|---|---|---|
| tt | 1.10 % | 8.92 µs, band 13 | 11,601,152 | 0 | 0.110 UI | never |
| ss | 0.91 % | 8.92 µs, band 13 | 11,601,152 | 0 | 0.119 UI | never |
| ff | 1.66 % | 8.49 µs, band 13 | 11,601,152 | 0 | 0.108 UI | never |

The monitor's windows (the first 1,998 after lock were kept) never had a fine code at a rail or
an equal neighbour with a differing edge sample. The net vote reached 48 of 64 words in 17, 19
and 48 of them (tt, ss, ff), never in four windows in a row, so at this rate the ff curve runs
close to the imbalance rule. A slower ramp needs a longer run, not a different rule.

An earlier run on commit 781e39b lost lock in every curve 32.8 µs after lock, at the end of the
first frequency window. The bench had held lane_clk for a refclk cycle while it cleared the PRBS
counter at lock, and the window read about three counts low (doc/notes/logic-bench.md). tt and
ss then locked again and held to the end with no wrong bit.

## On the 11.9 fF band bank

The band bank grew for the crossed corners, and `make vco-temp` was run again on it (drift 1.14,
0.88 and 1.79 %, doc/notes/vco-temperature-slope.md). With those curves in the parameter file,
`make logic-temperature JOBS=3` on b740aae, 44 CPU minutes (15 minutes of wall clock):

| Curve | Drift, -40 to 105 °C | Lock | Bits checked | Wrong bits | Peak phase error | Lost lock |
|---|---|---|---|---|---|---|
| tt | 1.14 % | 8.92 µs, band 13 | 11,601,152 | 0 | 0.104 UI | never |
| ss | 0.88 % | 8.92 µs, band 13 | 11,601,152 | 0 | 0.112 UI | never |
| ff | 1.79 % | 8.49 µs, band 13 | 11,601,152 | 0 | 0.123 UI | never |

## On the model bench's map, with the fine DAC's own reference

The logic bench's typical parameters now take the model bench's map at typ and its DAC
reference, and the ring's drift with the fine DAC on its own reference (1.89, 1.29 and 2.94 %,
doc/notes/vco-temperature-slope.md). The ring then moves up to 127 ppm/µs on the ff curve at
-40 °C (509 ppm/°C), 102 on tt and 79 on ss at their steepest ends. `make logic-temperature
JOBS=4` on 634ba96, 40.4 CPU minutes (14 minutes of wall clock):

| Curve | Drift, -40 to 105 °C | Lock | Bits checked | Wrong bits | Peak phase error | Lost lock |
|---|---|---|---|---|---|---|
| tt | 1.89 % | 8.49 µs, band 12 | 11,601,152 | 0 | 0.087 UI | never |
| ss | 1.29 % | 8.92 µs, band 13 | 11,601,152 | 0 | 0.092 UI | never |
| ff | 2.94 % | 8.49 µs, band 12 | 11,601,152 | 0 | 0.093 UI | never |

## What this does not cover

The runs use the typical map and bathtub with each corner's drift curve, not the slow and fast
maps, and the ring's drift away from mid code is taken as the mid code's. The drift is the
schematic's with the vco bench's bias replicas and an ideal reference current for the DAC.
