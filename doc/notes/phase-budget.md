# Phase budget with the ring's own noise

The plan split the 0.2 UI phase-error limit as 0.075 UI of untracked sinusoidal jitter,
0.05 UI of dither and limit cycle, 0.02 UI of drift through 72 identical digits and 0.055 UI
of reserve. It had no share for the ring's own phase noise, which the loop must track like
any other wander of the oscillator, and that share turns out to be the largest one.

## Ring noise in the model

The model bench estimates the ring's phase noise at 1 MHz from its stage current, swing, supply
and temperature with the differential-ring formula of Hajimiri, Limotyrakis and Lee (model
design note, assumptions). The loop takes it as white frequency noise, so every oscillator
period gets an independent Gaussian error of sqrt(c T0), with c = L(df) df^2 / f0^2, and the
phase does a random walk. Over the loop's delay of about 320 UI (32 ns) that is
sqrt(10^-8.4 x 10^12 x 32e-9 / 25e18) = 2.3 ps, or 0.023 UI rms at -84 dBc/Hz.

The estimate first used Vchar = 2kT/q for the HBT pairs. In the formula Vchar belongs to a
transistor in the middle of the transition, where it carries half of the stage current, so the
collector shot noise is 2q(I/2) and Vchar = 4kT/q. With the corrected value the model bench at
typ gives -84.35 dBc/Hz instead of -82.19 (stage current 1.473 mA, swing 0.187 V at a ring
node). A test holds the formula to a value worked by hand. For the 7.4 mW of the two stages at
5 GHz that is a figure of merit of about -150 dBc/Hz, at the poor end of what CML rings reach,
so the estimate is plausible. It is still slightly pessimistic because the load term uses the
measured swing, not R_L I (200 ohm x 1.473 mA = 0.29 V), which is worth about 0.6 dB at typ.
We left that term as it is.

## What sets the phase error

Every figure below is the peak phase error of the six tracking runs of
`python3 -m model.loop figures` (±100 ppm, 0.15 UIpp SJ at 6, 7.8 and 10 MHz, 72 identical
digits at 9.0 and 9.6 µs, tracked from 8.5 to 10.5 µs), rx_logic in Icarus around the model.
The parameter files are those of the model bench at typ, slow_cold and fast_cold (schematic
with wire loads, before the change of Vchar), with the VCC pushing set to -50 ppm/mV, the most
that the oscillator's row allows. The first table switches one contributor off at a time at
typ, with the gains of the time (kp 9/64, ki 4/1024) and the old noise figure.

| Run at typ | Peak phase error (UI) |
|---|---|
| everything on | 0.246 |
| no VCC pushing | 0.242 |
| no transmitter random jitter | 0.214 |
| no SJ | 0.211 |
| no ring phase noise | 0.133 |
| no ring noise, no SJ, no random jitter | 0.035 |

The supply ripple is negligible at -50 ppm/mV (0.008 UI of phase at 10 MHz), and dither, limit
cycle, ±100 ppm and the 72 identical digits together stay at 0.035 UI. The ring's noise adds
about 0.11 UI, the SJ its 0.075 UI, since the loop cannot follow 0.15 UIpp above 6 MHz with a
60 ppm step, and the transmitter's random jitter of 0.01 UI rms about 0.03 UI at its peak.

The ring's noise moves the phase by about 0.01 UI rms a word, while the proportional step
corrects 0.0027 UI a word at typ (9/64 of a 296 ppm code), so the phase error wanders like a
random walk held back by a slow drift. With the ring's noise alone (corrected noise figure, no
SJ, no random jitter, ki 3/1024) the peak went from 0.105 UI at kp 9/64 to 0.095 at 13/64,
0.085 at 18/64 and 0.089 at 26/64. Above about 60 ppm it is the loop's delay that limits it.

## Attempts

| # | Change | Typ | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | pushing -50 ppm/mV, kp 9/64, ki 4/1024, old noise figure (whole `figures` run) | 0.250 | 0.274 | 0.235 |
| 1 | vote without its register, one word_clk cycle (64 UI) less delay | 0.236 to 0.236 | | |
| 2 | tracking integral gain ki from 4/1024 to 3/1024 | 0.242 to 0.223 | 0.223 to 0.208 | 0.218 to 0.207 |
| 3 | Vchar corrected, ring noise 2.1 to 2.2 dB lower | 0.250 to 0.236 | 0.274 to 0.223 | 0.235 to 0.218 |

Row 0 comes from whole `figures` runs. The other rows come from runs of the six tracking
scenarios alone, because the jitter-tolerance steps of a whole run shift the phases that later
runs see, which moves a figure by about 0.01 UI. Attempt 3 compares the tracking runs with
the corrected noise figure (kp 9/64, ki 4/1024) against row 0. At typ the tracking runs alone
gave 0.246 UI with the old figure, so the correction is worth about 0.01 UI there.

Attempt 1 was run with the corrected noise figure and ki 4/1024, and the shorter delay did not
change the figure, because at kp 9/64 the slow drift of the proportional step limits the loop,
not its delay. It was not kept. For attempt 2 the integral gain was swept at typ with the
corrected noise figure: 1/1024 let the -100 ppm runs slip (0.438 UI, 15 bit errors), 2/1024
and 3/1024 gave 0.223, 4/1024 0.242, 8/1024 0.319 and 16/1024 slipped cycles (0.599 UI). The
integrator mostly picks up the ring's white frequency noise, so a larger ki only adds frequency
wander. 3/1024 was preferred to 2/1024 because the design review found codes of about
190 ppm at slow_hot, where 2/1024 integrates no faster than 1/1024 did at typ. With band 12 of
the typ map set to 190 ppm a code, ki 3/1024 gave 0.188 UI and 2/1024 gave 0.234 UI, and at
2/1024 the -100 ppm runs recovered only -90 to -92 ppm. A kp of 12/64 gave 0.223 at typ
too, but it would be 78 ppm at the 416 ppm code of fast_cold, past the 60 ppm of the dither
budget, so kp stays 9/64 (58 ppm at fast_cold).

The gain of ki 3/1024 is small against the spread of the peak from one noise seed to the next.
At typ with the parameter file of the bench run below, four more seeds (21, 31, 41 and 51) gave
0.245, 0.223, 0.236 and 0.209 UI at ki 3/1024 against 0.293, 0.223, 0.218 and 0.202 at
4/1024. A smaller kp of 6/64 gave 0.222 to 0.265 (ki 2/1024) and 0.199 to 0.259 (ki 3/1024)
with the same seeds, no better than 9/64. The gains sit in a flat optimum, and the ring's noise
sets the floor.

The logic keeps ki 4/1024 all the same. With 3/1024 the model at slow_hot, whose parameter file
carries the ring's present pushing of -457 ppm/mV, slipped a bit in the tracking runs (0.571 UI,
742 bit errors through the identical digits), while 4/1024 held it at 0.274 UI with no error
(`python3 -m model.loop figures` on the parameter file of `signoff sim signoff/teal.toml model
--corner slow_hot`, every npn13G2 without self-heating). The table below was made at 3/1024.

## Result

`python3 -m model.loop figures` on the final logic with pushing -50 ppm/mV, then
`python3 -m model.eye ber` at the worst offset. At typ the parameter file is the one that
`signoff sim signoff/teal.toml model --corner typ` wrote with the corrected formula. The cold
corners have no such run, so their noise figures are the old ones lowered by 2.3 dB, the
correction that the typ swing of 0.187 V gives at -40 °C.

| Corner | Ring noise (dBc/Hz) | lock_us | phase_error_ui | jtol_uipp | ber |
|---|---|---|---|---|---|
| typ | -84.35 | 7.394 | 0.220 | 0.300 | 3.0e-208 |
| slow_cold | -84.08 | 7.401 | 0.229 | 0.300 | 1.2e-83 |
| fast_cold | -85.03 | 6.966 | 0.202 | 0.350 | 1e-300 (the bathtub's floor) |

The lock time, BER estimate and jitter tolerance rows are met at all three corners, and no bit
was wrong in the tracking runs. The phase error misses the specification's 0.2 UI at every
corner, by up to 0.029 UI. The figure moves by 0.02 to 0.03 UI with the noise's seed or a
small change of the noise figure (slow_cold gave 0.208 with 0.07 dB more noise, and typ 0.223
with seed 11 and 0.246 with seed 5 at ki 2/1024), so a pass needs margin. With seeds 21 and
31 the tracking runs alone gave 0.263 and 0.213 UI at slow_cold and 0.228 and 0.203 UI at
fast_cold. slow_hot has no parameter file yet.

The same bench run at typ, with the oscillator's own pushing of -650 ppm/mV, printed lock_us
7.401, phase_error_ui 0.306, jtol_uipp 0.2 and ber 3.8e-12 (0.334, 0 and 1.9e-6 before). With
that pushing the supply ripple still takes about 0.1 UI.

## What would close it

With the final logic at typ, lower ring noise gave these peaks (seeds 11 and 5):

| Ring noise at 1 MHz (dBc/Hz) | Peak phase error (UI) |
|---|---|
| -84.3 (estimate) | 0.223, 0.224 |
| -87.3 | 0.209, 0.188 |
| -88.3 | 0.193, 0.179 |
| -89.3 | 0.190, 0.180 |
| -90.3 | 0.170 (seed 5) |

Both seeds stay below 0.2 UI from about -88 dBc/Hz, and with the spread between seeds we would
aim at -90 dBc/Hz, about 6 dB below the estimate. The noise goes as 1/I at a fixed swing, so
that is about four times the ring's stage current, or a ring whose swing and current both
grow. The loop itself has no knob left inside
the 60 ppm step. A proportional step scaled to the fine code's measured LSB would give typ its
full 60 ppm (about 0.01 UI here), but the logic does not know the LSB.

The phase error used to count each bit's own transmitter jitter (about 0.03 UI of the peak), and
the BER estimate then read the bathtub, which already folds in the same 0.01 UI rms, at that
worst offset, so the random jitter was counted twice. The phase error is now taken against the
bit's centre without its own random jitter. At typ with pushing -50 ppm/mV and the corrected
noise figure the peak went from 0.220 to 0.205 UI (ki 3/1024).

## Ring at 3.7 times its power

The ring now runs 2.70 mA main and 2.98 mA cross tail a stage at typ, 3.7 times its former
power at the same swing (doc/notes/vco-design.md). `signoff sim signoff/teal.toml model
--corner C` on that ring:

| Corner | Ring noise (dBc/Hz) | osc_pushing (ppm/mV) | lock_us | phase_error_ui | jtol_uipp | ber |
|---|---|---|---|---|---|---|
| typ | -89.77 | -1.50 | 6.953 | 0.152 | 0.40 | 1e-300 |
| slow_hot | -89.09 | -0.30 | 6.966 | 0.168 | 0.35 | 1e-300 |
| slow_cold | -90.26 | -18.55 | 6.959 | 0.156 | 0.35 | 1e-300 |
| fast_cold | -90.27 | -12.43 | 6.966 | 0.157 | 0.50 | 1e-300 |

The estimate moved by 5.4 dB at typ (-84.35 before), close to the 5.7 dB that 3.7 times the
power gives, since the swing at a ring node is 0.18 V as before. The phase error, 0.185 to
0.232 UI over the four corners before, is 0.152 to 0.168 UI, inside the 0.2 UI row at every
corner, and no bit was wrong in the tracking runs through the 72 identical digits. The model
bench took 5.3 (slow_hot), 5.8 (typ), 8.6 (slow_cold) and about 6 (fast_cold) CPU minutes.

The estimate was checked once against a seeded transient-noise run of the clocking parent at
typ (`make ring-noise`, not in CI, doc/notes/vco-design.md). With every noise source of a stage
injected the run reads -78.0 dBc/Hz at 1 MHz, and with only the loads' thermal and the
collector shot noise, the two sources the estimate counts, -82.5 dBc/Hz, against the
estimate's -89.8. The loop around the logic on the typ parameter file with the ring noise set
to -78.0 dBc/Hz gave 0.317 UI of phase error and no jitter tolerance (0 UIpp), and with -82.5
dBc/Hz 0.246 UI and 0.35 UIpp (`python3 -m model.loop figures`, no bit wrong through the
identical digits in either). The phase error row is met only on the estimate, so the ring's noise figure in the
model must come from a transient-noise run, or the ring must get quieter, before the row can
be trusted (signoff/pending, ring_noise_check).
