# cml2cmos bench: no operating point at slow_hot

## What failed
On a6d5057 the cml2cmos bench at slow_hot stopped before its transient. The operating point
went through dynamic and true gmin stepping and the transient fallback, which ended on a time
step too small with every node of the bias block at NaN, so none of the four rows got a figure.
The same deck had converged at slow_hot before a6d5057 moved the first two latches of each
cml_demux to 0.25 mA.

## Cause
The clock stand-in starts with ckp high, so latches a2 and b1 of the bench's L2 cml_demux hold
at t = 0. Their inputs are off, and in the operating point each has two stable states and a
balanced one between them. At 105 °C direct iteration fails even for a single npn13G2 at most
bias points (model-front-slow-hot.md), so the point has to come from gmin stepping. That starts
from the balanced state and failed on the way. a6d5057 changed both latches (and a1).

Hand runs of the slow_hot deck, `op` before the transient:

| Deck | Result |
|---|---|
| as the bench wrote it | failed, transient fallback |
| stand-in followers with self-heating off, so no npn13G2 in the deck self-heats | failed |
| `gminfactor=3` | failed |
| followers without self-heating, no cmos_demux4 loads | converged |
| followers without self-heating, no loads and no converters | failed |
| `.ic` on the twelve floating gate nodes of the cmos_demux4 latches | failed |
| `.ic` on the two held cml_demux latches | converged, 61 CPU s for the whole run |

## Fix
benches/cml2cmos.sp starts each held latch with its p side high (`.ic v(xdemux.a2p)={vcc}`,
`v(xdemux.a2n)={vcc-0.3}`, and the same for b1). The transient then starts from a state that
the running clock would have left, and the measures start at 4 ns, after nearly four periods
of the 1.25 GHz clock.
At fast_cold the start moved the figures by at most 0.11 mV (mid_v), 0.08 mV (tail_room_v),
0.0005 % (duty_pct) and 0.04 ps (delay_ps).

## Runs
`signoff sim signoff/teal.toml cml2cmos --corner C` with the fix, schematic with wire-load
estimates.

| Corner | mid_v (V) | tail_room_v (V) | duty_pct (%) | delay_ps (ps) | VCC current (uA) | VDD current (uA) |
|---|---|---|---|---|---|---|
| typ | 0.8669 | 0.3806 | 49.83 | 386.9 | 269.2 | 95.0 |
| slow_hot | 0.8515 | 0.3545 | 49.90 | 510.2 | 234.3 | 78.2 |
| slow_cold | 0.8544 | 0.3323 | 50.96 | 546.7 | 198.9 | 67.1 |
| fast_cold | 0.8813 | 0.4163 | 49.75 | 303.4 | 315.7 | 115.0 |

All four rows are met at every corner. The crossed corners take the same deck and were not run
again.
