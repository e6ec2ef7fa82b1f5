# CMOS deserialiser: no operating point at slow_cold with MIMs on signal nodes

## What failed
With the MIMs added against overstress, the CMOS deserialiser bench found no operating point at slow_cold (ss, 1.14 V, -40 C, wcs). Gmin stepping, source stepping and the transient operating point all failed, every node of the deck went to NaN, and each of the eleven runs gave 24 errors with no current figure. The same deck with the cells before the fix converged, and typ and fast_cold converged with the fix.

## Cause
The kit's cap_cmim is a 55 mΩ resistor from the PLUS pin to an inner node, and the capacitor from there to MINUS. We had every MIM with PLUS on the signal node, so each one hung an inner node on an 18 S conductance from a delay or latch node of the cell. A cmos_demux4 alone at slow_cold, with its clocks and data at DC, failed the same way. There, a plain 55 mΩ resistor and capacitor in series in place of each MIM failed too, while plain capacitors converged. No single MIM was the cause. The three on the delay chain alone failed, two of them passed or failed depending on which two, and in the whole deck removing any one group of MIMs did not help. So the failure is numerical and not a state of the circuit.

## Fix
Every MIM in cmos_demux4 and cmos_clkdiv now has PLUS on vss and MINUS on the node, so the resistor's inner node sits next to ground. The model is the same resistor and capacitor in series, so the waveforms do not change. The bottom plate, now on the signal node, adds some parasitic capacitance to substrate that the schematic does not model. It only adds load to nodes that were given a MIM for load, and it will show in the extracted delay of the input chain.

With this orientation the slow_cold deck converges (dynamic gmin stepping) and the deserialiser results are those in the CMOS deserialiser note.
