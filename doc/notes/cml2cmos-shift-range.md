# cml2cmos: mid-level below 0.8 V at ff_wcs_hot

## What failed
At ff_wcs_hot (ff MOS, wcs passives and HBTs, 105 °C, VDD 1.14 V, VCC 2.375 V) the cml2cmos bench gave mid_v = 0.797 V. The replica node rs in bias sat at 0.817 V against a 0.851 V reference, with vshift at 0.571 V.

## Cause
With 4u/1u shift sources, fast and hot, the loop wants vshift near 0.56 V. The amplifier's tail node was at 0.452 V there, so its output device xma had only 0.12 V across it, fell out of saturation and the loop stopped regulating. At fast_cold_vcc_low the loop sat near the same floor, with rs 16 mV low. The converter input also sits about 22 mV below the replica's VCC tap at this corner, because the L2 demux swings further with wcs rppd and fast tails.

A second limit showed up on the way. The amplifier has an open-loop gain of only about 15 (gm 0.32 mS against 20 uS of output conductance at typ, most of it in the 8u/1u input pair). The replica therefore settles away from vref by the distance between vshift and the amplifier's own diode level vd (0.62 to 0.77 V), divided by that gain. Longer or wider input and load devices (16u/2u pair, 16u/1u or 32u/2u loads) moved the offset by 5 mV at most, towards vref at one end of the range and away from it at the other, so we left the amplifier as drawn.

## Fix
The shift sources are 4u/2u in the replica (xmrs) and in the converter (xmsp, xmsn), and the pair tail xmt is 2u/2u. vshift now needs 0.61 to 0.92 V over the ten corners, which keeps xma saturated at the fast end and costs a 15 mV offset at the slow end (slow_hot_vcc_high). A 1.5 um length was tried as well. It gave mid_v = 0.818 V at ff_wcs_hot and 0.874 V at slow_hot_vcc_high, so 2 um centres the ten corners better.

| Corner | vshift, 1 um (V) | rs, 1 um (V) | vshift, 2 um (V) | rs, 2 um (V) | vref (V) | mid_v, 2 um (V) |
|---|---|---|---|---|---|---|
| ff_wcs_hot | 0.571 | 0.817 | 0.718 | 0.848 | 0.851 | 0.826 |
| slow_hot_vcc_high | 0.738 | 0.873 | 0.920 | 0.885 | 0.870 | 0.880 |
| fast_cold_vcc_low | 0.527 | 0.833 | 0.615 | 0.844 | 0.849 | 0.861 |

The rs and vshift figures come from hand runs of the cml2cmos deck with extra measures, and mid_v from the signoff runs listed in cml2cmos-design.md. Both are on the schematic with wire-load estimates.

## Power-up
The longer sources double the gate load on vshift. We ran benches/bias.sp by hand at typ and slow_cold with its vshift load changed to the new geometry (34 shift sources at 4u/2u and 17 tails at 2u/2u), and compared it with the same deck and the old cells.

| Figure | typ, before | typ, after | slow_cold, before | slow_cold, after |
|---|---|---|---|---|
| vshift, settled (V) | 0.619 | 0.747 | 0.586 | 0.659 |
| replica mid-level, settled (V) | 0.853 | 0.861 | 0.849 | 0.853 |
| 1 ns ramp, ready rises at (ns) | 189 | 188 | 339 | 345 |
| 1 ns ramp, vshift error at ready (mV) | +0.4 | +0.2 | +25.0 | +34.0 |
| 1 ns ramp, mid-level error at ready (mV) | -1.1 | -0.6 | -78.8 | -81.3 |
| 1 ns ramp, vshift within 2 mV after (ns) | 135 | 124 | 443 | 457 |
| 10 us ramps, ready rises at (us) | 16.23 | 16.23 | 17.22 | 17.22 |
| 10 us ramps, vshift error at ready (mV) | 0.0 | 0.0 | 0.0 | 0.0 |

ready rises once in every run. With the datasheet's supply order every net is within 0.2 mV when ready rises, as before. The 1 ns ramp at slow_cold stays the miss described in bias-design.md, where the reference loop is still settling when ready rises. benches/bias.sp itself still loads vshift with the 1 um devices.
