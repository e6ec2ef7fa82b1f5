# stress: power-up at 105 °C stalls during the VCC ramp

## What failed
In the whole run of a6d5057 the stress bench's power-up run at 105 °C (slow_hot and slow_cold
at VCC = 2.625 V) found no solver setting that completed it. The run stops on a time step too
small at 0.666 to 0.69 µs, with VCC at about 1.75 to 1.8 V, after ngspice's VBIC NaN message.

## What we found
Not mended. Hand runs of the slow_hot power-up deck at 105 °C on d4acd2d, sparse solver, gear,
10 Gohm shunts:

| Deck | Result |
|---|---|
| as the bench writes it, 10 ns maximum step | stalls at 0.681 µs |
| the same with a 1 ns maximum step | stalls at 0.666 µs |
| every npn13G2 with self-heating on | stalls at 0.680 µs |
| every npn13G2 with self-heating off | stalls at 0.691 µs, no NaN message |
| bias block alone | completes, vbn 0.9777 V, ready high |
| bias, rx_term and the CTLE stage | completes |
| bias, clocking parent, sampler, cml_latch and cml_div2 | completes |
| the same with clk_buf, both cml2cmos, cmos_clkdiv and cmos_demux4 | completes |
| bias, clocking parent, sampler, cml_latch, cml_div2, clk_buf and cml_demux | stalls at 0.686 µs |
| the same without sampler and cml_latch, demux data inputs on 1 kohm to VCC | completes |
| the same without cml_div2 and clk_buf, demux clock inputs on 1 kohm to VCC | completes |
| bias, clk_buf and cml_demux with their inputs on 1 kohm to VCC | completes |
| the whole deck with a 5 fC kick into the ring every 50 ns from 0.5 µs | stalls at 0.800 µs |
| the whole deck with 1 µA into one data input of the cml_demux | stalls at 0.681 µs |

So the stall needs the cml_demux with both its data (through the sampler and cml_latch) and
its clock (through cml_div2 and clk_buf) coming from the ring, and it does not come from the
self-heating. Up to the stall every node of the chain sits exactly balanced (divider outputs,
clocks, data and every latch output equal on both sides), so no clock runs yet, and no node is
out of range. The next step is to find the device whose model
breaks there, for example with one latch of the demux at a time and a small imbalance held on
the ring's clocks.
