"""Pass windows and margins of the deserialiser timing bench."""

import argparse
import dataclasses
import os
import re
import sys

import numpy as np


class WindowError(ValueError):
    pass


SKEW_PS = 30.0
MIN_EDGES = 6

# A bracket may exceed its resolution by float noise alone.
RESOLUTION_SLACK = 1e-6

# The first cuts stand this far from the expected edge, in resolutions, so
# that a closed bracket comes out a little under the resolution even though
# the measured source phase scatters by some 0.05 ps about the asked delay.
CUT_FRACTION = 0.9


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise WindowError(f"{path} has no wrdata header")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WindowError(f"{path} has {rows.shape} values for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WindowError(f"{path} holds non-finite values")
    return {name: rows[:, index] for index, name in enumerate(header)}


def crossings(time, signal, direction):
    """Zero crossings of a differential signal, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise WindowError("time and signal must be equal one-dimensional arrays")
    if np.any(np.diff(time) < 0):
        raise WindowError("time is not monotonic")
    before, after = signal[:-1], signal[1:]
    if direction == "rising":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "falling":
        index = np.nonzero((before >= 0) & (after < 0))[0]
    elif direction == "both":
        index = np.nonzero(((before < 0) & (after >= 0)) | ((before >= 0) & (after < 0)))[0]
    else:
        raise WindowError(f"unknown direction {direction!r}")
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def source_bits(time, signal, period):
    """Start of bit 0 and the bits of a source that idles low before it.

    The first rising crossing is the start of bit 0. Bits are read at their
    centres up to the end of the waveform.
    """
    rising = crossings(time, signal, "rising")
    if len(rising) == 0:
        raise WindowError("source never rises")
    start = rising[0]
    count = int((time[-1] - start) / period - 0.5) + 1
    if count < 8:
        raise WindowError(f"source holds only {count} bits")
    centres = start + (np.arange(count) + 0.5) * period
    return start, (np.interp(centres, time, signal) > 0).astype(int)


def captured(time, clock, first, second, period, settle, least=MIN_EDGES):
    """Rising clock edges after settle with both outputs read period later.

    period is the input bit period, so the reads fall in the middle of the
    output bit.
    """
    edges = crossings(time, clock, "rising")
    edges = edges[(edges >= settle) & (edges + 1.5 * period <= time[-1])]
    if len(edges) < least:
        raise WindowError(f"only {len(edges)} clock edges to compare")
    read = edges + period
    return edges, (np.interp(read, time, first) > 0).astype(int), (np.interp(read, time, second) > 0).astype(int)


def alignment_errors(start, bits, edges, first, second, period, reference_edge, least=MIN_EDGES):
    """Errors for every alignment that keeps all compared bits inside the pattern.

    Edge i (counted from reference_edge in steps of two bits) should show bit
    2 i + c on the second output and bit 2 i + c - 1 on the first. Only edges
    at least two bits after the pattern start are compared.
    """
    index = np.rint((edges - reference_edge) / (2 * period)).astype(int)
    keep = edges >= start + 2 * period
    index, first, second = index[keep], first[keep], second[keep]
    if len(index) < least:
        raise WindowError(f"only {len(index)} clock edges fall inside the pattern")
    lowest = 1 - 2 * index.min()
    highest = len(bits) - 1 - 2 * index.max()
    if highest < lowest:
        raise WindowError("pattern is too short for the compared edges")
    errors = {}
    for shift in range(lowest, highest + 1):
        later = bits[2 * index + shift]
        earlier = bits[2 * index + shift - 1]
        errors[shift] = int(np.sum(later != second) + np.sum(earlier != first))
    return errors


def window_brackets(points, nominal, period):
    """Both edges of the pass window around nominal, each between two known phases.

    points holds (start, errors) for every point in any order, errors being
    the alignment dictionary of alignment_errors. A point delayed by one whole
    bit shows the same sampling as its own with the alignment one higher, so
    the points are unrolled one bit either way. The window is the run of
    phases that pass at the alignment of the passing phase nearest nominal.
    Returns ((below, first), (last, above), nominal, anchor): the failing and
    the passing phase at the lower edge, the passing and the failing phase at
    the upper edge, nominal moved by whole bits next to the points, and that
    nearest passing phase.
    """
    if not points:
        raise WindowError("no points")
    ordered = sorted(points, key=lambda point: point[0])
    starts = np.array([start for start, _ in ordered], dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise WindowError("two points share one source phase")

    centre = 0.5 * (starts[0] + starts[-1])
    nominal = nominal + period * np.round((centre - nominal) / period)

    axis = sorted((starts[k] + lap * period, k, lap) for lap in (-1, 0, 1) for k in range(len(ordered)))
    phases = np.array([entry[0] for entry in axis])

    # alignment of the passing phase nearest the nominal instant
    alignment = None
    for position in np.argsort(np.abs(phases - nominal), kind="stable"):
        _, k, lap = axis[position]
        clean = [shift for shift, count in ordered[k][1].items() if count == 0]
        if clean:
            alignment = clean[0] - lap
            anchor = position
            break
    if alignment is None:
        raise WindowError("no point passes at any alignment")

    status = [ordered[k][1].get(alignment + lap, 1) == 0 for _, k, lap in axis]
    low = anchor
    while low > 0 and status[low - 1]:
        low -= 1
    high = anchor
    while high < len(axis) - 1 and status[high + 1]:
        high += 1
    if low == 0 or high == len(axis) - 1:
        raise WindowError("the window reaches past the unrolled points")
    return (phases[low - 1], phases[low]), (phases[high], phases[high + 1]), nominal, phases[anchor]


def resolved(low, high, resolution):
    return high - low <= resolution * (1 + RESOLUTION_SLACK)


def scan(points, nominal, period, resolution):
    """Window and margins around nominal, as (window, early, late) in the unit of the inputs.

    Each edge is taken half way between its passing and failing phase, and
    those two must lie no further apart than resolution.
    """
    (below, first), (last, above), nominal, _ = window_brackets(points, nominal, period)
    for low, high in ((below, first), (last, above)):
        if not resolved(low, high, resolution):
            raise WindowError(f"a window edge is bracketed to {(high - low) * 1e12:.1f} ps, "
                              f"coarser than {resolution * 1e12:.1f} ps")
    lower = 0.5 * (below + first)
    upper = 0.5 * (last + above)
    return upper - lower, nominal - lower, upper - nominal


def worst_margins(points, instants, period, resolution):
    """Window and the smallest early and late margins over several nominal instants."""
    if not instants:
        raise WindowError("no nominal instants")
    found = [scan(points, instant, period, resolution) for instant in instants]
    return found[0][0], min(item[1] for item in found), min(item[2] for item in found)


def cut(low, high, edge, step):
    """Phase that splits the bracket (low, high) of an edge expected at edge.

    The first cut falls on the expected edge. Later ones walk away from it,
    first by step and then by doubling distances, so an edge within one step
    of its expected place is closed after two cuts. A bracket no wider than
    two steps, or one whose next cut would pass its middle, is halved.
    """
    middle = 0.5 * (low + high)
    if high - low <= 2 * step:
        return middle
    if edge < low + step:
        return min(low + max(step, low - edge + step), middle)
    if edge > high - step:
        return max(high - max(step, edge - high + step), middle)
    return edge


def open_phase(points, period):
    """Middle of the widest gap between the points, modulo period."""
    phases = np.sort(np.array([start for start, _ in points], dtype=float) % period)
    gaps = np.diff(np.append(phases, phases[0] + period))
    widest = int(np.argmax(gaps))
    return phases[widest] + 0.5 * gaps[widest]


def next_phase(points, nominals, period, resolution, expected):
    """Source phase of the next point for the window around nominals.

    Returns the phase, the width of the bracket it splits and whether every
    edge is already resolved. Once they all are, the widest bracket is still
    halved, because a point that another search needs refines this one for
    nothing. While no point passes, the widest gap between points is tried.

    expected is where an edge should be, modulo period. The upper edge is
    looked for at its image in the bit after the passing phase nearest the
    nominal instant and the lower edge at its image in the bit before. A
    point that fails at every alignment lies in the aperture next to an edge,
    so a bracket that ends on such a point looks for its edge there instead.
    """
    if not points:
        raise WindowError("no points")
    if not any(count == 0 for _, errors in points for count in errors.values()):
        return open_phase(points, period), period, False
    aperture = [start for start, errors in points if not any(count == 0 for count in errors.values())]

    def in_aperture(phase):
        return any(abs((phase - start + 0.5 * period) % period - 0.5 * period) < 1e-15 for start in aperture)

    brackets = []
    for nominal in nominals:
        (below, first), (last, above), _, anchor = window_brackets(points, nominal, period)
        image = anchor + (expected - anchor) % period
        lower = below if in_aperture(below) else image - period
        upper = above if in_aperture(above) else image
        brackets += [(below, first, lower), (last, above, upper)]
    low, high, edge = max(brackets, key=lambda bracket: bracket[1] - bracket[0])
    done = all(resolved(below, above, resolution) for below, above, _ in brackets)
    return cut(low, high, edge, CUT_FRACTION * resolution), high - low, done


def output_phase(time, signal, period, settle):
    """Mean crossing instant of a stage output modulo period, from both edge directions."""
    times = crossings(time, signal, "both")
    times = times[times >= settle]
    if len(times) < 2:
        raise WindowError("output does not toggle")
    return circular_phase(times, period)


def pooled_phase(tables, name, period, settle):
    """Crossing instant of a retimed output modulo period, pooled over every point.

    A retimed output keeps its timing whatever the source phase, and one point
    alone may hold a single transition (m1b does at typ).
    """
    times = []
    for table in tables:
        found = crossings(table["time"], column(table, name), "both")
        times.extend(found[found >= settle])
    if not times:
        raise WindowError(f"{name} does not toggle")
    return circular_phase(times, period)


def circular_phase(times, period):
    """Mean of instants modulo period, taken on the circle so a wrap does no harm."""
    if len(times) == 0:
        raise WindowError("no instants to average")
    mean = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


# offsets, in bits of their own source, of the L2 outputs behind one L1 demux:
# (L1 output, L2 output) -> offset within a group of four
CHAIN_OFFSETS = {("a", "a"): 0, ("b", "a"): 1, ("a", "b"): 2, ("b", "b"): 3}


def chain_errors(streams, time, clock, period, settle):
    """Bit errors of the L2 outputs behind L1 demuxes against their sources.

    streams maps a source (start, bits) pair to a dictionary of L2 outputs
    keyed like CHAIN_OFFSETS. One alignment serves every output and every
    source, so the check also holds the claimed offsets and the interleave of
    the sources. The sources idle low before bit 0, which is compared too.
    Returns the smallest error count and the number of bits compared.
    """
    edges = crossings(time, clock, "rising")
    edges = edges[(edges >= settle) & (edges + 3 * period <= time[-1])]
    if len(edges) < 4:
        raise WindowError(f"only {len(edges)} clock edges for the chain check")
    index = np.rint((edges - edges[0]) / (4 * period)).astype(int)
    reads = []
    for (start, bits), outputs in streams:
        if set(outputs) != set(CHAIN_OFFSETS):
            raise WindowError("every L2 output of the chain is needed")
        idle = int(np.floor(start / period))
        padded = np.concatenate([np.zeros(idle, dtype=int), bits])
        for key, output in outputs.items():
            read = (np.interp(edges + 2 * period, time, output) > 0).astype(int)
            reads.append((padded, idle, CHAIN_OFFSETS[key], read))
    best = None
    for shift in range(-40, 40):
        count = 0
        for padded, idle, offset, read in reads:
            position = 4 * index + offset + shift + idle
            if position.min() < 0 or position.max() >= len(padded):
                count = None
                break
            count += int(np.sum(padded[position] != read))
        if count is not None and (best is None or count < best):
            best = count
    if best is None:
        raise WindowError("pattern is too short for the chain check")
    return best, len(reads) * len(edges)


L1_BIT = 200e-12
L2_BIT = 400e-12
L1_SETTLE = 1.5e-9
L2_SETTLE = 1.7e-9
L2_EDGES = 4
L1_RESOLUTION = 10e-12
L2_RESOLUTION = 20e-12

RECORD = "deser_points.txt"
TABLE = "deser_point_{index}"
DELAYS = ("td1", "td3")


def read_record(folder):
    """Source delays of every point run so far, in seconds, from lines 'index td1_ps td3_ps'."""
    path = os.path.join(folder, RECORD)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    record = []
    for number, fields in enumerate(lines):
        try:
            index, *delays = int(fields[0]), *(float(field) * 1e-12 for field in fields[1:])
        except (ValueError, IndexError):
            raise WindowError(f"{path}: unreadable line {' '.join(fields)!r}") from None
        if index != number or len(delays) != len(DELAYS):
            raise WindowError(f"{path}: line {' '.join(fields)!r} should read '{number} td1_ps td3_ps'")
        record.append(dict(zip(DELAYS, delays)))
    if not record:
        raise WindowError(f"{path} holds no point")
    return record


def read_points(folder):
    """Record and (name, table) of every point, each table checked against the record."""
    record = read_record(folder)
    pattern = re.compile(TABLE.format(index=r"(\d+)"))
    found = {int(match.group(1)) for name in os.listdir(folder) if (match := pattern.fullmatch(name))}
    extra = sorted(found - set(range(len(record))))
    if extra:
        raise WindowError(f"{folder} holds tables of points {extra} that {RECORD} does not list")
    names = [TABLE.format(index=index) for index in range(len(record))]
    return record, [(name, read_table(os.path.join(folder, name))) for name in names]


def column(table, name):
    if name not in table:
        raise WindowError(f"table has no column {name}")
    return table[name]


def diff(name):
    return f"v({name}p)-v({name}n)"


@dataclasses.dataclass
class Window:
    """Points of one swept demux and what its search needs."""

    delay: str
    points: list
    nominals: list
    period: float
    resolution: float
    expected: float


def sweep(tables, source, clock, outputs, period, settle, least=MIN_EDGES):
    """(start, errors) of one demux at every point."""
    points = []
    reference = None
    for name, table in tables:
        try:
            time = table["time"]
            start, bits = source_bits(time, column(table, f"v({source}pr)-v({source}nr)"), period)
            edges, first, second = captured(time, column(table, diff(clock)), column(table, diff(outputs[0])),
                                            column(table, diff(outputs[1])), period, settle, least)
            if reference is None:
                reference = edges[0]
            points.append((start, alignment_errors(start, bits, edges, first, second, period, reference, least)))
        except WindowError as error:
            raise WindowError(f"{name}, {source} into {outputs[0][:-1]}: {error}") from error
    return points


def clock_phase(table, clock, period, settle):
    """Crossing instant of a clock, both directions, modulo period."""
    times = crossings(table["time"], column(table, diff(clock)), "both")
    times = times[times >= settle]
    if len(times) < 2:
        raise WindowError(f"{clock} does not toggle")
    return circular_phase(times, period)


def reference_instants(table):
    """Clock-to-output delays of the reference sampler and latch, and the real instants of each L1 stream."""
    time = table["time"]
    clock_rise = crossings(time, column(table, diff("ck5")), "rising")
    clock_fall = crossings(time, column(table, diff("ck5")), "falling")
    clock_rise = clock_rise[clock_rise >= L1_SETTLE]
    clock_fall = clock_fall[clock_fall >= L1_SETTLE]
    sampler = output_phase(time, column(table, diff("sr")), L1_BIT, L1_SETTLE)
    latch = output_phase(time, column(table, diff("lr")), L1_BIT, L1_SETTLE)
    rise_phase = circular_phase(clock_rise, L1_BIT)
    fall_phase = circular_phase(clock_fall, L1_BIT)
    delays = {"sampler_tcq_ps": ((sampler - rise_phase) % L1_BIT) * 1e12,
              "latch_tcq_ps": ((latch - rise_phase) % L1_BIT) * 1e12}
    nominal = {
        "d0": sampler,
        "e1": latch,
        "d1": fall_phase + (sampler - rise_phase) % L1_BIT,
        "e0": fall_phase + (latch - rise_phase) % L1_BIT,
    }
    return delays, nominal


def windows(tables):
    """The three searched windows, and the reference delays and instants they rest on.

    Returns the windows by name, the reference clock-to-output delays, the
    real instants of the four L1 streams and the L1 output instants. A demux
    samples its input at its clock crossings, so that is where its window
    edges are expected.
    """
    first = tables[0][1]
    try:
        delays, nominal = reference_instants(first)
        expected = {clock: clock_phase(first, clock, period, L1_SETTLE)
                    for clock, period in (("ck2i", L1_BIT), ("ck2q", L1_BIT), ("ck4", L2_BIT))}
    except WindowError as error:
        raise WindowError(f"{tables[0][0]}: {error}") from error

    found = {}
    for kind, source, clock, outputs, streams in (("d0", "s1", "ck2i", ("l1a", "l1b"), ("d0", "e1")),
                                                  ("d1", "s2", "ck2q", ("m1a", "m1b"), ("d1", "e0"))):
        points = sweep(tables, source, clock, outputs, L1_BIT, L1_SETTLE)
        found[f"l1_{kind}"] = Window("td1", points, [nominal[stream] for stream in streams],
                                     L1_BIT, L1_RESOLUTION, expected[clock])

    # the L2 window is held against the instants where the L1 outputs change
    instants = {}
    for name in ("l1a", "l1b", "m1a", "m1b"):
        instants[name] = pooled_phase([table for _, table in tables], diff(name), L2_BIT, L1_SETTLE)
    points = sweep(tables, "s3", "ck4", ("l2sa", "l2sb"), L2_BIT, L2_SETTLE, L2_EDGES)
    found["l2"] = Window("td3", points, list(instants.values()), L2_BIT, L2_RESOLUTION, expected["ck4"])
    return found, delays, nominal, instants


def delay_for(phase, starts, delays, period):
    """Source delay that puts the source start at phase, modulo period.

    starts and delays are those of the points so far, whose difference is the
    fixed lag from the source to the demux input. The delay is kept within the
    bit that begins a quarter bit before the first point's delay, where the
    expected edges fall well inside.
    """
    starts = np.asarray(starts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(starts) == 0 or starts.shape != delays.shape:
        raise WindowError("every point needs its start and its delay")
    delay = phase - float(np.mean(starts - delays))
    lowest = delays[0] - 0.25 * period
    return lowest + (delay - lowest) % period


def widest(proposals):
    """The delay of the proposal with the widest bracket, for each delay name.

    proposals maps a delay name to (width, delay) pairs, one for each window
    that this delay moves. The first of equal widths wins.
    """
    chosen = {}
    for name, items in proposals.items():
        if not items:
            raise WindowError(f"no window proposes {name}")
        chosen[name] = max(items, key=lambda item: item[0])[1]
    return chosen


def next_delays(folder):
    """Source delays of the next point, and whether every window edge is resolved.

    Each window proposes the phase that splits its widest bracket. The two
    L1 windows share td1 (the D1 source runs 100 ps behind the D0 source), so
    td1 goes to the one with the wider bracket, and the other still learns
    from the point.
    """
    record, tables = read_points(folder)
    found, _, _, _ = windows(tables)
    proposals = {delay: [] for delay in DELAYS}
    done = True
    for window in found.values():
        phase, width, resolved_here = next_phase(window.points, window.nominals, window.period,
                                                 window.resolution, window.expected)
        done = done and resolved_here
        starts = [start for start, _ in window.points]
        delays = [point[window.delay] for point in record]
        proposals[window.delay].append((width, delay_for(phase, starts, delays, window.period)))
    return widest(proposals), done


def figures(folder):
    _, tables = read_points(folder)
    found, delays, nominal, instants = windows(tables)
    result = dict(delays)

    # L1 windows against the reference instants
    for kind, streams in (("d0", ("d0", "e1")), ("d1", ("d1", "e0"))):
        window = found[f"l1_{kind}"]
        for stream in streams:
            width, early, late = scan(window.points, nominal[stream], L1_BIT, L1_RESOLUTION)
            if stream == kind:
                result[f"l1_{kind}_window_ps"] = width * 1e12
            result[f"l1_{stream}_early_ps"] = early * 1e12
            result[f"l1_{stream}_late_ps"] = late * 1e12
    result["l1_margin_ps"] = min(result[f"l1_{s}_{side}_ps"] for s in ("d0", "d1", "e0", "e1") for side in ("early", "late")) - SKEW_PS

    # L2 window against the L1 output instants
    window = found["l2"]
    for kind, outputs in (("d0", ("l1a", "l1b")), ("d1", ("m1a", "m1b"))):
        width, early, late = worst_margins(window.points, [instants[name] for name in outputs], L2_BIT, L2_RESOLUTION)
        result[f"l2_{kind}_early_ps"] = early * 1e12
        result[f"l2_{kind}_late_ps"] = late * 1e12
    result["l2_window_ps"] = width * 1e12
    result["l2_margin_ps"] = min(result[f"l2_{k}_{side}_ps"] for k in ("d0", "d1") for side in ("early", "late"))

    # L1 into L2 chain at the point nearest the D0 instant, modulo one bit
    starts = np.array([start for start, _ in found["l1_d0"].points])
    distance = np.abs((starts - nominal["d0"] + 0.5 * L1_BIT) % L1_BIT - 0.5 * L1_BIT)
    name, table = tables[int(np.argmin(distance))]
    try:
        streams = []
        for source, prefix in (("s1", ("l2a", "l2b")), ("s2", ("l2c", "l2d"))):
            pair = source_bits(table["time"], column(table, f"v({source}pr)-v({source}nr)"), L1_BIT)
            outputs = {}
            for first_key, output in zip("ab", prefix):
                for second_key in "ab":
                    outputs[(first_key, second_key)] = column(table, diff(output + second_key))
            streams.append((pair, outputs))
        errors, compared = chain_errors(streams, table["time"], column(table, diff("ck4")), L1_BIT, L1_SETTLE)
    except WindowError as error:
        raise WindowError(f"{name}, chain: {error}") from error
    result["l2_chain_errors"] = errors
    result["l2_chain_bits"] = compared
    result["points"] = len(tables)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m teal.window",
                                     description="Figures of the deserialiser timing bench, or the delays of its next point.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"folder with {RECORD} and the point tables ($SIGNOFF_DIR)")
    parser.add_argument("--next", action="store_true",
                        help="print resolved = 0 or 1 and the source delays of the next point")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise WindowError("give the run folder or set SIGNOFF_DIR")
        if args.next:
            delays, done = next_delays(args.folder)
            lines = [f"resolved = {int(done)}"] + [f"{name}_ps = {value * 1e12:.3f}" for name, value in delays.items()]
        else:
            lines = [f"{name} = {value:.4g}" for name, value in figures(args.folder).items()]
    except WindowError as error:
        print(f"teal.window: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
