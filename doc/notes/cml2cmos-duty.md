# cml2cmos: duty cycle at slow_hot and tail room at slow_cold

## What failed
With a current-mirror load on the NMOS pair, benches/cml2cmos.sp gave a duty cycle of 38.6 % at slow_hot (rise delay 515 ps, fall delay 334 ps). An earlier version with a 4u/0.13u pair gave 0.07 to 0.15 V of tail room at slow_cold.

## Cause
The mirror output rises only as fast as the mirror turns on and falls as fast as it turns off, and at slow_hot the short-channel mirror had little output resistance, so o1 crawled through the inverter threshold on one edge. The 0.13 um pair has a higher threshold than longer devices in this kit (0.57 V against 0.48 V at 37 uA, ss, -40 C).

## Fix
Both halves of the pair now have PMOS diode loads. One half is mirrored straight onto o1 and the other through an NMOS mirror, so o1 sees equal drive on both edges. The pair is 8u/0.25u. The tail was cut to half the shift current (about 40 uA at typ) so the VDD side stays within 0.1 mA at typ.

## Run
benches/cml2cmos.sp through signoff at the four corners: duty 49.8 to 51.3 %, tail room 0.38 to 0.45 V.
