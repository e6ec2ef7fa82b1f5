# Channel, pads, bench transmitter and termination

The lane sees the bench transmitter, our own board trace, a pad on each pin and the rx_term cell, in that order. Everything except rx_term is bench-only and lives in benches/lib. The pads hold kit ESD diodes and a kit MIM cap, so any deck that uses them needs the kit's RES, CAP and DIO libraries.

## Trace

Each side of the pair is its own 50 ohm line to ground, so the pair is 100 ohm differential with no coupling between the sides. A side is six RLGC T sections followed by a lossless T line. The ladder holds all of the loss in about 70 ps (367 ps in all at 5 GHz), and the T line (300 ps, `rel=10`) puts the bulk delay back. We kept the delay out of the ladder because LTRA stalls in long transients and TXL and CPL give no valid .ac, and because a short ladder stays cheap inside a 35 ns lane run.

The series arm of a section is the DC resistance, the external inductance and four R||L skin branches with corners at 0.1, 0.4, 1.6 and 6.4 GHz. The branch resistances rise as the square root of the corner frequency, so the sum gives a resistance close to sqrt(f) together with the matching internal inductance. The shunt arm is a small fixed capacitance and four series R-C (Debye) branches with corners at 0.3, 1.2, 4.8 and 19.2 GHz, whose conductance rises about linearly with f. Every element is a plain R, L or C, so the model is passive and causal by construction.

Because the ladder is so short for its loss, the branches carry much more inductance and capacitance than the external L and C would. We therefore put most of the line capacitance into the Debye branches (26 fF fixed against four times 235 fF per section), which keeps the sections near 50 ohm over the band. The values in benches/lib/channel.spice came from fitting the loss at 5 GHz and the return loss from 0.1 to 10 GHz.

| Figure (trace alone, 50 ohm each end, differential) | Value |
|---|---|
| Insertion loss at 2.5 GHz | 8.35 dB |
| Insertion loss at 5 GHz | 14.20 dB |
| Insertion loss at 10 GHz | 24.82 dB |
| Return loss, worst up to 5 GHz | 18.3 dB |
| Return loss, worst up to 10 GHz | 14.5 dB |
| Group delay at 5 GHz | 367 ps |

The loss row of signoff (channel.loss_db, 14.0 to 14.5 dB) is measured by benches/channel.sp at typ only, since the trace holds no kit device.

## Pads

Each pin gets one rx_pad. The kit's bond pad model is empty, so the pad is a cap_cmim, and the two 2 kV ESD diodes are the kit's own. The diode capacitance depends on bias, so we sized the MIM cap at the pad's operating point, VCM = VCC - 0.4 V.

| Part | Capacitance at typ, VCC = 2.5 V, pad at 2.1 V |
|---|---|
| diodevdd_2kv, pad to vcc (0.4 V reverse) | 26.1 fF |
| diodevss_2kv, vss to pad (2.1 V reverse) | 21.5 fF |
| cap_cmim 8.21 x 8.21 um | 102 fF |
| Total, measured by .ac at 5 GHz | 149.96 fF |

The diode rows come from a hand .ac run of each diode alone, and the total from scripts/plot_channel.py. The MIM cap moves with the cap corner (about 10 % at wcs and bcs) and the diodes with VCC, so the total is only exactly 150 fF at typ.

## Bench transmitter

tx_nrz is a VCVS per side behind 50 ohm and a 1 nF coupling cap. Its differential source is 800 mVppd open circuit, so a matched 100 ohm load sees 400 mVppd. We read the specification's 800 mVppd with a 50 ohm source as the Thevenin swing, which is also the smaller of the two readings. If the lane ever needs 800 mVppd into the load, the two VCVS gains go from 0.2 to 0.4.

dp and dn come from teal.prbs, which writes complementary 0 to 1 V PWL sources with 30 ps (20 to 80 %) edges centred on the bit boundaries. Both sources start at 0.5 V, so the transmitter starts at 0 V differential and the coupling caps start at their DC charge. For example, `pwl_sources(prbs7(350, seed=0x7F), 100e-12, 1e-9)` gives 350 bits of PRBS7 from the all-ones register, starting 1 ns into the run. The generator sends the oldest register bit and feeds back stages 7 and 6 (x^7 + x^6 + 1), so the first seven bits are the seed, MSB first.

## Termination

rx_term is two 50 ohm rppd resistors (w = 10 um, l = 1.655 um) from each input to the centre tap vcm, decoupled to vss by a 3.9 pF cap_cmim. vcm is driven to VCC - 0.4 V by the bias block.

| Corner (25 C) | Differential resistance at 5 GHz |
|---|---|
| typ | 99.95 ohm |
| res_wcs | 108.5 ohm |
| res_bcs | 91.4 ohm |

The res_wcs and res_bcs rows come from a hand .ac run with those library sections, and the typ row from scripts/plot_channel.py.

## Pulse response at the pad

This is what the CTLE must equalise. One 100 ps bit leaves the idle transmitter (dp and dn go from 0.5 V to 1 V and 0 V and back, each ramp as long as a data edge), passes the trace and reaches the pads, loaded by rx_term at VCM. The CTLE input capacitance is not included. Times are from the centre of the transmitted bit, and cursors are read at whole UI from the peak.

| Figure (typ, schematic) | Value |
|---|---|
| Peak (main cursor) | 81.95 mV |
| Peak time after the bit centre | 408.7 ps |
| Cursor -1 UI | 11.13 mV |
| Cursor +1 UI | 38.90 mV |
| Cursor +2 UI | 18.12 mV |
| Cursor +3 UI | 10.44 mV |
| Cursors +4, +5, +6 UI | 6.64, 4.50, 3.34 mV |

The magnitudes of the cursors from -3 to +19 UI add up to 103.45 mV, more than the main cursor, so the eye at the pad is closed in the peak-distortion sense.

## Checks

tests/test_channel.py runs the transient pulse and the .ac S21 of one netlist (source at 50 ohm per side, trace, pads, rx_term), turns S21 into a pulse response by inverse FFT and requires the two peaks to agree within 5 % in amplitude and 5 ps in time. At typ they agree to better than 0.001 % and 0.02 ps. The FFT code itself is checked against an RC low-pass pulse worked in closed form.

The figures above come from these runs, all at typ on the schematic:

| Command, from the project root | Gives |
|---|---|
| `signoff sim CONFIG channel --corner typ`, with a configuration whose bench channel is benches/channel.sp | the trace table |
| `python3 scripts/plot_channel.py` | doc/plots/channel_loss.png, the pad capacitance, rx_term at typ and the pulse figures |
| `python3 -m pytest tests/test_channel.py tests/test_prbs.py` | the pulse check and the PRBS and PWL tests |
