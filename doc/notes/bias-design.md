# bias

The bias cell turns the bench reference current into every bias net of the slice. IREF (100 uA, flowing into the iref pin from VCC) lands on an sg13_hv_nmos diode, so the pin sits at 1.4 to 1.8 V and the source needs at least 0.6 V of compliance. Two hv NMOS copies of it sink 100 uA from an sg13_hv_pmos diode on VCC and 20 uA for the bandgap amplifier. The PMOS mirror then sources 250 uA into the vbn replica, 100 uA into the vbm replica and 20 uA into the reference of the ready checks. The fine DAC's 70 uA (idac) comes from a second unit replica on vbn, whose 250 uA an hv PMOS diode of the replica source's size turns round and a 28/100 copy sources. A copy taken straight off the PMOS mirror's gate made every whole-slice transient more than twice as slow (doc/notes/dac-reference-lane-slowdown.md). The PMOS devices are 2 um long because their drains sit at very different voltages.

The bias nets run from VCC and IREF alone, so vbn, vbm and vshift are already in place when VCC comes up before VDD. Only the ready checks run from VDD.

## Ports

| Port | Load | How it is made |
|---|---|---|
| vbn | bases of about 150 HBT unit sources | replica unit (npn13G2 Nx=1, 800 ohm rppd) fed with 250 uA, an npn beta helper drives the net, 5 pF MIM |
| vbm | gates of about 800 sg13_lv NMOS tail units | 100 uA into two unit NMOS with 2 kohm between gate and drain, 2 pF MIM |
| idac | the fine DAC's reference diode (255 long cells) | 70 uA, 28/100 of a unit replica's current; the diode and its filter sit in vco_dac |
| vcm | rx_term centre tap | rppd divider 750 ohm, 1.25 kohm, 10.5 kohm from VCC, 5 pF MIM |
| vshift | gates of the cml2cmos shift sources and tails | replica loop, 2 pF MIM |
| ready | the logic | sg13_lv CMOS on VDD, high once the checks below pass |

The vbn loop is a classic beta helper. The replica collector pulls the helper base (node vc) down until the replica takes exactly the 250 uA the PMOS supplies, so the unit current is set by IREF and a 2.5:1 PMOS ratio, not by Vbe or the rppd corner. A diode-connected npn sits between vc and the replica collector, which keeps the replica Vce near one Vbe even while VCC ramps and the replica is still off. The 2 pF on vc is the dominant pole. The helper carries the 100 uA pull-down plus the base current of every unit, and its 1.5 kohm collector resistor keeps it under 1.6 V Vce at 105 C.

For vbm we want the replica drain near 0.3 V, like the tails it copies. The 2 kohm resistor between gate and drain drops 0.2 V, so the replica drain sits 0.2 V below Vgs (0.25 to 0.35 V over the corners).

The vcm divider draws 200 uA. It used to be four times higher in impedance, and then vcm was the last net to settle after a supply step (see bias-ready-early.md). With the rx_term capacitor it now settles in about 20 ns.

## Shift loop

The loop holds the cml2cmos shifted mid-level at 0.85 V. A replica of one cml2cmos half (follower, 2.5 kohm, vbn pull-down, 3.7 kohm, NMOS shift source) has its follower base at the vmid tap of the vcm divider, VCC - 0.15 V, which is the mid-level of a data-level CML output. A five-transistor NMOS amplifier compares the replica node rs with vref and drives vshift. The same vshift drives every cml2cmos, so each converter carries the replica current and sits at the replica level.

vref is 0.843 of a bandgap. The core is one npn13G2 against eight separate instances with 2.69 kohm and 6.5 kohm, giving 20 uA a side and 1.01 V at the output. Its collectors are cascoded by npn13G2 devices whose bases sit on the vbn helper node, which keeps the core below 1.6 V Vce and out of saturation at any current. An npn pair with a 50 kohm load and a 5 pF pole compares the two collectors and drives the output follower. The shift amplifier runs from a 1.2 V rail 10 kohm above the bandgap output, so it works whether VDD is up or not.

## Ready

ready goes high when every one of these checks passes:

| Check | Passes when |
|---|---|
| vbm | a copy of one tail unit sinks more than 50 uA (the unit carries 50 uA at 0.3 V drain) |
| vbn | a unit source with four times its emitter resistor carries more than 40 uA (about 70 uA when settled) |
| shift loop | rs is within about 40 mV of vref, by two comparators whose input pairs are sized 3:1 |
| reference | vref is above 0.64 of VDD (0.73 to 0.81 V) |
| VCC | 0.378 of VCC is above vref, so VCC is above about 2.25 V |

The check currents are copies of IREF taken from the VCC-side PMOS mirror, and the NOR that combines the checks is pulled up by 10 uA of them into 0.4 pF. So ready stays low while VDD or IREF is missing, and every check must hold for about 25 ns before ready rises. vcm is not sensed. Its divider settles well before the vbm check passes, and the power-up runs below show it in place when ready rises.

The checks load the bias nets with a few gates (one tail unit and three small tails on vbm, pair gates on rs and vref) and one HBT base on vbn. They draw about 0.25 mA from VDD and 45 uA from VCC.

Note that ready is only sound with the supply order given below. With both supplies and IREF ramping together in 10 us (the same bench at typ, run by hand with VDD starting at 0), ready rose at VCC = 1.94 V and VDD = 0.93 V, with vref at 0.60 V. On a low VDD the comparators themselves no longer decide, and the reference check scales with VDD.

## Devices

The mirrors on the 2.5 V side (the IREF diode, its hv NMOS copies, the PMOS mirror on VCC and the check reference source) are sg13_hv devices, where the specification puts bias on sg13_lv. We keep them for two reasons. The PMOS mirror must source current from VCC into nodes between 0.5 and 1.9 V, and while VCC ramps its drains start at 0 V. An sg13_lv PMOS there would see up to VCC between source and drain, and the kit's npn13G2 cannot cascode a device that sources current, so the only protection would be a stack of sg13_lv PMOS devices biased from a rail that itself needs VCC. The IREF diode also sees the bench source's open-circuit voltage (up to VCC) before it conducts. The architecture's voltage rule allows sg13_hv devices in place of a cascode for exactly this case. Everything on VDD, the vbm replica, the shift loop amplifier and the ready checks are sg13_lv. The datasheet will state this deviation.

## Supply order and ramp

VCC comes first, then VDD. Each supply rises monotonically in 1 us or more, and VDD starts once VCC and IREF are at their final values. The bias block needs up to about 0.5 us after a VCC step to settle (slow_cold), so ready rises as VDD comes up. The stress bench checks this sequence (stress-bench.md). A faster VCC ramp leaves vshift behind the cml2cmos followers, and an earlier 12 ns power-up put 2.16 V across the shift sources.

## Results

benches/bias.sp through signoff, schematic, with approximated loads: 150 HBT units on vbn (a 1.2 V collector supply), 800 tail units on vbm, the DAC's 255-cell reference diode on idac, the shift sources and tails of 17 converters on vshift, and the rx_term capacitor and 5 uA of CTLE base current on vcm.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| unit HBT current (uA) | 247.2 | 242.2 | 243.6 | 249.2 |
| unit NMOS current at 0.3 V (uA) | 50.1 | 48.9 | 48.7 | 51.0 |
| vbn (V) | 1.018 | 0.970 | 1.096 | 1.050 |
| vbm (V) | 0.488 | 0.524 | 0.552 | 0.452 |
| VCC - vcm (V) | 0.409 | 0.386 | 0.389 | 0.432 |
| vshift (V) | 0.619 | 0.660 | 0.586 | 0.584 |
| replica mid-level (V) | 0.853 | 0.850 | 0.849 | 0.853 |
| VCC current, IREF excluded (uA) | 1109 | 1137 | 1021 | 1143 |
| VDD current (uA) | 261 | 254 | 246 | 274 |

With IREF the cell draws about 1.2 mA from VCC at typ against the 1.5 mA budget, and 0.26 mA from VDD for the ready checks.

These figures are from the cml2cmos shift sources of 1 um length. With the 2 um sources of cml2cmos-shift-range.md, hand runs of a copy of this bench with its vshift load changed to match gave vshift 0.747 V at typ and 0.659 V at slow_cold, the same replica mid-level within 1 mV and the same VCC current. The bench itself now loads vshift with the 2 um devices; the other corners have not been run since.

The same bench brings both supplies and IREF up together in 1 ns, and then VCC and IREF in 10 us followed by VDD in 10 us. It prints when ready rises and how far each net is from its final value at that moment.

| Power-up | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 1 ns, ready rises at (ns) | 189 | 212 | 339 | 176 |
| 1 ns, vbm error (mV) | -4.4 | -6.8 | 0.0 | -2.8 |
| 1 ns, vshift error (mV) | +0.4 | +1.4 | +25.0 | +0.1 |
| 1 ns, replica mid-level error (mV) | -1.1 | -3.4 | -78.8 | -0.4 |
| 10 us each, ready rises at (us) | 16.23 | 17.01 | 17.22 | 15.43 |
| 10 us each, VDD at that moment (V) | 0.75 | 0.80 | 0.82 | 0.68 |

vbn and vcm are within 0.2 mV of their final values at every entry, and no run shows a second rise. In the 10 us runs every net is within 0.2 mV of its final value when ready rises, because VDD only starts once the bias block has settled.

The 1 ns ramp at slow_cold is a miss (with the 2 um shift sources: ready at 345 ns, vshift 34 mV high and the mid-level 81 mV low at that moment). The reference loop is still settling when ready rises (vref passes the 0.73 V of the reference check at about 0.3 us and reaches 0.85 V at about 0.5 us), and the shift loop follows vref, so the replica mid-level is 79 mV low and vshift 25 mV high at that moment. That mid-level is outside the 0.8 to 0.9 V the cml2cmos needs. A threshold taken from VDD cannot be tighter, because VDD moves 5 % either way on its own. With the supply order of the datasheet it does not arise, since VDD comes up after the bias block has settled, but ready alone does not prove the reference loop settled after a fast VCC step.
