"""Bit recovery and lane figures from a transistor lane run."""

from dataclasses import dataclass

import numpy as np

from teal import wave


class LaneError(ValueError):
    pass


LANES = 32


@dataclass
class LaneSamples:
    bits: np.ndarray
    instants: np.ndarray
    unsettled: int


def sample_lanes(time, lanes, clock, vdd, edge="rising", delay=0.0, settled=0.2):
    """Serial bits from parallel CMOS lanes, one word per lane_clk edge.

    Bit n * len(lanes) + k is lane k at the n-th chosen lane_clk edge plus
    delay. vdd is a number or a waveform sampled like the lanes, and the
    threshold is half of it. A sample closer to the threshold than
    settled * vdd is counted as unsettled.
    """
    if edge not in ("rising", "falling"):
        raise LaneError(f"lane_clk edge must be rising or falling, not '{edge}'")
    if len(lanes) == 0:
        raise LaneError("no lanes given")
    time = np.asarray(time, dtype=float)
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if np.any(supply <= 0):
        raise LaneError("vdd must be positive")

    # lane_clk edges
    clock = np.asarray(clock, dtype=float)
    if clock.shape != time.shape:
        raise LaneError("lane_clk and time differ in shape")
    instants = wave.crossings(time, clock - supply / 2, 0.0, edge) + delay
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    if len(instants) == 0:
        raise LaneError(f"no {edge} lane_clk edge inside the run")

    # one word per edge
    level = wave.sample(time, supply, instants)
    words = np.empty((len(instants), len(lanes)), dtype=np.uint8)
    unsettled = 0
    for k, lane in enumerate(lanes):
        value = wave.sample(time, lane, instants)
        words[:, k] = value > level / 2
        unsettled += int(np.count_nonzero(np.abs(value - level / 2) < settled * level))
    return LaneSamples(words.reshape(-1), instants, unsettled)


def as_bits(values, what="bits"):
    bits = np.asarray(values)
    if bits.ndim != 1 or len(bits) == 0:
        raise LaneError(f"{what} must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise LaneError(f"{what} must hold only 0 and 1")
    return bits.astype(np.uint8)


@dataclass
class Comparison:
    errors: int
    bits: int
    offset: int


def compare(received, sent, skip=0, max_offset=127, min_bits=1, min_offset=0):
    """Errors of received bits against sent bits at the best alignment.

    Received bit skip + i is compared with sent bit offset + i for every
    offset from min_offset to max_offset, over the same count of bits for
    each, and the offset with the fewest errors wins (the first one on a
    tie). Polarity is never inverted.
    """
    received = as_bits(received, "received bits")
    sent = as_bits(sent, "sent bits")
    if skip < 0 or min_offset < 0:
        raise LaneError("skip and offsets must not be negative")
    if max_offset < min_offset:
        raise LaneError(f"no offset from {min_offset} to {max_offset}")
    count = min(len(received) - skip, len(sent) - max_offset)
    if count < max(min_bits, 1):
        raise LaneError(f"only {max(count, 0)} bits can be compared, {min_bits} asked "
                        f"({len(received)} received, {skip} skipped, {len(sent)} sent, "
                        f"offsets up to {max_offset})")
    window = received[skip:skip + count]
    errors = [int(np.count_nonzero(window != sent[offset:offset + count]))
              for offset in range(min_offset, max_offset + 1)]
    best = int(np.argmin(errors))
    return Comparison(errors[best], count, min_offset + best)


def search_window(instant, lock, ui, latency, search):
    """Offsets to search for the bit seen at instant, latency after it was sampled.

    Sent bit n is sampled at lock + n * ui. Returns the lowest and highest
    of search offsets centred on the expected one, never below 0.
    """
    if not ui > 0:
        raise LaneError("ui must be positive")
    if search < 1:
        raise LaneError("the search must hold at least one offset")
    expected = int(round((instant - latency - lock) / ui))
    low = max(0, expected - search // 2)
    return low, low + search - 1


def edge_errors(data, edge):
    """Edge bits that differ from two equal neighbouring data bits.

    edge[k] lies between data[k] and data[k + 1]. Returns the errors and
    the count of edge bits checked.
    """
    data = as_bits(data, "data bits")
    edge = as_bits(edge, "edge bits")
    if len(edge) < len(data) - 1:
        raise LaneError(f"{len(edge)} edge bits for {len(data)} data bits")
    equal = data[:-1] == data[1:]
    checked = int(np.count_nonzero(equal))
    if checked == 0:
        raise LaneError("no two equal neighbouring data bits, so no edge bit can be checked")
    wrong = equal & (edge[:len(data) - 1] != data[:-1])
    return int(np.count_nonzero(wrong)), checked


def serial_edges(edge, lanes=LANES):
    """Edge bits in serial order from the edge lanes.

    The deserialiser's last edge lane holds the edge of the word before: in
    word n it carries the edge between data lane 31 of word n - 1 and data
    lane 0 of word n. So serial edge k (between data k and k + 1) is lane
    bit k, except at the last lane of a word, where it is read one word
    later. The result is one word shorter than the input.
    """
    edge = as_bits(edge, "edge bits")
    if len(edge) <= lanes:
        raise LaneError(f"{len(edge)} edge bits are not more than one word of {lanes}")
    serial = edge[:len(edge) - lanes].copy()
    last = np.arange(lanes - 1, len(serial), lanes)
    serial[last] = edge[last + lanes]
    return serial


def eye_height_mv(time, differential, instants, bits):
    """Lowest one minus highest zero at the sampling instants, in mV."""
    bits = as_bits(bits, "sent bits")
    instants = np.asarray(instants, dtype=float)
    if instants.shape != bits.shape:
        raise LaneError(f"{len(instants)} instants for {len(bits)} bits")
    value = wave.sample(time, differential, instants)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise LaneError("the eye needs both ones and zeros")
    return float((value[bits == 1].min() - value[bits == 0].max()) * 1e3)


def energy_pj_per_bit(time, supplies, start, stop, bits):
    """Energy drawn from the supplies in [start, stop] per bit, in pJ.

    supplies holds (voltage, current) pairs, where current is the ngspice
    branch current of the supply source. It flows into the source's plus
    terminal, so a source that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise LaneError("no supply given")
    if not (stop > start):
        raise LaneError("the energy window must have stop after start")
    if start < time[0] or stop > time[-1]:
        raise LaneError(f"energy window {start:g} to {stop:g} s lies outside the run")
    if bits <= 0:
        raise LaneError("the energy window must hold bits")

    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    total = 0.0
    for number, (voltage, current) in enumerate(supplies):
        power = -wave.sample(time, voltage, grid) * wave.sample(time, current, grid)
        energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
        if energy <= 0:
            raise LaneError(f"supply {number} delivers no energy ({energy:g} J), "
                            "check the current's sign")
        total += energy
    return total / bits * 1e12


@dataclass
class Offset:
    mean_ui: float
    drift_ui: float
    edges: int


def sampling_offset(edge_times, lock_times, ui, min_edges=2):
    """Clock edges against the ideal lock points, in UI.

    Each edge is paired with its nearest lock point. Edges more than half a
    UI outside the span of lock points are left out. The offsets are
    unwrapped over the run, so drift through half a UI does not jump. The
    mean is folded into -0.5 to 0.5 UI.
    """
    if not ui > 0:
        raise LaneError("ui must be positive")
    edges = np.asarray(edge_times, dtype=float)
    locks = np.asarray(lock_times, dtype=float)
    if len(locks) == 0 or np.any(np.diff(locks) <= 0):
        raise LaneError("lock points must be given in rising order")
    inside = (edges >= locks[0] - ui / 2) & (edges <= locks[-1] + ui / 2)
    edges = np.sort(edges[inside])
    if len(edges) < min_edges:
        raise LaneError(f"{len(edges)} clock edges near the lock points, {min_edges} needed")

    if len(locks) == 1:
        nearest = np.full(len(edges), locks[0])
    else:
        slot = np.clip(np.searchsorted(locks, edges), 1, len(locks) - 1)
        earlier = locks[slot - 1]
        later = locks[slot]
        nearest = np.where(edges - earlier <= later - edges, earlier, later)
    offset = np.unwrap((edges - nearest) / ui, period=1.0)
    mean = float(np.mean(offset))
    mean = (mean + 0.5) % 1.0 - 0.5
    return Offset(mean, float(offset.max() - offset.min()), len(edges))


def read_bits(path):
    """Bits from a text file of 0 and 1 characters, whitespace ignored."""
    try:
        with open(path, encoding="ascii") as handle:
            text = "".join(handle.read().split())
    except (OSError, UnicodeDecodeError) as error:
        raise LaneError(f"cannot read bits from {path}: {error}") from None
    if not text:
        raise LaneError(f"{path} holds no bits")
    if set(text) - {"0", "1"}:
        raise LaneError(f"{path} holds characters other than 0 and 1")
    return np.frombuffer(text.encode("ascii"), dtype=np.uint8) - ord("0")


@dataclass
class Launch:
    bits: np.ndarray
    boundaries: np.ndarray
    ui: float
    offset: float
    jitter: float
    spread: float


def transmitted(time, differential, clock_edges, delay, threshold=0.5):
    """Bits of a transmitter launched from clock edges, and their boundaries.

    The transmitter sends bit k from clock edge k plus delay (to the middle
    of its edge) until the next edge plus delay, and idles at zero before
    it starts. Each bit is read at its middle. The first bit is the first
    one beyond threshold; every later one must be beyond it too. The mean
    and rms of the measured crossings against edge plus delay, over every
    bit change, give the launch offset and jitter, and the boundaries are
    moved by that mean.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    edges = np.asarray(clock_edges, dtype=float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise LaneError("need at least three clock edges in rising order")
    starts = edges + delay
    middles = (starts[:-1] + starts[1:]) / 2
    inside = middles <= time[-1]
    starts = starts[:-1][inside]
    middles = middles[inside]
    levels = wave.sample(time, differential, middles)

    sending = np.flatnonzero(np.abs(levels) > threshold)
    if len(sending) == 0:
        raise LaneError("the transmitter never leaves its idle level")
    first = sending[0]
    if len(sending) != len(levels) - first:
        gap = middles[first + np.flatnonzero(np.abs(levels[first:]) <= threshold)[0]]
        raise LaneError(f"the transmitter is back at its idle level at {gap:g} s")
    bits = (levels[first:] > 0).astype(np.uint8)
    starts = starts[first:]
    ui = float(np.mean(np.diff(starts)))

    # measured crossings at every bit change, against the planned ones
    changes = np.flatnonzero(np.diff(bits)) + 1
    if len(changes) == 0:
        raise LaneError("the transmitter sent no bit change")
    residuals = []
    for index in changes:
        planned = starts[index]
        near = (time >= planned - ui / 2) & (time <= planned + ui / 2)
        found = wave.crossings(time[near], differential[near], 0.0, "both")
        if len(found) != 1:
            raise LaneError(f"{len(found)} crossings near the bit change at {planned:g} s")
        residuals.append(found[0] - planned)
    residuals = np.array(residuals)
    offset = float(np.mean(residuals))
    return Launch(bits, starts + offset, ui, offset,
                  float(np.sqrt(np.mean((residuals - offset) ** 2))),
                  float(residuals.max() - residuals.min()))
