# Oscillator map window too short at slow_cold

The lane's band search measures each point over six rising crossings after 2.2 ns of a 3.5 ns
run. At slow_cold band 23 oscillates near 4.2 GHz, so the sixth crossing falls after the end of
the run, the measure failed and the lane stopped before its idle run. The run must be long
enough for six periods at the lowest frequency the bisection can visit (3.3 GHz at fast_cold),
so it needs 4.5 ns.

The map run now lasts 4.4 ns and takes five periods after 2.2 ns, which fits down to
2.8 GHz. A point that still fails is taken again at the next fine code, and only two failures
in a row stop the bench.
