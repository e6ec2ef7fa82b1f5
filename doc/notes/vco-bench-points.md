# Oscillator bench runs the window bands only

The vco bench ran every band at fine codes 0 and 255 and then three mid-code points, 67 transients a corner, each with its own operating point. That took 8.8 CPU minutes at typ on a lightly loaded machine and up to 30 on a busy one, which is too much for the CI budget. Most of those points only confirm what the design already holds. The map is monotonic (f falls as the band code rises and rises with the fine code), so the lowest and highest frequencies sit at band 31 fine 0 and band 0 fine 255, and a band that is clear of 4.75 to 5.25 GHz cannot change the coverage of the window.

## Points

The deck now picks its points in four stages and never runs a point twice, so bisection points inside the window count towards the walk.

| Stage | Points | Figures |
|---|---|---|
| Ends | band 31 fine 0, band 31 fine 255, band 0 fine 255 | low_ghz, high_ghz, start_ns |
| Bisection | five points at fine 0 for the first band at or below 5.25 GHz | |
| Walk | fine 255, then fine 0, of each band from there on, until a band stays below 4.75 GHz at fine 255 | gap_mhz |
| Mid code | fine 128 on the band whose code 0 lies nearest 4.83 GHz and on its two neighbours | fine_up_pct, fine_down_pct, iq_phase_deg |

The last band the bisection finds above 5.25 GHz at fine 0 and the band that ends the walk are the neighbours outside the window. A gap at either edge of the window is therefore measured against a band that is known not to reach it. If band 31 is above 5.25 GHz at fine 0 the bisection is skipped and the gap reads 500 MHz. Should a mid-code band lie outside the walk, its fine-code ends are run first.

At typ the bench runs 27 points. Bands 10 to 18 reach the window, band 9 (5.325 GHz at fine 0) and band 19 (4.725 GHz at fine 255) are the neighbours, and band 7 at fine 0 is the one bisection point that lands outside. At slow_hot the window takes bands 10 to 17 and the bench runs 25 points.

Band 31 at fine 255 is not an end of the map. We run it because it had the slowest start of the full map at typ (0.634 ns against 0.629 ns at fine 0) and at slow_hot (1.527 ns against 1.333 ns). Without it start_ns at slow_hot would read 0.19 ns low.

## Failed points

A tran that fails leaves the previous point's plot current, and every measure then repeats the previous point's numbers. A failed `meas` leaves any vector of its name untouched. The deck therefore drops every plot before each point and presets each result to a value that no measure can give. A point that fails is written to vco_map.txt with `failed` in place of its numbers and ends the run, and teal.vco_map stops on that row.

teal.vco_map also fails the table if any two points whose codes are ordered are out of order, if the two ends are missing or if a point appears twice. It reads low_ghz and high_ghz at the two ends instead of taking the table's extremes.

## Results

typ went through `signoff sim` before and after the change. The full map at slow_hot is a hand run of the old deck on the netlist that `signoff sim` wrote for slow_hot. CPU time per point follows the load on the machine, so the old deck (by hand, on the same typ netlist) and the new one were also run side by side, where they took 13 min 28 s and 5 min 10 s. The cost is close to the number of points, about 40 % of the full map.

| Corner | Points | CPU | low_ghz | high_ghz | gap_mhz | iq_phase_deg | start_ns | fine_up_pct | fine_down_pct |
|---|---|---|---|---|---|---|---|---|---|
| typ, full map | 67 | 8 min 50 s | 3.609 | 6.977 | 0 | 85.3 | 0.634 | 3.51 | 3.45 |
| typ, window bands | 27 | 4 min 27 s to 5 min 10 s | 3.609 | 6.977 | 0 | 85.3 | 0.634 | 3.51 | 3.45 |
| slow_hot, full map | 67 | 6 min 25 s | 3.625 | 6.718 | 0 | 83.8 | 1.527 | 2.64 | 2.61 |
| slow_hot, window bands | 25 | 2 min 47 s | 3.625 | 6.718 | 0 | 83.8 | 1.527 | 2.64 | 2.61 |

Each row the new deck writes is identical, to every printed digit, to the same point of the full map, and so is the mid-code waveform.

## What the bench no longer covers

- start_ns is the worst over the points run. The start grows with the band code and mostly with the fine code, but not strictly (at slow_hot band 4 at fine 255 starts later than band 5), so a slow start on a band that is not run would go unseen.
- The bands outside the window and its two neighbours are taken on trust from the design. A band switch that fails far from 5 GHz shows only if it puts the points that were run out of order.
- The band step, the fine range, the I/Q phase and the VCC current of each band are in vco_map.txt only for the points run. doc/notes/vco-design.md quotes them over the full map.

## Operating point at slow_cold

In the whole local run of efaaa93, with the new ring and every npn13G2 without self-heating,
the bench at slow_cold found no operating point for band 0 at fine 255 (the third point), and
the transient start that ngspice falls back to never ended, so the run was stopped at its
time limit with no figure. Copies of that deck solved every point with KLU (with gmin at
1e-11, or with 10 Gohm shunts), with the sparse solver and gmin at 1e-10, or with the shunts
alone, but not with the sparse solver and gmin at 1e-11. KLU then lost points at typ and
slow_hot, with either gmin or the shunts. The bench now runs with the sparse solver and
10 Gohm shunts (`.option rshunt=1e10`), which met every vco row at the four corners
(`signoff sim signoff/teal.toml vco --corner C`; the figures are in the README).

## Operating point at slow_hot_vcc_high

At the crossing slow_hot_vcc_high (ss, wcs, 105 C, VCC at 2.625 V) the first point's operating
point failed with the shunts alone. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, every node ended in NaN, and the transient start that followed stopped
with a time step too small at the vbn replica (xqbn). The replica is not the cause. Operating
points of the same deck at band 31 fine 0 converged without the shunts, with the shunts and
without the clock loads, and with the shunts and either half of the loads (the four samplers,
or the latches and the divider). Each of them put vbn at 0.980 V, as does the replica alone.
Only the whole bench with the shunts failed, so this is a convergence failure of the full
matrix and not a fault of the circuit.

With gmin at 1e-10 S beside the shunts (`.option rshunt=1e10 gmin=1e-10`) the operating point
converged at once. Hand operating points of band 0 fine 255, band 31 at fine 0 and 255 and
band 14 fine 128 then converged at typ, slow_hot, slow_cold, fast_cold, ff_bcs_hot and
slow_hot_vcc_high, some of them only after source stepping. The bench now runs with both
settings. On the first band bank, band 31 fine 0 at ff_bcs_hot read 4.86377 GHz in a hand run
with both against 4.86376 GHz in the bench with the shunts alone. The full runs of every corner
with both settings are in doc/notes/crossed-corners.md.
