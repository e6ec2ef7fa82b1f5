# bias

The bias cell turns the bench reference current into every bias net of the slice. IREF (100 uA, flowing into the iref pin from VCC) lands on an sg13_hv_nmos diode, so the pin sits at 1.4 to 1.8 V and the source needs at least 0.6 V of compliance. Two hv NMOS copies of it sink 100 uA from an sg13_hv_pmos diode on VCC and 20 uA for the bandgap amplifier. The PMOS mirror then sources 250 uA into the vbn replica and 100 uA into the vbm replica. The PMOS devices are 2 um long because their drains sit at very different voltages.

Everything in the cell runs from VCC and IREF. Nothing depends on VDD, so vbn, vbm and vshift are already in place when VCC comes up before VDD. The vdd port is kept for the port order but is not used inside the cell.

## Outputs

| Port | Load | How it is made |
|---|---|---|
| vbn | bases of 60 to 120 HBT unit sources | replica unit (npn13G2 Nx=1, 800 ohm rppd) fed with 250 uA, an npn beta helper drives the net, 5 pF MIM |
| vbm | gates of sg13_lv NMOS tails, vco_dac ibias | 100 uA into two unit NMOS with 2 kohm between gate and drain, 2 pF MIM |
| vcm | rx_term centre tap | rppd divider 3k, 5k, 42k from VCC, 5 pF MIM |
| vshift | gates of the cml2cmos shift sources and tails | replica loop, 2 pF MIM |

The vbn loop is a classic beta helper. The replica collector pulls the helper base (node vc) down until the replica takes exactly the 250 uA the PMOS supplies, so the unit current is set by IREF and a 2.5:1 PMOS ratio, not by Vbe or the rppd corner. A diode-connected npn sits between vc and the replica collector, which keeps the replica Vce near one Vbe even while VCC ramps and the replica is still off. The 2 pF on vc is the dominant pole. The helper carries the 100 uA pull-down plus the base current of every unit, and its 1.5 kohm collector resistor keeps it under 1.6 V Vce at 105 C.

For vbm we want the replica drain near 0.3 V, like the tails it copies. The 2 kohm resistor between gate and drain drops 0.2 V, so the replica drain sits 0.2 V below Vgs (0.25 to 0.35 V over the corners).

## Shift loop

The loop holds the cml2cmos shifted mid-level at 0.85 V. A replica of one cml2cmos half (follower, 2.5 kohm, vbn pull-down, 3.7 kohm, NMOS shift source) has its follower base at the vmid tap of the vcm divider, VCC - 0.15 V, which is the mid-level of a data-level CML output. A five-transistor NMOS amplifier compares the replica node rs with vref and drives vshift. The same vshift drives every cml2cmos, so each converter carries the replica current and sits at the replica level.

vref is 0.843 of a bandgap. The core is one npn13G2 against eight separate instances with 2.69 kohm and 6.5 kohm, giving 20 uA a side and 1.01 V at the output. Its collectors are cascoded by npn13G2 devices whose bases sit on the vbn helper node, which keeps the core below 1.6 V Vce and out of saturation at any current. An npn pair with a 50 kohm load and a 5 pF pole compares the two collectors and drives the output follower. The shift amplifier runs from a 1.2 V rail 10 kohm above the bandgap output, so it works whether VDD is up or not.

## Results

benches/bias.sp through signoff (`signoff sim build/work/bias/bias.toml bias`), schematic. The vbn load is one measured unit plus 90 more on a 1.2 V collector supply.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| unit HBT current (uA) | 247.7 | 243.1 | 243.9 | 249.7 |
| unit NMOS current at 0.3 V (uA) | 50.1 | 48.9 | 48.7 | 51.0 |
| vbn (V) | 1.018 | 0.971 | 1.096 | 1.051 |
| vbm (V) | 0.488 | 0.524 | 0.552 | 0.452 |
| VCC - vcm (V) | 0.404 | 0.384 | 0.384 | 0.425 |
| vshift (V) | 0.619 | 0.660 | 0.586 | 0.585 |
| replica mid-level (V) | 0.852 | 0.849 | 0.849 | 0.852 |
| VCC current, IREF excluded (uA) | 891 | 911 | 827 | 908 |

With IREF the cell draws about 1.0 mA from VCC at typ against the 1.5 mA budget, and nothing from VDD.

The same bench run by hand at VCC 2.625 V gives 248.8 and 248.6 uA per HBT unit (tt, -40 and 105 C), 246.9 uA (ss, 105 C) and 249.7 uA (ff, -40 C). The replica mid-level rises to 0.857 to 0.871 V there, because the bandgap amplifier offset moves with VCC (about 70 mV per volt at vref).

## Power-up

A hand deck in the run folder ramps VCC to 2.625 V in 1 us with VDD at 0, then ramps VDD to 1.26 V, with bias, one cml2cmos and a unit source, under `.option warn=1`. It was run on tt, ss and ff at -40 and 105 C. No npn13G2 was reported past its SOA, and the largest voltage between two terminals of any sg13_lv device in bias and cml2cmos was 1.26 V, which is VDD itself.
