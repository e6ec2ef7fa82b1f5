# cmos_demux4 sampled on the data edge

The first cut of cmos_demux4 fed `d` to its sampling flops through two inverters, and cmos_clkdiv took its ck2 trunk from a fourth inverter behind the divider flop. In the first nominal run of the CMOS deserialiser bench at typical (stand-in converter inverters), `ck2` reached its pin 430 ps after the falling edge of `ck`, and the local clock inverters added about 60 ps more. The sampling edge therefore landed about 800 ps after the data edge at the flop, on the next transition rather than in the middle of the bit.

The fall of `ck` is the right edge, but its path through the divider is long and varies with the corner. We shortened it by one inverter (the ck2 trunk now starts at the divider flop, and the `ck` pin is the flop's complement clock) and gave `d` a delay chain of the same kind of gates inside each cmos_demux4, so the two paths track. With four stacked stages in the chain, the same bench put the sampling edge 398 to 441 ps after the data edge at all four corners (stand-in converters). In the bisection at typical, still with the stand-in converters, the data could then move 300 to 310 ps later but 400 to 480 ps earlier, so one stacked stage became a plain inverter (about 60 ps less delay) to move the sample towards the middle of the window.

The chain first had three stacked stages and an odd number of inversions, which inverted every output. The bench flagged it as 24 errors in 24 bits, and an extra inverter restored the polarity.
