# Phase budget with the ring's own noise

The plan split the 0.2 UI phase-error limit as 0.075 UI of untracked sinusoidal jitter,
0.05 UI of dither and limit cycle, 0.02 UI of drift through 72 identical digits and 0.055 UI
of reserve. It had no share for the ring's own phase noise, which the loop must track like
any other wander of the oscillator.

The model bench estimates that noise at each corner (phase_noise_dbc_hz_1mhz, about
-82 dBc/Hz at 1 MHz at typ from the ring's measured stage current, swing and temperature).
Taken as white frequency noise, the phase wanders as a random walk with
sigma^2(t) = L(df) df^2 t / f0^2. Over the loop's delay of about 320 UI (32 ns) that is
sqrt(10^-8.2 x 10^12 x 32e-9 / 25e18) = 2.8 ps, or 0.028 UI rms, which the loop cannot
correct within its delay. At a few sigma this alone takes the reserve and part of the dither
share, so the ring's noise gets its own share of about 0.08 UI peak and the budget no longer
closes with the plan's gains.

The model's loop carries the noise as a seeded random walk of the period, so the
phase_error and jitter_tolerance rows include it, together with the ring's VCC pushing times
the assumed 1 mV of ripple at 10 MHz. With the resistor-fed reference the pushing is about
-650 ppm/mV, and the ripple alone moves the sampling phase by about 0.1 UI, so the phase error
passes 0.2 UI at every corner (README, model rows). With the reference fed from IREF, which
was tried and taken out (doc/notes/vco-vcc-pushing.md), the model gave 0.267 UI at typ; the
ring's noise share then still needs retuned loop gains.
