# Phase error with supply ripple

The oscillator follows VCC at about -680 ppm/mV at typ (clocking parent, 5.034 GHz at 2.49 V
and 4.966 GHz at 2.51 V). With an assumed 1 mV of ripple at 10 MHz that is 680 ppm of
frequency deviation, about 0.11 UI of phase amplitude, and the data loop cannot follow it,
because its proportional step is held near 60 ppm and 680 ppm at 10 MHz is far above its
tracking slew. Four runs of rx_logic around the model at +100 ppm, each tracked from 9 to
12 µs after its start (29,984 bits), with the logic bench's parameters otherwise:

| Ripple | SJ at 7.8 MHz | Sampling offset (UI) | Peak phase error (UI) | Bit errors |
|---|---|---|---|---|
| none | none | -0.065 to +0.093 | 0.093 | 0 |
| none | 0.15 UIpp | -0.147 to +0.159 | 0.159 | 0 |
| 1 mV, 10 MHz | none | -0.186 to +0.207 | 0.207 | 0 |
| 1 mV, 10 MHz | 0.15 UIpp | -0.257 to +0.265 | 0.265 | 0 |

With the ripple the phase error misses the specification's 0.2 UI even without SJ. The cause
is the oscillator's supply pushing, and the fix is in the oscillator (its tail reference fed
from IREF), not in the loop. Until then the logic bench runs without ripple, so that its cases
judge the logic, and the model bench, which takes the pushing and the ripple from its own
parameter file, carries the miss.
