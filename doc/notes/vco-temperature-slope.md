# Oscillator drift over temperature at a fixed band

## What failed

Lock must hold from -40 to 105 C at the band the search found, so the ring's drift at a fixed
band and code has to stay inside what the fine code reaches after the search. The search can
end a whole band step from the target and its count adds 0.8 %, so what is left is the fine
reach less the worst band step less 0.8 %. With the ring of the VCC pushing fix the drift was
larger than that at every process corner.

`make vco-temp` on commit a6d8b3b (mid code, fixed band, the ring before the power change):

| Corner | Band | f at -40 / 25 / 105 C (GHz) | Drift | Reach at 105 C, down / up | Worst band step | Left | Met |
|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 14 | 4.939 / 5.041 / 5.073 | 2.66 % | 3.56 / 3.59 % | 2.14 % | 0.62 % | no |
| ss, 2.375 V, wcs | 6 | 5.046 / 5.102 / 5.088 | 1.11 % | 3.45 / 3.48 % | 2.51 % | 0.14 % | no |
| ff, 2.625 V, bcs | 21 | 5.218 / 5.360 / 5.426 | 3.88 % | 3.62 / 3.65 % | 1.83 % | 0.99 % | no |

Drift is the spread of the three frequencies against the 25 C one. The reach is taken at
105 C because the DAC's long cells give their least current there, so the hot reach is the
smallest of the three. The band step is the largest between the centre band and its
neighbours at mid code and 25 C.

## Cause

With every tail a copy of the vbn unit the currents hold over temperature, but the ring still
speeds up as it warms. The cross pair's transconductance goes as I/Vt, so a warm cross pair
regenerates less against the same load and each stage switches sooner. In hand runs of the new
ring with every tail near the unit's current density (typ, band 14) the frequency rose 7.1 %
from -40 to 105 C at fine code 0 and 1.3 % at code 255. The DAC's full scale falls as the die
warms, which takes less current off the cross pairs at the top codes and cancels part of the
rise there, so the drift depends on the code. The curve is concave, with most of the rise below
25 C.

## Fix

The main tail sources run at a higher current density than the vbn unit. A main source of six
emitters at 2.7 mA carries 1.8 times the unit's current an emitter, so its Vbe sits above the
unit's by about Vt ln 1.8 plus its ohmic drop, and that step grows with temperature. The main
current therefore falls a little as the die warms while the cross tails hold theirs, the ratio
of regeneration to main current rises and the stage slows down. We sized the density on the
three process corners with hand runs of the clocking parent on the vco bench's loads:

| Main source | Main current at 25 C | f(25 C) / f(-40 C) | f(105 C) / f(25 C) |
|---|---|---|---|
| ten emitters, 73 ohm (unit density) | 2.75 mA | +2.8 % | +1.3 % |
| seven emitters, 69 ohm | 2.61 mA | +1.9 % | +0.4 % |
| six emitters, 64 ohm | 2.70 mA | +1.1 % | -0.4 % |
| five emitters, 64 ohm | 2.60 mA | +1.0 % | -0.5 % |
| five emitters, 61 ohm | 2.70 mA | +0.6 % | -0.9 % |
| four emitters, 62 ohm | 2.6 mA | +0.7 % | -1.0 % |

These are hand runs at tt, band 14, mid code. The rows with ten, five (61 ohm) and four
emitters ran with an earlier band bank (13 fF units, 183 fF fixed), which moves the
frequency but not the drift by more than a few tenths of a percent. The main current matters
as much as the density, since a lower main current raises the cross pair's share and with it
the ring's own rise. Six emitters at 2.7 mA leave the hot frequency near the middle of the
three at every corner. The residue is the curve's bow, about 1 % between 25 C and the ends.

`make vco-temp` on the ring of this change:

| Corner | Band | f at -40 / 25 / 105 C (GHz) | Drift | Reach at 105 C, down / up | Worst band step | Left | Met |
|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 14 | 5.046 / 5.102 / 5.080 | 1.10 % | 3.76 / 3.81 % | 1.43 % | 1.53 % | yes |
| ss, 2.375 V, wcs | 4 | 4.974 / 5.005 / 4.960 | 0.91 % | 3.71 / 3.75 % | 1.70 % | 1.21 % | yes |
| ff, 2.625 V, bcs | 29 | 5.079 / 5.162 / 5.165 | 1.66 % | 3.82 / 3.89 % | 1.17 % | 1.85 % | yes |

The smaller band steps come from the band bank of this change (11 fF units against 211 fF
fixed on each node), not from the slope.

The fine reach at the cold end is far larger (6.3 % and 6.5 % at tt and -40 C), so the bound
cases end at 105 C. At tt and ss the worst is a search at 25 C followed by warming, where the
fine code must reach up: band 14 at code 255 and 105 C runs 3.37 % above its 25 C mid-code
frequency at tt against the 2.23 % that the search may leave, and band 4 at ss 2.81 % against
2.50 %. At ff the cold end is the lowest, and after a search at -40 C the code must reach down
2.19 % at 105 C against 1.97 %. The ff and ss margins are 0.2 to 0.3 %.

The drift table above takes the spread over all three temperatures against the reach and step
at their worst, which is stricter than any one pair of search and operating temperatures.

## On the 11.9 fF band bank

The band bank grew for the crossed corners (doc/notes/crossed-corners.md), which made the band
steps larger at the slow corners. `make vco-temp` on 9599330, schematic:

| Corner | Band | f at -40 / 25 / 105 C (GHz) | Drift | Reach at 105 C, down / up | Worst band step | Left | Met |
|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 13 | 4.931 / 4.988 / 4.970 | 1.14 % | 3.77 / 3.83 % | 1.53 % | 1.44 % | yes |
| ss, 2.375 V, wcs | 3 | 4.918 / 4.949 / 4.906 | 0.88 % | 3.72 / 3.76 % | 1.83 % | 1.09 % | yes |
| ff, 2.625 V, bcs | 28 | 4.903 / 4.986 / 4.993 | 1.79 % | 3.83 / 3.91 % | 1.22 % | 1.81 % | yes, by 0.02 % |

The drift is still inside what the search leaves at every corner, but at ff only just. The
ff curve is the one that rises most from -40 to 25 C, and its cold end is the bound case.

## With the fine DAC's own reference

The fine DAC now takes its gate from its own diode on a fixed 70 µA (doc/notes/vco-dac-reference.md),
which the bench's replica gives as an ideal source. On vbm the cells were a copy of a short
device's diode, and the ratio of the two geometries moved with temperature against the ring's
own drift. On their own diode the cells carry a fixed current, so the drift at mid code grew,
and so did the fine reach, since the cells now carry 0.27 µA at every corner. `make vco-temp` on
03ad847, schematic, with the reach and band step taken at their worst over the three
temperatures:

| Corner | Band | f at -40 / 25 / 105 C (GHz) | Drift | Reach at 105 C, down / up | Worst band step | Left | Met |
|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 13 | 4.955 / 5.048 / 5.050 | 1.89 % | 5.30 / 5.43 % | 1.59 % | 2.90 % | yes |
| ss, 2.375 V, wcs | 3 | 4.944 / 5.009 / 4.983 | 1.29 % | 5.22 / 5.24 % | 1.89 % | 2.53 % | yes |
| ff, 2.625 V, bcs | 28 | 4.921 / 5.043 / 5.070 | 2.94 % | 5.29 / 5.50 % | 1.28 % | 3.22 % | yes |

The drift is inside what the search leaves at every corner, by 0.28 % at ff, where the ring
rises 2.4 % from -40 to 25 C. The model's ring carries these curves (tests/logic/make_params.py),
and `make logic-temperature` on them held lock from -40 to 105 C and back on each
(doc/notes/logic-temperature-span.md).

## What this does not cover

vbn and vbm come from the vco bench's replicas and the DAC's current from an ideal source, so
the bias block's own behaviour over temperature is not in these runs. The DAC's current is a
fixed fraction of IREF, whose own temperature behaviour is the system's.
