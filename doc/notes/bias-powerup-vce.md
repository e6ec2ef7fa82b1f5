# bias: HBT Vce past 1.6 V at power-up and at 105 C

## What failed
The power-up run (VCC ramped to 2.625 V in 1 us with VDD held at 0, then VDD ramped) flagged the vbn replica transistor with |Vce| up to 1.64 V at -40 C, tt. At 105 C the beta helper that drives vbn sat at 1.68 V in steady state, and once the bandgap was added its output follower sat at 1.60 V at -40 C.

## Cause
While VCC ramps, the replica carries almost no current until vbn reaches one Vbe plus 0.2 V, so the PMOS source pulls its collector up to VCC. The 2 kohm collector resistor we had drops nothing at that current. The helper and the bandgap follower had their collectors on VCC with their emitters near 1 V, which leaves VCC minus 1 V across them when Vbe is smallest.

## Fix
The replica collector now hangs one diode-connected npn13G2 below the helper base, so its Vce stays near one Vbe whatever the current. The helper has a 1.5 kohm collector resistor and the bandgap follower a 5 kohm one, which take 0.3 to 0.4 V at their normal currents.

## Run
Hand runs of the power-up deck in the bias run folder at VCC 2.625 V, -40 and 105 C, on tt, ss and ff, with `.option warn=1`. Before the fix there were 9 to 50 SOA reports a run, after it none.
