# Whole-slice runs stall after a NaN in the HBT self-heating

Every npn13G2 of the cells and benches is now simulated without self-heating (`selft=0`), for
the reason in the last section. Before that only some cells had it off, as told below.

The first idle runs of the slice at typ and fast_cold stopped with the time step collapsing to
1e-23 s. Just before, ngspice printed that the VBIC temperature-limiting function had received
a NaN. The device named in the stall is only the last npn13G2 in the netlist. With the clock
converter listed first the run got to 10.9 ns and stalled in another converter, and with
self-heating off in the four HBTs of every cml2cmos it stalled at 8.6 ns in a demux latch. The
named devices were in plain forward operation (Vce 1.07 V, Ic 44 µA, 0.02 K of self-heating).
The sparse solver, gear integration, reltol=1e-4 and gmin=1e-10 only moved the stall between
1.3 and 15.8 ns.

No single group of cells causes it. Runs with self-heating on in one group only (CTLE,
samplers and latches, the ring with its buffers and dividers, demux, cml2cmos, bias, DAC) all
completed, and so did several pairs. With it on everywhere except cml2cmos, or in demux,
cml2cmos, bias and the ring together, the run failed. We did not get it into a short deck. The
same message and a time-step failure that goes away with self-heating off are known on the
kit's own issue tracker ("Transient simulation converges on one computer but not on another",
IHP Open PDK), where the advice is `selft=0` on the instances.

## Workaround

Self-heating is off (`selft=0`) in the 19 npn13G2 of bias, the 4 of every cml2cmos, the 30
of every cml_demux and the two followers of every clk_buf. The bias and cml2cmos
devices carry 2.5 to 100 µA at under 1.6 V, except the 250 µA unit replica, so their
self-heating is a few tenths of a kelvin, and about 3 K for the replica (11 kK/W for Nx=1).
With bias and cml2cmos alone off, the idle run at typ ran its whole 30.4 ns, but longer lane
runs still stalled now and then (a lane run at 36.1 of 41.1 ns, a settle run at 24.7 of 25
ns). The 600 demux HBTs were then switched off too, which leaves self-heating in the front end,
the samplers and latches, the clocking parent and the dividers. A demux
latch carries about 0.5 mA, so its devices run about 3 K warm with self-heating, and the
deser bench at typ gave the same margins without it (L1 58.3 ps, L2 119.2 ps, both ways).
The clk_buf followers came off last, for the stress bench's power-up run
(doc/notes/stress-clock-buffer-emitter.md). Each carries 0.75 mA at about 1 V, a few kelvin of
self-heating by our estimate, and without it the deser margins moved by at most 0.1 ps. About
180 instances keep their self-heating.

What it changes, from runs at typ:

| Figure | Self-heating on | Off in bias and cml2cmos |
|---|---|---|
| cml2cmos mid-level | 0.8633 V | 0.8615 V |
| cml2cmos delay | 467.0 ps | 466.1 ps |
| cml2cmos duty | 49.905 % | 49.928 % |
| cml2cmos tail room | 0.4142 V | 0.4131 V |

In the bias block alone (operating point at typ, both ways) vbm and vcm move by less than
0.01 mV and vshift by 0.9 mV, but vbn rises by 2.0 mV, from 1.0184 to 1.0204 V. The unit
replica carries 250 µA, and without its own self-heating it no longer follows the tail units,
which keep theirs, so every vbn tail in the slice runs about 1 % above its design current. The
block benches bias their tails from their own self-heated replicas and do not see this.

## Operating points and the stop time

The same NaN hits single operating points of the clocking parent. At typ, band 15 fine 128
and band 14 fine 255 failed with the sparse solver alone, passed with 10 Gohm shunts
(`rshunt=1e10`) or with gmin=1e-11, and which of these passes changes from code to code. The
lane script therefore tries three solver settings in turn for every operating point, and a map
point that fails with all three is taken at the next fine code. The cml2cmos bench, whose
operating point failed the same way at slow_cold once self-heating was off in its cells, has
the 10 Gohm shunts too; they moved its figures at typ by under 0.01 ps and 0.1 mV.

Whole-slice transients have also collapsed exactly at their stop time (the pulse deck at 7,
7.05 and 7.5 ns, not at 8 ns), after every earlier point was solved. The lane keeps such a run
and says so on its error output. A collapse anywhere else fails the bench.

## Maximum step

Every whole-slice run at typ with a 5 ps maximum step stalled once, and the rerun with 4 ps
passed in every case but fast_cold's lane run. The lane now takes 4 ps from the start and
reruns a stalled run once with 3 ps. A 7 ns run of the settle deck at typ cost about the same
CPU at 4 and 5 ps (KLU; the step is set by the edges, not by the limit), and a 10 ps limit
stalled at 4.4 ns.

## Every HBT without self-heating

ngspice 45 does not keep the devices apart. An npn13G2 with `selft=0` takes the temperature
rise of the self-heated npn13G2 evaluated just before it. A deck of one `selft=0` device at
105 °C gave an emitter at 2.1753 V alone and with a self-heated device listed before it, and
1.9173 V with the self-heated device (6 mA at 2 V) listed after it. In the slice this ran the
bias block about 10 K hot in the joint decks at slow_hot (vbn 0.9438 V against 0.9736 V
alone, and 0.9452 V for the block alone at 135 °C), which explains the 10 mV gap between the
joint and the separate bias operating points, and it broke the front end's operating point at
slow_hot (doc/notes/model-front-slow-hot.md). A mix of settings in one deck is therefore wrong
in either direction, and self-heating everywhere brings the stalls back, so every instance has
`selft=0`. `tests/test_cells.py` holds the cells and benches to that.

What is left out is the junction's own rise above the ambient corner temperature. In the load
operating points of the lane at typ, slow_cold and fast_cold the largest rises were 12.0 to
12.7 K in the first CTLE stage and 9.6 to 10.5 K in the retiming latches; most devices run a
few kelvin warm. The corners reach 105 °C ambient, and the datasheet states the junction rise
separately.

What it changed, from `signoff sim` runs on the same tree with and without the change:

| Figure | Mixed settings | Every HBT off |
|---|---|---|
| vco low / high at typ (GHz) | 3.611 / 6.985 | 3.607 / 6.988 |
| vco fine reach up / down at typ (%) | 3.52 / 3.42 | 3.56 / 3.49 |
| cml2cmos at slow_hot: mid, tail room, duty, delay | no operating point | 0.854 V, 0.356 V, 49.87 %, 512.1 ps |
| model front end at slow_hot | no operating point | converged (eye_pd 255.2 mV) |
