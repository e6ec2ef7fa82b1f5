# Oscillator still settling during the idle run

In the whole CI run of the lane at slow_hot the idle run measured a period spread of 4.5 %
over its 52 periods, and the sampling instant then slid 5.2 UI through the PRBS run, so 96 of
288 bits were wrong and the eye at the sampling instants was closed. A hand run at typ showed
the same: after the start-up switches open at 3 ns the period moved from 203.8 ps to 201.1 ps
by 7.8 ns and was still moving. A run of the clocking parent alone, started from a ramp, only
became steady (180.4 ps ± 0.1 ps) about 20 ns in.

The switches hold the clocking nets at the operating point, where the ring sits balanced. Once
it oscillates, the average levels of its slow nodes (the fine DAC's cascode and the
cross-coupled reference) move to new values, and they take tens of nanoseconds to get there.
Not fixed yet. Two ways are open: hold those nodes at their averages over a settled run of the
clocking parent, or start the idle window later, which costs about half a minute of CPU for
every extra nanosecond of the whole slice.
