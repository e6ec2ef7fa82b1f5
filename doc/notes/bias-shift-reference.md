# bias: shifted mid-level low at the slow corners, then overstress while VDD ramps

## What failed
The first shift loop took its 0.85 V target from a VDD divider. At the slow corners (VDD 1.14 V) the target is 0.807 V, and the cml2cmos bench measured a mid-level of 0.778 to 0.788 V against the 0.8 to 0.9 V row. After we moved the target to a bandgap, the power-up run showed the replica node at 1.44 V (ss, -40 C) while VDD was between 0.5 and 1 V, past the 1.32 V rule for sg13_lv devices.

## Cause
The divider follows VDD by 5 %. With the bandgap target the loop amplifier, still on VDD, starves while VDD is low. The shift sources then stay off and the shifted nodes float up to the follower level less the clamp voltage, which was one PMOS threshold above VDD.

## Fix
The target is now 0.843 of a cascoded npn13G2 bandgap (1.01 V, flat to about 10 mV over the four corners). The loop amplifier runs on a 1.2 V rail taken from the bandgap output follower through 10 kohm, so vshift is held by VCC alone and the shifted nodes stay near 0.85 V with VDD off. The PMOS clamps on the shifted nodes were removed. They are no longer needed, and their wells sat on the shifted node, a junction that VDD forward-biased by up to 0.5 V in normal operation.

## Run
benches/cml2cmos.sp by hand at the four corners, and the power-up deck at VCC 2.625 V on tt, ss and ff at -40 and 105 C. After the fix the largest sg13_lv terminal voltage in that deck is 1.26 V (VDD itself).
