# Lane start-up in ngspice

The first whole-slice runs never got past their operating point. With the real bias block the
gmin and source stepping failed and the transient operating point ran for over a quarter of an
hour without an answer. Starting from zero with ramped supplies (no operating point) avoided the
solver problem, but the bias block then took microseconds to come up, because its loops are slow
on purpose (5 pF on vbn and the 250 ns reference pole), and a lane run lasts tens of
nanoseconds. An `.ic` of the bias nets with `uic` failed too, at the first time point, because
the VBIC internal nodes of the bias transistors started at zero.

The fix is in the lane script. The supplies ramp from zero in 1 ns, and for the first 2 ns bench
switches hold the slow nodes of the slice, scaled with VCC as it ramps: every net of the bias
block, every HBT thermal node, and every net of the clocking parent at its operating point at
the run's codes. The clocking parent's operating point is solved with its real clock loads and
with the bias nets as sources, because it does not converge with the bias block in the same
deck. The first run (the settle run) starts from the bias block's loaded operating point and
gives the settled values that every later run holds (doc/notes/lane-oscillator-settling.md).
The transmitter's 1 nF coupling capacitors are held at the receiver's common mode the same
way, which avoids a 100 ns common-mode settle. The switches open at 2 ns. From then on the
slice runs on its own devices, and the figures are taken only after 6 ns. A transient has no
device noise, so a symmetric ring never starts by itself: a 5 fC current pulse into one ring
node at 2.5 ns stands in for the noise that starts it in silicon.

The switches first opened at 3 ns. Opening them at 2 ns, a nanosecond after the supplies
reach their values, gave the same lane figures at slow_cold and fast_cold (doc/notes/ci-time.md)
and takes a nanosecond off every whole-slice run.

The stress bench does not use the switches, because its power-up is the thing under test.
