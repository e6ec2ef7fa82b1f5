"""Phase drift of the ring through a run of identical digits."""

from dataclasses import dataclass

import numpy as np

from teal import wave


class DriftError(ValueError):
    pass


@dataclass
class Drift:
    drift_ui: float
    wander_ui: float
    period: float
    run_start: float
    run_stop: float
    run_ui: float
    fit_edges: int
    run_edges: int


def longest_run(data_edges, ui, bits):
    """Start and end of the one run of `bits` identical digits among the data crossings."""
    data_edges = np.asarray(data_edges, dtype=float)
    if len(data_edges) < 3:
        raise DriftError(f"{len(data_edges)} data crossings, too few to find a run")
    gaps = np.diff(data_edges)
    longest = int(np.argmax(gaps))
    length = gaps[longest] / ui
    if abs(length - bits) > 0.5:
        raise DriftError(f"longest run between data crossings is {length:.2f} UI, not {bits}")
    others = np.delete(gaps, longest)
    if others.size and others.max() > ui * bits / 2:
        raise DriftError(f"a second run of {others.max() / ui:.1f} UI lies in the data")
    return data_edges[longest], data_edges[longest + 1]


def _worst(values):
    return float(values[np.argmax(np.abs(values))])


def phase_drift(clock_edges, data_edges, ui, run_bits, fit_bits):
    """Clock phase against a line fitted over the traffic before the run.

    clock_edges are crossings of one direction. The line is fitted to their
    times over the fit_bits UI of data before the run, and the deviation of
    each later crossing is given in UI of half the fitted period. Positive
    means the clock leads the line (the ring ran fast).
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_edges = np.asarray(data_edges, dtype=float)
    if not ui > 0:
        raise DriftError(f"UI must be positive, not {ui}")
    if fit_bits < 1 or run_bits < 1:
        raise DriftError("the run and the fit window need at least one bit each")
    start, stop = longest_run(data_edges, ui, run_bits)
    fit_start = start - fit_bits * ui
    if data_edges[0] > fit_start + ui:
        raise DriftError(f"data crossings begin {(start - data_edges[0]) / ui:.1f} UI before "
                         f"the run, fewer than {fit_bits}")

    # the ring's start-up crossings before the fit window are not judged
    clock_edges = clock_edges[clock_edges >= fit_start - 4 * ui]
    if len(clock_edges) < 4:
        raise DriftError(f"{len(clock_edges)} clock crossings from the fit window on, too few")
    periods = np.diff(clock_edges)
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise DriftError("clock crossings are uneven: a crossing is missing or doubled")
    if clock_edges[0] > fit_start + typical or clock_edges[-1] < stop:
        raise DriftError(f"clock crossings from {clock_edges[0]:g} to {clock_edges[-1]:g} s "
                         f"do not cover {fit_start:g} to {stop:g} s")

    index = np.arange(len(clock_edges))
    fitted = (clock_edges >= fit_start) & (clock_edges < start)
    slope, offset = np.polyfit(index[fitted], clock_edges[fitted], 1)
    phase_ui = -(clock_edges - (offset + slope * index)) / (slope / 2)
    run = (clock_edges >= start) & (clock_edges <= stop)
    if not np.any(run):
        raise DriftError("no clock crossing inside the run")
    return Drift(_worst(phase_ui[run]), _worst(phase_ui[fitted]), float(slope), float(start),
                 float(stop), float((stop - start) / ui), int(np.count_nonzero(fitted)),
                 int(np.count_nonzero(run)))


def from_waves(time, clock, data, ui, run_bits, fit_bits, data_hysteresis=0.02):
    """phase_drift on a differential clock and the differential data at the sampler input."""
    clock_edges = wave.crossings(time, clock, 0.0, "rising")
    data_edges = wave.crossings(time, data, 0.0, "both", data_hysteresis)
    return phase_drift(clock_edges, data_edges, ui, run_bits, fit_bits)


def line_move(time, values, start, stop, period, before_periods=4):
    """Largest move of a bias line within a run against its level just before it.

    The line is averaged over each whole period of the clock, so ripple at the clock
    and bit rates, which the ring's own filters take out, does not count as a move.
    The level before the run is the mean over before_periods periods ending at its
    start. Returns that level and the signed move of the period mean furthest from it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not period > 0 or not stop > start:
        raise DriftError("a line move needs a positive period and a run of positive length")
    first = start - before_periods * period
    if time[0] > first or time[-1] < stop:
        raise DriftError(f"the line is saved from {time[0]:g} to {time[-1]:g} s, "
                         f"not over {first:g} to {stop:g} s")

    def mean(low, high):
        inside = (time > low) & (time < high)
        points = np.concatenate(([low], time[inside], [high]))
        levels = np.interp(points, time, values)
        return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (high - low))

    level = mean(first, start)
    count = int(np.floor((stop - start) / period))
    if count < 1:
        raise DriftError("the run is shorter than one clock period")
    means = np.array([mean(start + k * period, start + (k + 1) * period) for k in range(count)])
    return level, _worst(means - level)
