"""Pass windows and margins of the deserialiser timing bench."""

import glob
import os
import re
import sys

import numpy as np


class WindowError(ValueError):
    pass


SKEW_PS = 30.0
MIN_EDGES = 6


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


def scan(points, nominal, period):
    """Window and margins from a phase sweep.

    points holds (start, errors) for every step, errors being the alignment
    dictionary of alignment_errors. A step delayed by one whole bit shows the
    same sampling as its own with the alignment one higher, so the sweep is
    unrolled one bit either way before the window around nominal is read.
    Returns (window, early, late) in the unit of the inputs. Edges lie half
    way between the last passing and the first failing phase.
    """
    if len(points) < 4:
        raise WindowError("a sweep needs at least four steps")
    starts = np.array([start for start, _ in points], dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise WindowError("steps must move the source later")
    step = float(np.median(np.diff(starts)))
    if starts[-1] - starts[0] + step < 0.95 * period:
        raise WindowError("the sweep covers less than one bit")

    centre = 0.5 * (starts[0] + starts[-1])
    nominal = nominal + period * np.round((centre - nominal) / period)

    def passes(phase_index, lap, alignment):
        return points[phase_index][1].get(alignment + lap, 1) == 0

    axis = sorted((starts[k] + lap * period, k, lap) for lap in (-1, 0, 1) for k in range(len(points)))
    phases = np.array([entry[0] for entry in axis])

    # alignment of the passing phase nearest the nominal instant
    order = np.argsort(np.abs(phases - nominal))
    alignment = None
    for position in order:
        _, k, lap = axis[position]
        clean = [shift for shift, count in points[k][1].items() if count == 0]
        if clean:
            alignment = clean[0] - lap
            anchor = position
            break
    if alignment is None:
        raise WindowError("no step passes at any alignment")

    status = [passes(k, lap, alignment) for _, k, lap in axis]
    low = anchor
    while low > 0 and status[low - 1]:
        low -= 1
    high = anchor
    while high < len(axis) - 1 and status[high + 1]:
        high += 1
    if low == 0 or high == len(axis) - 1:
        raise WindowError("the window reaches past the unrolled sweep")
    lower_edge = 0.5 * (phases[low - 1] + phases[low])
    upper_edge = 0.5 * (phases[high] + phases[high + 1])
    return upper_edge - lower_edge, nominal - lower_edge, upper_edge - nominal


def worst_margins(points, instants, period):
    """Window and the smallest early and late margins over several nominal instants."""
    if not instants:
        raise WindowError("no nominal instants")
    found = [scan(points, instant, period) for instant in instants]
    return found[0][0], min(item[1] for item in found), min(item[2] for item in found)


def output_phase(time, signal, period, settle):
    """Mean crossing instant of a stage output modulo period, from both edge directions."""
    times = crossings(time, signal, "both")
    times = times[times >= settle]
    if len(times) < 2:
        raise WindowError("output does not toggle")
    return circular_phase(times, period)


def pooled_phase(tables, name, period, settle):
    """Crossing instant of a retimed output modulo period, pooled over every step.

    A retimed output keeps its timing whatever the source phase, and one step
    alone may hold too few transitions.
    """
    times = []
    for table in tables:
        found = crossings(table["time"], column(table, name), "both")
        times.extend(found[found >= settle])
    if len(times) < 2:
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


def step_files(folder):
    paths = glob.glob(os.path.join(folder, "deser_step_*"))
    numbered = {}
    for path in paths:
        match = re.fullmatch(r"deser_step_(\d+)", os.path.basename(path))
        if match:
            numbered[int(match.group(1))] = path
    if len(numbered) < 4:
        raise WindowError(f"{folder} holds {len(numbered)} step tables")
    if sorted(numbered) != list(range(len(numbered))):
        raise WindowError(f"step tables in {folder} are not numbered 0 to {len(numbered) - 1}")
    return [numbered[k] for k in range(len(numbered))]


L1_BIT = 200e-12
L2_BIT = 400e-12
L1_SETTLE = 1.5e-9
L2_SETTLE = 1.7e-9
L2_EDGES = 4


def column(table, name):
    if name not in table:
        raise WindowError(f"table has no column {name}")
    return table[name]


def diff(name):
    return f"v({name}p)-v({name}n)"


def figures(folder):
    tables = [read_table(path) for path in step_files(folder)]
    result = {}

    # nominal instants from the reference sampler and latch
    first = tables[0]
    time = first["time"]
    clock_rise = crossings(time, column(first, diff("ck5")), "rising")
    clock_fall = crossings(time, column(first, diff("ck5")), "falling")
    clock_rise = clock_rise[clock_rise >= L1_SETTLE]
    clock_fall = clock_fall[clock_fall >= L1_SETTLE]
    sampler = output_phase(time, column(first, diff("sr")), L1_BIT, L1_SETTLE)
    latch = output_phase(time, column(first, diff("lr")), L1_BIT, L1_SETTLE)
    rise_phase = circular_phase(clock_rise, L1_BIT)
    fall_phase = circular_phase(clock_fall, L1_BIT)
    result["sampler_tcq_ps"] = ((sampler - rise_phase) % L1_BIT) * 1e12
    result["latch_tcq_ps"] = ((latch - rise_phase) % L1_BIT) * 1e12
    nominal = {
        "d0": sampler,
        "e1": latch,
        "d1": fall_phase + (sampler - rise_phase) % L1_BIT,
        "e0": fall_phase + (latch - rise_phase) % L1_BIT,
    }

    # L1 sweeps
    l1 = {}
    for kind, source, clock, outputs in (("d0", "s1", "ck2i", ("l1a", "l1b")), ("d1", "s2", "ck2q", ("m1a", "m1b"))):
        points = []
        reference = None
        for table in tables:
            start, bits = source_bits(table["time"], column(table, f"v({source}pr)-v({source}nr)"), L1_BIT)
            edges, read_a, read_b = captured(table["time"], column(table, diff(clock)), column(table, diff(outputs[0])), column(table, diff(outputs[1])), L1_BIT, L1_SETTLE)
            if reference is None:
                reference = edges[0]
            points.append((start, alignment_errors(start, bits, edges, read_a, read_b, L1_BIT, reference)))
        l1[kind] = points
    for kind, stream in (("d0", "d0"), ("d0", "e1"), ("d1", "d1"), ("d1", "e0")):
        window, early, late = scan(l1[kind], nominal[stream], L1_BIT)
        if stream == kind:
            result[f"l1_{kind}_window_ps"] = window * 1e12
        result[f"l1_{stream}_early_ps"] = early * 1e12
        result[f"l1_{stream}_late_ps"] = late * 1e12
    result["l1_margin_ps"] = min(result[f"l1_{s}_{side}_ps"] for s in ("d0", "d1", "e0", "e1") for side in ("early", "late")) - SKEW_PS

    # L2 sweep against the L1 output instants
    points = []
    reference = None
    for table in tables:
        start, bits = source_bits(table["time"], column(table, "v(s3pr)-v(s3nr)"), L2_BIT)
        edges, read_a, read_b = captured(table["time"], column(table, diff("ck4")), column(table, diff("l2sa")), column(table, diff("l2sb")), L2_BIT, L2_SETTLE, L2_EDGES)
        if reference is None:
            reference = edges[0]
        points.append((start, alignment_errors(start, bits, edges, read_a, read_b, L2_BIT, reference, L2_EDGES)))
    for kind, outputs in (("d0", ("l1a", "l1b")), ("d1", ("m1a", "m1b"))):
        instants = [pooled_phase(tables, diff(name), L2_BIT, L1_SETTLE) for name in outputs]
        window, early, late = worst_margins(points, instants, L2_BIT)
        result[f"l2_{kind}_early_ps"] = early * 1e12
        result[f"l2_{kind}_late_ps"] = late * 1e12
    result["l2_window_ps"] = window * 1e12
    result["l2_margin_ps"] = min(result[f"l2_{k}_{side}_ps"] for k in ("d0", "d1") for side in ("early", "late"))

    # L1 into L2 chain at the step nearest the D0 nominal instant
    starts = np.array([start for start, _ in l1["d0"]])
    target = nominal["d0"] + L1_BIT * np.round((np.mean(starts) - nominal["d0"]) / L1_BIT)
    table = tables[int(np.argmin(np.abs(starts - target)))]
    streams = []
    for source, prefix in (("s1", ("l2a", "l2b")), ("s2", ("l2c", "l2d"))):
        pair = source_bits(table["time"], column(table, f"v({source}pr)-v({source}nr)"), L1_BIT)
        outputs = {}
        for first_key, name in zip("ab", prefix):
            for second_key in "ab":
                outputs[(first_key, second_key)] = column(table, diff(name + second_key))
        streams.append((pair, outputs))
    errors, compared = chain_errors(streams, table["time"], column(table, diff("ck4")), L1_BIT, L1_SETTLE)
    result["l2_chain_errors"] = errors
    result["l2_chain_bits"] = compared
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WindowError("give the run folder or set SIGNOFF_DIR")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
