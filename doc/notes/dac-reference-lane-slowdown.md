# Fine DAC reference and the lane's run time

The fine DAC's own filtered reference (design review U5 and V3) was built outside the main line:
the bias block sources a copy of IREF from a sg13_hv PMOS (w = 28 µm, l = 2 µm) on its IREF
mirror's gate into a diode of 255 long-channel cells in vco_dac, whose gates hang on that diode
through 36 kΩ of rhigh and 29.4 pF of MIM, with an NMOS bypass. The vco bench met every vco row
with it at the four corners, but the lane at typ reached its 75-minute limit before its
whole-slice run ended. The reference now takes its current from a unit replica of its own, and
the whole-slice run is as fast as it was without the reference.

## What was run

Short runs of the lane deck at typ, the first 3.5 ns, with the switches opening at 2 ns, three or four
at a time. A run that was stopped is given with the time it had run.

| Deck | Accepted points | Newton iterations | Time (s) |
|---|---|---|---|
| main line (no reference) | 915 | 4,003 | 119 |
| with the reference | | | over 270, stopped |
| the same, without the start-up switches on the reference's nets, or with the bypass closed during the hold | | | over 190, stopped |
| the same, with ideal parts for rhigh, the four MIMs and the bypass switches | | | over 300, stopped |
| with an ideal 255-cell diode (a 7.3 kΩ resistor) | | | over 230, stopped |
| with an ideal 70 µA source in place of the bias block's PMOS copy | 928 | 3,678 | 120 |
| both ideal | 928 | 3,721 | 128 |
| an lv PMOS copy (w = 16 µm, l = 1 µm) of the vbn check's diode on VDD | 928 | 4,081 | 120 |
| an npn13G2 copy of the unit on vbn (3.2 kΩ) into an hv PMOS diode on VCC and its 1:1 copy | 928 | 4,011 | 116 |
| an hv NMOS copy of IREF on the iref node (w = 2.8 µm) into an hv PMOS diode and its copy | | | over 380, stopped |
| an npn13G2 unit replica on vbn (800 Ω) into an hv PMOS diode (w = 100 µm) and a 28/100 copy | 928 | 3,992 | 128 |

The last four rows edit only the bias block's lines in the deck of the reference, so their new
nodes start from zero, without start-up switches.

## Cause

Every source hung on the IREF mirror's gate nodes, the PMOS gate pg or the NMOS gate iref, made
the deck crawl, and every source fed from vbn ran at the main line's speed, with an hv PMOS
diode and copy or with an lv one. Why a copy on the IREF mirror slows every time point of the
whole slice was not found.

## Fix

The bias block takes the reference current from a unit replica of its own on vbn (npn13G2,
800 Ω, 250 µA like the vbn loop's replica), whose collector feeds an hv PMOS diode of the same
size as the unit replica's source, and a 28/100 copy of that diode sources the 70 µA. The
current stays a fixed fraction of IREF, because the vbn loop sets the unit's current to 2.5 IREF
and the replica has the same device and resistor. It costs 250 µA from VCC, 0.06 pJ/bit.
