# stress: cmos_clkdiv keeper nodes pumped past the rails

## What failed
Once the input delay of cmos_demux4 no longer set lv_overstress, cmos_clkdiv came next. In hand runs of the CMOS deserialiser bench at ff, -40 C, VDD = 1.26 V and VCC = 2.625 V (schematic with wire-load estimates, one run of 30 ns), the inner nodes of its clocked keepers sat 0.16 to 0.18 V beyond a rail for nanoseconds, and the master and slave nodes of the flops moved up to 0.08 V past a rail at each clock edge. At VDD = 1.26 V only 60 mV of overshoot is allowed.

## Cause
A clocked keeper is a data device and a clock device in series. Their common node is isolated whenever both are off, and the edge that turns the last one off leaves its channel charge there, outside the rail, with nothing at -40 C to leak it back. The storage nodes took the same kind of kick from the 0.3 µm pass gates, whose clocks (`ck`, `ckn`, `q2n`, `q2p`) have the sharpest edges in the CMOS part.

Three cheaper fixes failed on the way:
- A MIM on each keeper's inner node held the kick down at fast_cold, but at typ and -40 C the charge it stored was shared onto the master node when the clock device turned on, and the divider stopped dividing.
- Weak keepers that are always on fought each other through the open master pass gate, because the master read the slave's storage node, and ck2 toggled at the clock rate.
- With minimum feedback inverters and a MIM on every node of the divider flops, the toggle loop of the ck2 flop (slave, nand, feedback inverter, master) no longer settled in half a period at slow_cold, and ck2 ran at a quarter of `ck`.

## Fix
Every flop now holds through a feedback inverter and a pass gate on the opposite clock, the usual transmission-gate flop, so no node floats between two off devices. The master of each divider flop reads the slave through its feedback inverter (`div2_fs`, `div4_fs`, 0.3/0.6 µm), a driven node that is fast enough for the toggle loop. All pass gates are minimum (0.15 µm for both devices). The storage nodes, the master feedback outputs and `q2p` carry MIMs of 1.14 to 2.0 µm side, the largest on the synchroniser nodes, which hold still in operation and cost no power, and on `sync1_mb` and `sync2_mb`, which take the edge of `rst` directly. The input buffer is smaller (0.5/1.0 µm and 0.3/0.6 µm), the `q2n` and `q2p` inverters are 0.3/0.6 µm, and the middle stages of the ck4 and lane_clk trunks are 1.5/3 µm, which softens the edges the flops and the demux pass gates see. The ck2 trunk is unchanged.

The transistor count stays at 110 (each clocked keeper of four devices became an inverter and a pass gate), and the cell has 17 MIMs, each with its top plate on vss as in cmos_demux4 (see the note on the CMOS deserialiser with no operating point at slow_cold).

## Result
The stress runs are in the note on cmos_demux4 nodes pumped past the rails (typ and fast_cold). The largest cmos_clkdiv figure there is 1.276 V at typ and -40 C, on the reset synchroniser: the 50 ps fall of `rst` in the operating run kicks `sync1_mb` below ground before its nor pulls it up. At fast_cold a demux sets the figure. In the CMOS deserialiser bench the divider runs and every bit is captured at typ, slow_cold and fast_cold, and its current is given in the CMOS deserialiser note. slow_hot was not run.
