# bias: ready rose before the bias nets were in place

## What failed
The first versions of the ready checks were run through benches/bias.sp at the four corners with both supplies ramping in 1 ns, and with both ramping together in 10 us.

1. At typ ready rose at 100 ns with vcm still 120 mV from its final value, and vbm 57 mV low.
2. At fast_cold ready pulsed high for a moment at 0.6 ns, during the supply ramp, and rose for good at 150 ns.
3. At slow_cold ready rose at 180 ns while vref was still at 0.60 V on its way to 0.85 V, with vshift 68 mV high.
4. With both supplies ramping together in 10 us, ready rose when VCC was 1.81 V (typ).

## Cause
1. The vcm divider (3 k, 5 k and 42 k) with its 5 pF and the rx_term capacitor has a time constant of 45 to 75 ns, longer than anything the checks sensed. The vbm check was also too loose, because its tail copy sits at a higher drain voltage than the replica and carries more current.
2. Every check node starts at 0 V, which reads as passed, until its reference current comes up.
3. The first reference check only asked vref to turn an NMOS on, which it does at about 0.6 V.
4. Below about 2 V of VCC the bandgap is out of regulation and every check compares against a low vref, while the comparators on a low VDD no longer work.

## Fix
1. The divider is four times lower in impedance (200 uA), so vcm settles in about 20 ns. The vbm check threshold is 50 uA against the unit's 50 uA at 0.3 V.
2. The NOR is pulled up by 10 uA into 0.4 pF, so the checks must hold for about 25 ns.
3. vref is compared with 0.64 of VDD. This moved the rise to 339 ns, but the reference loop still lags it there (bias-design.md, Results).
4. A VCC check compares 0.378 of VCC with vref. This does not help when VDD is low as well (with both ramping together ready still rose at VCC = 1.94 V), so the supply order (VCC first, then VDD) is part of the datasheet, and the bench's slow run follows it.

## Run
benches/bias.sp at typ, slow_hot, slow_cold and fast_cold after each step. The figures after the fix are in bias-design.md.
