# Lane runs stall in the clock converter

In the first whole-lane runs the time step collapsed to 1e-23 s in the clock cml2cmos
(xdes.xcvck), at the npn13G2 that pulls its shifted node down (xqpn), after ngspice reported a
NaN in the HBT self-heating temperature. At typ it happened 1.3 ns into the supply ramp; with
10 Gohm shunts on every node (`rshunt=1e10`) the same run went on to 13.1 ns at typ and failed
there, and at fast_cold the idle run failed the same way. Gear integration failed sooner
(3.6 ns). The sixteen data converters, which have the same devices, never stalled, so the
clock converter's input (a cml_div2 output at 1.25 GHz) is the likely difference.

The cause is not found yet. The next step is a deck with the clock path alone (cml_div2,
clk_buf, cml2cmos and the bias block held as in the lane) to see the node voltages of xqpn at
the failing step, and whether its collector is driven below its emitter.
