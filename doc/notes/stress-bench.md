# stress bench

The stress bench (scripts/stress.tcl) judges the three overstress rows, hbt_soa, lv_overstress and hbt_emitter, at VCC = 2.625 V and at -40 and 105 C on every process corner. It makes two runs, and each row takes the worse of the two.

## Operating run

The whole slice starts as the lane starts it. The supplies ramp in 1 ns, and for the first 3 ns bench switches hold the bias block and the oscillator's DAC at their operating points, scaled with VCC. The switches then open, a 5 fC kick starts the ring, reset falls at 4.5 ns, and the bench transmitter sends 50 bits of PRBS7 through the channel from 3.5 ns. The run stops at 9 ns with `.option warn=1`, so ngspice checks every npn13G2 against the kit's safe operating area at every time point.

Everything is judged from 3.1 ns, when the switches are open. Before that the slice sits in a state that the bench imposes, and the power-up run covers a real start. The DAC is held because a free DAC, with vbm and the codes rising in 1 ns, has its source nodes pumped to about 6 V by the channel charge of its long cells. That is real for a 1 ns ramp, but the datasheet ramp is a thousand times slower and the power-up run shows nothing of it.

The rest of the clocking parent is not held, unlike in the lane. Its operating point returns NaN at 105 C and 2.625 V with every solver setting the lane tries, including the sparse solver (4 CPU minutes for one failed attempt). The ring starts from the kick in under 2 ns.

## Power-up run

The bias block drives one of each kind of tail and converter, loaded as in the slice: rx_term and a ctle_stage, the clocking parent (vco_core, vco_dac and two clk_buf), a sampler on the I clock, a cml_latch, a cml_div2, a clk_buf and a cml_demux behind it, a data and a clock cml2cmos, a cmos_clkdiv and a cmos_demux4. VCC and IREF rise in 1 us. VDD stays at 0 until 1.4 us and then rises in 1 us, and the codes, reset and the fine DAC's filter bypass follow it. The bypass opens at 3.448 us, the earliest end of the first settle after reset, and the run goes on for 4 us after it to show the residual step of the DAC's reference (doc/notes/vco-dac-reference.md). The bench fails unless both supplies reached their values, vbn is above 0.8 V and the DAC's gate line sat between 0.2 and 0.8 V before the opening.

The datasheet ramp is 1 us or slower, VCC first. A regulator's soft start takes tens of microseconds or more, so 1 us is an easy bound to meet. The bias block needs up to about 0.5 us after a VCC step (benches/bias.sp at slow_cold), so at 1 us it stays close behind VCC, and anything slower only comes closer to the settled states that the run also holds (VCC up with VDD at 0, then both up). The 1 ns ramp of the old bench left vshift behind the cml2cmos followers (stress-powerup-ramp.md).

## Solver settings

A run that fails is made again with the next setting. The operating run takes a 5 ps maximum step and then 4 ps. The power-up run tries KLU with gear and with trap at a 10 ns maximum step, both again at 5 ns, and then the sparse solver with trap and with gear. The power-up has stalled after a NaN in the VBIC temperature limiting at about 0.69 us (VCC near 1.8 V) under some of them. In a search with self-heating switched off cell by cell in a copy of the deck, the NaN appeared only while the sampler had self-heating on. Which settings survive changes with the corner: at typ and 105 C only KLU with trap at 10 ns finished, and at slow_hot and 105 C only the two at 5 ns. The power-up output stays at the solver's own points, because interpolated output (`.option interp`) of this deck came out wrong: supplies at their final values 0.1 us into a 1 us ramp, and a node at 492 V.

## Results

`signoff sim signoff/teal.toml stress` at typ, slow_hot, slow_cold and fast_cold, each of which runs VCC = 2.625 V at -40 and 105 C. slow_hot and slow_cold share the process, VDD and models, so at the row's supply and temperatures they make the same two runs and gave the same figures. Schematic with wire-load estimates.

| Figure | typ -40 C | typ 105 C | slow -40 C | slow 105 C | fast_cold -40 C | fast_cold 105 C |
|---|---|---|---|---|---|---|
| operating run: HBTs past SOA | 0 | 0 | 0 | 0 | 0 | 0 |
| operating run: sg13_lv max (V) | 1.57 | 1.44 | 1.56 | 1.43 | 1.58 | 1.46 |
| operating run: npn13G2 emitter max (mA) | 4.40 | 3.86 | 4.10 | 3.76 | 4.69 | 4.07 |
| power-up run: HBTs past SOA | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up run: sg13_lv max (V) | 1.43 | 1.21 | 1.36 | 1.15 | 1.36 | 1.26 |
| power-up run: npn13G2 emitter max (mA) | 0.90 | 0.95 | 0.87 | 0.91 | 0.92 | 0.98 |

bias_ready was high at the end of every run. The rows take the worse run, so hbt_soa is met (0 at every corner) and lv_overstress (1.43 to 1.58 V) and hbt_emitter (3.76 to 4.69 mA) are not.

The old single run (a 12 ns power-up with 1 ns ramps) gave 60 to 61 HBTs past SOA and up to 2.16 V on sg13_lv devices. Both came from its start, and neither run shows them now (stress-powerup-ramp.md). What is left is two faults of the operating slice: the followers of the deserialiser's 1.25 GHz clock buffer (stress-clock-buffer-emitter.md) and the delay stacks of cmos_demux4 (stress-demux4-stack.md). Every sg13_lv figure above 1.32 V comes from those stacks, and every emitter figure above 3.5 mA from those followers.

## Cost

Each run used to be analysed twice. When a deck holds a `.meas` card and its control section holds `run`, ngspice in batch mode repeats the whole transient after the control section and prints the same results again. The measures now sit in the control section as `meas tran` commands, so each deck is analysed once, and the log ends with ngspice's accepted time points and analysis time (`rusage accept time`). A measure that fails still prints an error line, so the run is voided as before.

The table gives the CPU time (user and system) of `signoff sim signoff/teal.toml stress --corner CORNER -j 2`, which runs both temperatures, before and after that change. The machine was shared with other benches at a load of about 11 on 8 cores, so a quiet machine will show less. At both corners and both temperatures every figure and every device named came out the same to the last printed digit. At fast_cold and -40 C the 5 ps run failed before and after the change, and the 4 ps run gave the figures.

| Corner | Before | After | Operating analysis at -40 / 105 C, after |
|---|---|---|---|
| typ | 1119 s | 604 s | 358 s / 284 s |
| fast_cold | 1473 s | 677 s | 390 s / 312 s, plus the stalled 5 ps attempt |

One point (one corner and temperature) now takes 5 to 6 CPU minutes here, still above the 3 CPU minutes a point that the CI budget leaves this bench. Almost all of it is the operating run. A run of its deck at typ and -40 C with `rusage all` split it as follows.

| Part | CPU |
|---|---|
| Reading and expanding the deck | 15 s |
| Held start, 0 to 3.1 ns (638 time points) | 85 s |
| Judged window, 3.1 to 9 ns (1366 time points) | 210 s |
| Power-up run, operating points and measurements | about 20 s |

Device evaluation takes 87 % of the analysis, and nearly every step is at the 5 ps maximum (2004 accepted points in 9 ns, 5.5 Newton iterations each), so the cost follows the simulated time. Three further cuts were tried and none was kept:

- Naming the 638 emitter currents in `.save` cards, with every node voltage, in place of `.option savecurrents` gave identical figures and saved 9 s of 300. The names need an expanded listing of the deck before the run, and reading the deck costs 15 s.
- A coarser output step saves nothing, because the output is interpolated from the solver's own points, and it would miss part of the peaks that the figures are read from.
- A shorter run lowers the emitter figure. The peak comes from the followers of the deserialiser's 1.25 GHz clock buffer and varies from 4.15 to 4.39 mA between clock cycles at typ and -40 C. The highest falls at 7.7 ns at -40 C and at 8.9 ns at 105 C.

The held start is about 30 % of the operating run. It is the lane's own start (slice.tcl), so it stays as it is here.
