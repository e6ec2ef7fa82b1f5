"""Oscillator phase noise from the jitter of a transient-noise run.

A free-running oscillator with white frequency noise accumulates timing error as a
random walk: over m periods of T0 the spread of the elapsed time grows as c m T0,
and L(df) = c f0^2 / df^2 far from the carrier (Demir, Mehrotra and Roychowdhury).
We fit c to the spread of the elapsed time over 1 to 8 periods. A constant
term in the fit takes the white phase noise of the clock buffer and of the
simulator's step, which does not accumulate.
"""

import math
import os
import sys

import numpy as np

MIN_CROSSINGS = 200
OFFSET_HZ = 1e6
# Spans of 1 to 8 periods: longer spans add little to a white-noise fit and their spread
# estimates are poor (2.2 dB rms over 650 periods at 65 spans against 0.6 dB at 8).
LONGEST_SPAN = 8


class JitterError(ValueError):
    """The waveform is missing, garbled or too short for a fit."""


def read_waveform(path):
    """Time and differential clock columns of an ngspice wrdata file with vector names."""
    if not os.path.isfile(path):
        raise JitterError(f"no waveform at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "time":
        raise JitterError(f"{path}: header must be 'time' and one vector")
    try:
        values = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise JitterError(f"{path}: a row is not two numbers") from None
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise JitterError(f"{path}: rows must be two finite numbers")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise JitterError(f"{path}: time does not rise")
    return values[:, 0], values[:, 1]


def rising_crossings(time, signal, after=0.0):
    """Times at which signal rises through zero, by linear interpolation."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings[crossings > after]


def white_fm(crossings, longest=None):
    """Mean period and the random-walk constant c (s) of a series of crossing times."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < MIN_CROSSINGS:
        raise JitterError(f"{crossings.size} crossings, at least {MIN_CROSSINGS} needed")
    periods = np.diff(crossings)
    if np.any(periods <= 0):
        raise JitterError("crossing times do not rise")
    period = float(np.mean(periods))
    longest = longest or LONGEST_SPAN
    spans = np.arange(1, longest + 1)
    spread = np.array([np.var(crossings[span:] - crossings[:-span] - span * period)
                       for span in spans])
    slope, constant = np.polyfit(spans * period, spread, 1)
    if not slope > 0:
        raise JitterError("the elapsed-time spread does not grow with the span")
    return period, float(slope), float(constant)


def elapsed_spread(crossings, span):
    """Rms error of the time elapsed over span periods against the mean period."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size <= span + 1:
        raise JitterError(f"{crossings.size} crossings do not span {span} periods")
    period = float(np.mean(np.diff(crossings)))
    return float(np.std(crossings[span:] - crossings[:-span] - span * period))


def phase_noise_dbc_hz(period, constant_c, offset_hz=OFFSET_HZ):
    """L(offset) of white frequency noise with random-walk constant c."""
    frequency = 1 / period
    return 10 * math.log10(constant_c * frequency ** 2 / offset_hz ** 2)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (2, 3):
        print("usage: python3 -m teal.jitter WAVEFORM SKIP_NS [FLOOR_WAVEFORM]", file=sys.stderr)
        return 2
    # signoff starts the post step in the project root, the deck writes in its run folder
    folder = os.environ.get("SIGNOFF_DIR")
    paths = [arguments[0]] + arguments[2:]
    if folder:
        paths = [path if os.path.isabs(path) else os.path.join(folder, path) for path in paths]
    try:
        time, signal = read_waveform(paths[0])
        crossings = rising_crossings(time, signal, float(arguments[1]) * 1e-9)
        period, constant_c, _ = white_fm(crossings)
        span = crossings.size // 10
        spread = elapsed_spread(crossings, span)
        if len(arguments) == 3:
            time, signal = read_waveform(paths[1])
            floor = elapsed_spread(rising_crossings(time, signal, float(arguments[1]) * 1e-9), span)
    except (JitterError, ValueError) as error:
        print(f"teal.jitter: {error}", file=sys.stderr)
        return 1
    print(f"ring_periods = {crossings.size - 1}")
    print(f"ring_ghz = {1e-9 / period:.6g}")
    print(f"period_jitter_fs = {math.sqrt(constant_c * period) * 1e15:.4g}")
    print(f"elapsed_spread_fs = {spread * 1e15:.4g}")
    if len(arguments) == 3:
        print(f"floor_spread_fs = {floor * 1e15:.4g}")
    print(f"ring_phase_noise_dbc_hz_1mhz = {phase_noise_dbc_hz(period, constant_c):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
