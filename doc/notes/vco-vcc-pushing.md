# Oscillator frequency follows VCC

## What fails
The reference of the cross-coupled tails is fed from VCC through 1.87 kohm (xr9 in vco_core),
so the regeneration current, and with it the ring, follows VCC. A run of the clocking parent
at typ gave 5.034 GHz at VCC = 2.49 V and 4.966 GHz at 2.51 V (band 13, fine 103), about
-680 ppm/mV. The model bench measures the pushing at every corner on its own oscillator point
(osc_pushing_ppm_mv, -452 at slow_hot and -856 at fast_cold in the whole CI run of fdab4ff).

A vco bench with pushing points (every VCC node moved by 10 mV either way at the centre band's
mid code, and a bias replica copying the bias block's PMOS mirror on VCC) printed -666 (typ),
-513 (slow_hot), -580 (slow_cold) and -869 (fast_cold) ppm/mV in hand runs of this core. In the
whole CI run of fdab4ff that bench lost its operating point at typ (band 31, fine 255) and a
measure at slow_cold with this core, so the vco bench is back to its earlier form and the
vcc_pushing row has no figure yet.

## What was tried
The reference was fed from one vbn unit (npn13G2 Nx=1 with 800 ohm) through a 3:1 sg13_hv PMOS
mirror on VCC, and the DAC's long cells copied a diode of 256 identical cells fed from one vbm
unit through an sg13_lv PMOS mirror on VDD. In the vco bench every row held at all four corners:
pushing -21.9, -16.6, -44.7 and -27.4 ppm/mV, fine reach 3.11 to 4.92 % (3.16 / 3.11 % at
slow_hot against 2.64 / 2.61 % before), low 3.14 to 4.37 GHz, high 6.29 to 8.58 GHz, no gap.
The model bench with that ring met ber_estimate and jitter_tolerance at typ (1e-45, 0.3 UIpp).

## Why it is not in the slice
In the slice the same change failed three ways:
1. The lane's operating points of the clocking parent with its loads found no solution at
   slow_hot and slow_cold with any of the three solver settings, nor with start values on the
   mirror and itune (the vco bench needed those start values and gmin = 1e-11 S too).
2. The stress bench's operating run at 2.625 V put the new reference unit at 2.3 V Vce and both
   cross tails at 2.0 to 2.2 V for the whole run at -40 and 105 C, at every process corner: the
   reference branch did not come up from the bench's start.
3. At typ the lane sampled 0.28 UI early on average with 11 errors in 320 bits (before: 0.07 UI,
   0 errors). The cross tails now follow vbn, which carries the data path's ripple, so the ring's
   data-dependent wander grew.
The core and DAC went back to the resistor-fed reference, and T1 stays open. A next attempt
needs a filtered oscillator bias line of its own, Vce relief on the reference unit, and a start
path for the mirror.

## Runs
`signoff sim signoff/teal.toml vco --corner X` and `... model --corner typ` on the tried core;
the whole CI run of commit 0df2f51 (stress, lane at slow_hot and slow_cold); `signoff sim
signoff/teal.toml lane --corner typ` on a copy of that tree before the bias ready change.
