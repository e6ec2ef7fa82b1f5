# Oscillator frequency followed VCC

## What failed

The reference of the cross-coupled tails was fed from VCC through 1.87 kohm (xr9), so the regeneration current, and with it the ring, followed VCC. A run of the clocking parent at typ gave 5.034 GHz at VCC = 2.49 V and 4.966 GHz at 2.51 V (band 13, fine 103), about -680 ppm/mV, or 2.4 fine codes per mV. The 5 % supply tolerance was worth 2.4 times the whole DAC (design review T1).

## Fix

The reference current now comes from one vbn unit (npn13G2 Nx=1 with 800 ohm, as the bias block's unit) through a 3:1 sg13_hv_pmos mirror on VCC into the same Nx=3 reference diode. The ring therefore follows IREF, the unit's ratio and the mirror's ratio, not VCC, the rppd corner or Vbe. The unit's branch adds 0.25 mA, so the core takes 4.0 mA at typ against its 4 mA budget, and the clocking parent 8.90 to 9.01 mA from VCC at typ against 8.81 to 8.91 mA before.

The mirror is sg13_hv because its drains sit 1.2 to 1.7 V below VCC, where an sg13_lv device would be overstressed. Operating points of the clocking parent at VCC = 2.625 V put the unit's Vce at 1.18 V (tt, 105 C) and 1.26 V (fast_cold), below the 1.6 V limit. At ff, 105 C and 2.625 V that hand deck found no operating point, so that case is not checked. This is the same deviation from sg13_lv bias that the bias block already makes (design review T9).

With a fixed reference the corners no longer pull the map together. The reach of the fine code then depended mostly on the DAC, whose long cells sat straight on vbm and ran from -14 % to +18 % of typical over the corners. The cells now copy a diode of 256 identical cells fed with one vbm unit's current through an sg13_lv PMOS mirror on VDD. The full scale with itune at 1.05 V is 52.7 uA at typ, 48.4 uA at slow_hot, 48.7 uA at slow_cold and 57.1 uA at fast_cold (operating points of the DAC with the bias block). This costs 0.1 mA from VDD, inside the DAC's 1 mA.

## Bench

The vco bench runs the centre mid-code point again with every VCC node 10 mV down and 10 mV up, ten periods from 2.5 ns on a 2 ps step, and prints vcc_pushing_ppm_mv = (f(+10 mV) - f(-10 mV)) / f / 20 mV, with f from the map.

The pushing figure is only as good as the bias nets behind it. The bias block makes vbn and vbm from IREF through sg13_hv mirrors on VCC, so its unit currents rise with VCC by tens of ppm/mV, while the bench's old replica held them fixed with ideal currents. The bench replica now copies the block's PMOS mirror, its unit devices at the same drain voltages and its vbm replica. Two parts could not be copied. With the bias block itself, with its hv NMOS input mirror or with its beta helper in the deck, the operating point failed, so IREF is drawn straight from the PMOS diode and each net is buffered by a VCVS. The replica's HBTs keep self-heating on, because with it off, as in the block, the operating point failed at band 0, fine 255 (typ). The deck also sets start values on the core's reference mirror, without which the operating point failed at slow_cold, and runs with gmin at 1e-11 S, because with the default 1e-12 S single points still failed at typ and fast_cold. The replica's vbm follows VCC as the block's does. Its vbn unit follows it less at three corners and more at slow_cold, because the hv NMOS copy's own slope is missing.

| Corner | bias block unit current (ppm/mV) | bench replica (ppm/mV) |
|---|---|---|
| typ | 39 | 20 |
| slow_hot | 96 | 40 |
| slow_cold | 148 | 185 |
| fast_cold | 27 | 12 |

These come from operating points of the bias block and of the replica side by side at VCC ± 10 mV, with 31 units of load on vbn.

## Results

Schematic with wire-load estimates, `signoff sim signoff/teal.toml vco --corner X` on the final deck. A corner took 4.6 (typ), 5.4 (slow_hot), 4.9 (slow_cold) and 6.0 (fast_cold) CPU minutes, with other runs sharing the machine. The figures before are from the CI run of 66d708f quoted in the README. The pushing before comes from hand runs of the old core and DAC in the bench's circuit at band 14, mid code, with an earlier form of the replica that still had the block's beta helper (typ 17, slow_hot 30, slow_cold 130, fast_cold 12 ppm/mV of unit current).

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| vco_low (GHz), before / after | 3.609 / 3.804 | 3.625 / 3.324 | 3.743 / 3.140 | 3.338 / 4.368 |
| vco_high (GHz) | 6.977 / 7.362 | 6.718 / 6.290 | 7.497 / 6.374 | 6.730 / 8.584 |
| vco_gap (MHz) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vco_iq_phase (deg) | 85.3 / 85.0 | 83.8 / 83.7 | 85.0 / 84.9 | 86.5 / 86.4 |
| vco_start (ns) | 0.63 / 0.70 | 1.53 / 1.25 | 0.71 / 0.65 | 0.36 / 0.46 |
| vco_fine_up (%) | 3.51 / 3.96 | 2.64 / 3.16 | 4.48 / 3.90 | 4.75 / 4.92 |
| vco_fine_down (%) | 3.45 / 3.84 | 2.61 / 3.11 | 4.33 / 3.79 | 4.67 / 4.71 |
| vcc_pushing (ppm/mV) | -666 / -21.9 | -513 / -16.6 | -580 / -44.7 | -869 / -27.4 |
| fine LSB at mid code (ppm) | 273 / 306 | 206 / 246 | 345 / 302 | 369 / 378 |

The LSB is the reach up and down from mid code over 255 codes. It spans 246 to 378 ppm over the corners against 206 to 369 before, so it still misses the plan's 300 ppm at typ, slow_cold and fast_cold. Per uA of DAC current the ring moves 1,300 ppm at slow_hot and 1,690 ppm at fast_cold, and the DAC's full scale adds a factor of 1.18 between the same corners. A smaller full scale would bring typ under 300 ppm but leave slow_hot at about 3.0 % of reach, so we kept the margin on the reach rows.

Hand runs at slow_cold (band 8, mid code, VCC ± 10 mV) split what is left. With the old ideal-current replica, so that vbn and vbm stay fixed, the core gives -21.2 ppm/mV. With an ideal 735 uA in place of the PMOS mirror it gives -3.2 ppm/mV, so most of the core's share comes with the mirror. Mirror devices of twice the length (l = 4 um at twice the width) gave -19.2 ppm/mV, so channel-length modulation is not the main part, and we kept l = 2 um rather than spend four times the gate area. The rest of the bench figure comes from the replica's unit current, which rises by 185 ppm/mV at slow_cold against the bias block's 148. In the slice the ring should therefore push somewhat less than the bench prints at slow_cold and somewhat more at the other corners.
