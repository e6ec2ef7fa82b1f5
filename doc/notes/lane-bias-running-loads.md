# Lane: bias block solved with its running loads

## What was tried
The settle run's remaining period shift (about 1,000 ppm between calibration and lane runs at
typ and slow_cold) looked like a slow node of the bias block that had not settled after 22 ns.
So we metered the four bias outputs (vbn, vbm, vcm, vshift) with 0 V sources in a copy of
rx_slice, averaged the currents they delivered over the last 2 ns of a shorter settle run
(12 ns after release), and solved the bias block alone with those currents as sinks. That
state was to start every later run in place of the settle run's averages.

## What failed
At typ the solved vbn sat 10.5 mV above the settle run's average (vbm -0.42 mV, vcm -0.54 mV,
vshift -1.06 mV). The ring ran so much slower from that state that the calibration run held
only 64 of the 65 rising clock crossings it needed and the lane stopped. The model bench saw
the same offset in DC: the bias block alone solves vbn 10 to 15 mV higher than the joint
operating point of the bias block with the front end (1.0203 V against 1.0098 V at typ), so
the shift is not a matter of load currents that a current sink can stand in for.

With the bias meters and the group supply meters in one deck, KLU took minutes for the first
nanosecond, which either set of meters alone ran in about 25 s.

## Fix
The settle run's averages of every bias net stay the held state, with the 22 ns settle. The
lane meters only the VCC of its block groups, and only in the lane run itself.

## Runs
`signoff sim signoff/teal.toml lane --corner typ` on a copy of the tree with each change, and
1 ns runs of the settle deck with each set of meters (KLU, 4 ps).
