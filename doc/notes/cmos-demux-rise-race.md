# cmos_demux4 rise latch racing the windows

The first cut of the dynamic cmos_demux4 (80 transistors) fed bit0 and bit2 straight from the output of the rise latch. The rise latch opens on the fall of ck2 through ck2b, one gate after the pin, while the windows that close bit0 and bit2 on that same edge fall two gates after the pin (the nand and its inverter). In the first nominal run of the CMOS deserialiser bench at typical, with waveforms saved, rise_x moved only 6 ps after a window crossed mid-supply. No bit was wrong, but the hold of those two latches rested on a few picoseconds that no corner could be trusted to keep.

We put an inverter (rise_b) between the rise latch and the two window latches. It moves the change 32 ps past the close at typical, and it also sets the polarity of bit2, so the polarity inverter behind bit2 moved to the bit0 path (hold0_b). The cell grew to 82 transistors.

The same run put the window close 488 ps after the data edge at the latch and 294 ps before the next one, about 100 ps late, because its delay chain (an inverter, a stacked pair, a stack of three and an inverter, all at 0.13 µm) was shorter than that of the static cell. We set the delay with longer channels in the stacked stages instead of adding devices: 0.18 µm gave 394 and 390 ps in the nominal run, but the bisection (hand runs of the same bench) then found 280 ps of setup against 440 ps of hold at typical and 240 against 420 ps at slow_hot. With 0.15 µm the two margins lie within 40 ps of each other at every corner.
