"""Crossings, periods and sampling of simulated waveforms."""

from dataclasses import dataclass

import numpy as np


class WaveError(ValueError):
    pass


DIRECTIONS = ("rising", "falling", "both")


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise WaveError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if len(time) < 2:
        raise WaveError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise WaveError("time is not monotonic")
    return time, signal


def crossings(time, signal, level=0.0, direction="rising", hysteresis=0.0):
    """Times where signal passes level, linearly interpolated.

    With hysteresis h, a crossing counts only once the signal has been
    beyond level - h before it and reaches level + h after it (for a
    rising one), so ringing around the level gives one crossing.
    """
    if direction not in DIRECTIONS:
        raise WaveError(f"direction must be one of {DIRECTIONS}, not '{direction}'")
    if hysteresis < 0:
        raise WaveError("hysteresis must not be negative")
    time, signal = _checked(time, signal)
    offset = signal - level

    # every pass through the level
    below = offset < 0
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])

    if hysteresis > 0:
        rising, falling = _qualified(offset, hysteresis, rising, falling)

    if direction == "rising":
        index = rising
    elif direction == "falling":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _qualified(offset, hysteresis, rising, falling):
    state = np.where(offset > hysteresis, 1, np.where(offset < -hysteresis, -1, 0))
    settled = np.flatnonzero(state)
    if len(settled) < 2:
        return rising[:0], falling[:0]
    held = state[settled]
    change = np.flatnonzero(held[1:] != held[:-1]) + 1
    arrivals = settled[change]
    upward = arrivals[held[change] > 0]
    downward = arrivals[held[change] < 0]

    # last pass through the level before each arrival beyond the band
    def last_before(passes, targets):
        slot = np.searchsorted(passes, targets, side="left") - 1
        return passes[slot[slot >= 0]]

    return last_before(rising, upward), last_before(falling, downward)


@dataclass
class Period:
    period: float
    frequency: float
    spread_ppm: float
    periods: int
    first: float
    last: float


def period(time, signal, level=0.0, direction="rising", periods=50,
           start=None, stop=None, hysteresis=0.0):
    """Mean period over the last `periods` whole periods in [start, stop].

    spread_ppm is the largest minus the smallest single period, relative to
    the mean.
    """
    if direction == "both":
        raise WaveError("a period is taken between crossings of one direction")
    if periods < 1:
        raise WaveError("at least one period is needed")
    edges = crossings(time, signal, level, direction, hysteresis)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < periods + 1:
        raise WaveError(f"{len(edges)} {direction} crossings found, "
                        f"{periods + 1} needed for {periods} periods")
    edges = edges[-(periods + 1):]
    single = np.diff(edges)
    mean = (edges[-1] - edges[0]) / periods
    if mean <= 0:
        raise WaveError("crossings do not advance in time")
    spread = (single.max() - single.min()) / mean * 1e6
    return Period(mean, 1.0 / mean, spread, periods, edges[0], edges[-1])


def sample(time, signal, instants):
    """Signal at the given instants, linearly interpolated."""
    time, signal = _checked(time, signal)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if not np.all(np.isfinite(instants)):
        raise WaveError("sampling instants hold non-finite values")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = instants[outside][0]
        raise WaveError(f"{np.count_nonzero(outside)} instants lie outside "
                        f"{time[0]:g} to {time[-1]:g} s (first at {first:g} s)")
    return np.interp(instants, time, signal)


