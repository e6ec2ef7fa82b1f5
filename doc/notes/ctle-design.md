# CTLE

The CTLE is two identical ctle_stage leaves in series between rx_term and the four samplers. Each stage is an npn13G2 differential pair with its own degenerated HBT tail under each emitter. Between the two emitters sit a rppd resistor Re and a cap_cmim Ce in parallel, so at low frequency Re degenerates the pair and the gain is low, and above the Re Ce zero the cap shorts Re out and the gain rises towards the load over the intrinsic emitter resistance. The rppd loads put the output at data level, which the second stage hands straight to the sampler data inputs.

top/ctle.spice holds only the two leaves. The wire between them, and the route from the second stage to the four samplers, are in the output wire-load estimates of each leaf.

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | stage 1 at VCM = VCC - 0.4 V from rx_term, stage 2 at the stage 1 output |
| outp, outn | out | data level, common mode VCC - 0.15 V, 0.6 Vppd when fully steered |
| vbias | in | vbn |
| vcc, vss | supply | 2.5 V, 0 V |

## Sizing

Each stage draws 3.5 mA. Every tail is seven vbn units (npn13G2 Nx=7 over 800/7 ohm), so 1.75 mA flows in each half. The 86 ohm loads then drop 0.15 V at balance, which puts the output common mode at VCC - 0.15 V. A fully steered stage swings 0.3 V single-ended, exactly the data level.

The pair devices are Nx=2. A fully steered side carries 3.5 mA, and on a single emitter that would sit right at the kit's 3.5 mA limit.

Re is 110 ohm. With about 15 ohm of intrinsic emitter resistance per side, the DC gain of a stage is close to unity, so the 400 mVppd that reaches the pads on long runs stays inside the linear range of both stages. Ce is 1.35 pF (30 x 30 um), which places the zero near 1 GHz. The high-frequency gain is then set by the loads, the four sampler inputs and the wire estimates. Across the two stages, the gain at 5 GHz is about 14 dB above the DC gain, which matches the 13.7 dB that the trace, pads and termination lose at 5 GHz relative to DC.

Each tail collector has a 60 ohm rppd in series. At VCC = 2.625 V and 105 C the second stage sits 0.25 V higher than the first, and without this drop its tails reached 1.60 V Vce (see CTLE tail SOA at high supply). The drop costs headroom only in the first stage at slow_cold. There its tail reached 0.26 V of forward Vbc in an early run with twice the present input swing, which does not bring the junction into conduction at -40 C.

## Results

All figures are on the schematic with wire-load estimates, with the real channel, pads and rx_term in front and four sampler cells behind. Figures of the design bench come from `signoff sim` with benches/ctle.sp at each corner. There the sampler clocks are parked with I and Q high, so two samplers track and two hold.

| Figure (design bench) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Stage current (mA) | 3.50 | 3.52 | 3.49 | 3.47 |
| Output common mode (V) | 2.349 | 2.209 | 2.211 | 2.487 |
| DC gain, both stages (dB) | -1.09 | -1.75 | -0.78 | -0.45 |
| Gain at 5 GHz (dB) | 12.88 | 11.16 | 13.45 | 14.39 |
| Peaking at 5 GHz (dB) | 13.97 | 12.91 | 14.23 | 14.84 |
| Channel, pad and termination loss at 5 GHz (dB) | 13.73 | 13.81 | 13.79 | 13.66 |
| Input-referred noise, 1 MHz to 10 GHz (mV rms) | 0.25 | 0.31 | 0.23 | 0.20 |
| Noise at the sampler input, 1 MHz to 30 GHz (mV rms) | 1.23 | 1.20 | 1.19 | 1.26 |

The noise figures come from .noise with the sparse solver. The input reference is a series source at the CTLE input pins, so the channel, pads, termination and sampler loads are all in place. The eye budget's 2 mV rms at the sampler input leaves room for the samplers' own noise.

The pulse response is one 100 ps bit out of the idle transmitter, read at the sampler input. Times are from the centre of the transmitted bit, and cursors are read at whole UI from the peak.

| Pulse at the sampler input (design bench) | typ | slow_cold |
|---|---|---|
| Peak (mV) | 206.2 | 247.7 |
| Peak time (ps) | 409.3 | 413.3 |
| Cursor -1 UI (mV) | 4.9 | 7.6 |
| Cursor +1 UI (mV) | -23.7 | -29.4 |
| Cursor +2 UI (mV) | -28.2 | -45.1 |
| Cursor +3 UI (mV) | -2.6 | -9.8 |

The negative post-cursors show that the CTLE over-equalises a little in the time domain. A smaller Ce (24 um side, 0.86 pF) flattens them, but it also lowers the main cursor, and at slow_hot the eye fell from 286 to 271 mV, so we kept 1.35 pF.

The eye heights come from hand transient runs of PRBS7 at 10 GBd (381 bits from the all-ones seed, the first 127 left out and the next 254 compared) through the same transmitter, trace, pads and rx_term. The four samplers run on 5 GHz quadrature clocks at clock level from emitter followers. The eye height is the lowest sampled one minus the highest sampled zero over the 254 bits, at the phase where it is largest, computed with the lane package's eye measure.

| PRBS7 eye at the sampler input (hand run) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Eye height (mVppd) | 295.0 | 285.5 | 326.0 | 298.1 |
| Phase range with an open eye (ps) | 80 | 78 | 73 | 84 |

These runs are short and ngspice adds no device noise in transient, so they show no error rate. Every slow-corner eye stays well above the 100 mV budget and the specification's 60 mV.

## Safe operating area

At VCC = 2.625 V the highest HBT Vce in the CTLE is the second stage's tail. We ran PRBS7 through the full front end with `.option warn=1` at the corners below, and the kit's SOA check flagged no device in the CTLE, the samplers or the pads. A fully steered pair device carries 3.5 mA over its two emitters, half the kit's limit for each.

| Largest Vce at VCC = 2.625 V (V) | Stage 1 tail | Stage 2 tail | Stage 2 pair |
|---|---|---|---|
| ff, 105 C | 1.21 | 1.46 | 0.92 |
| tt, 105 C | 1.17 | 1.41 | 0.94 |
| ss, -40 C | 1.02 | 1.25 | 1.11 |

The other process corners at 105 C and -40 C and the power-up were not run here. They belong to the stress bench of the whole slice.

## Design bench

benches/ctle.sp is a plain deck for signoff. It uses the channel, pad and transmitter models from benches/lib, rx_term and four sampler cells, and stands in for the bias block with a vbn replica (250 uA into one unit source), a vbm replica and an ideal VCM source. It prints the figures below, one per line.

| Figure | Meaning |
|---|---|
| out_cm_v, out_cm_drop_v | output common mode, and its drop below VCC |
| stage_ma | supply current of one stage |
| dc_gain_db, gain_5g_db, gain_peak_db | CTLE transfer from its input pins to the sampler input |
| peaking_db | gain at 5 GHz minus DC gain |
| loss_5g_db | loss of the transmitter output, trace, pads and rx_term at 5 GHz relative to DC |
| eq_error_db | peaking_db minus loss_5g_db |
| pulse_peak_mv, pulse_time_ps, cursor_m1_mv to cursor_p3_mv | pulse response at the sampler input |
| noise_in_mv, noise_out_mv | input-referred and sampler-input noise |

The parked clock followers are pulled down by resistors rather than ideal current sinks. With ideal sinks the operating point search at slow_hot ran into NaN and ngspice fell back to a transient operating point that did not finish.
