"""Oscillator band map figures from the vco bench table.

The bench writes one row per simulated point (band, fine code, frequency,
start time, I-to-Q phase, current) and a waveform of the I and Q clocks at
mid code on the band centred nearest 5 GHz. It runs only the two ends of the
map, the bands around the 4.75 to 5.25 GHz window and the mid-code bands, so
we check that the points it ran are in the order the design promises before
taking the range from the ends and the coverage from the window bands. A
second table holds the same mid-code point with every input at its level and
with each input of the clocking parent (VCC, vbn and the DAC's reference) moved
on its own, which gives the pushing of each with the other inputs held.
"""

import math
import os
import sys

import numpy as np

WINDOW_GHZ = (4.75, 5.25)
COLUMNS = ("band", "fine", "f_ghz", "start_ns", "iq_deg", "icc_ma")
PUSH_COLUMNS = ("band", "fine", "input", "level_mv", "f_ghz")
PUSH_INPUTS = ("vcc", "vbn", "dacref")
# The pushing points run ten periods on a finer step than the map point at the
# same codes, so their mean may differ from it by a little heating drift only.
PUSH_MAP_TOLERANCE = 0.01
FINE_MID = 128
FINE_ENDS = (0, 255)
LOWEST_POINT = (31, 0)
HIGHEST_POINT = (0, 255)
FAILED = "failed"


class MapError(ValueError):
    """The table or waveform is missing, garbled or incomplete."""


def numbered_rows(path, columns, what):
    """(line number, fields) of each row under a header that must read as columns."""
    if not os.path.isfile(path):
        raise MapError(f"no {what} at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != columns:
        raise MapError(f"{path}: header must be {' '.join(columns)}")
    return enumerate(lines[1:], start=2)


def numbers(path, number, fields, columns):
    """One row's fields as finite numbers under their column names."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MapError(f"{path}:{number}: not a number in {fields}") from None
    if not all(math.isfinite(value) for value in values):
        raise MapError(f"{path}:{number}: non-finite value")
    return dict(zip(columns, values))


def read_table(path):
    rows = []
    seen = set()
    for number, fields in numbered_rows(path, COLUMNS, "band table"):
        if len(fields) != len(COLUMNS):
            raise MapError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        if FAILED in fields:
            raise MapError(f"{path}:{number}: measure failed at band {fields[0]} fine {fields[1]}")
        row = numbers(path, number, fields, COLUMNS)
        row["band"] = int(row["band"])
        row["fine"] = int(row["fine"])
        if row["f_ghz"] <= 0:
            raise MapError(f"{path}:{number}: frequency must be positive")
        point = (row["band"], row["fine"])
        if point in seen:
            raise MapError(f"{path}:{number}: band {point[0]} fine {point[1]} appears twice")
        seen.add(point)
        rows.append(row)
    if not rows:
        raise MapError(f"{path}: no rows")
    return rows


def check_order(rows):
    """Fail unless the frequency falls as the band code rises and rises with
    the fine code. Every pair of points whose codes are ordered is compared,
    because the bench runs only a few points of most bands."""
    points = sorted((row["band"], row["fine"], row["f_ghz"]) for row in rows)
    for band, fine, f_ghz in points:
        for other_band, other_fine, other_ghz in points:
            if (other_band, other_fine) == (band, fine):
                continue
            if other_band >= band and other_fine <= fine and other_ghz >= f_ghz:
                raise MapError(
                    f"map out of order: band {other_band} fine {other_fine} at {other_ghz:.4f} GHz "
                    f"is not below band {band} fine {fine} at {f_ghz:.4f} GHz")


def map_ends(rows):
    """Lowest and highest frequency of the map, taken at its two end points."""
    by_point = {(row["band"], row["fine"]): row["f_ghz"] for row in rows}
    for point in (LOWEST_POINT, HIGHEST_POINT):
        if point not in by_point:
            raise MapError(f"no row for band {point[0]} fine {point[1]}")
    return by_point[LOWEST_POINT], by_point[HIGHEST_POINT]


def band_ranges(rows):
    """Lowest and highest frequency of each band over the fine codes given."""
    ranges = {}
    for row in rows:
        low, high = ranges.get(row["band"], (math.inf, -math.inf))
        ranges[row["band"]] = (min(low, row["f_ghz"]), max(high, row["f_ghz"]))
    return ranges


def holes(ranges, window=WINDOW_GHZ):
    """Widths of the stretches of the window that no band range reaches, in GHz."""
    low, high = window
    reached = low
    for start, stop in sorted(ranges.values()):
        if start > reached:
            yield min(start, high) - reached
        reached = max(reached, stop)
        if reached >= high:
            return
    yield high - reached


def gap_mhz(ranges, window=WINDOW_GHZ):
    """Widest stretch of the window that no band range reaches, in MHz."""
    return max(holes(ranges, window), default=0.0) * 1e3


def uncovered_mhz(ranges, window=WINDOW_GHZ):
    """All of the window that no band range reaches, summed over every hole, in MHz."""
    return sum(holes(ranges, window)) * 1e3


def fine_reach(rows):
    """Smallest fine reach up and down from mid code, and the largest band
    step at mid code, over the bands that have a mid-code row (percent)."""
    by_point = {(row["band"], row["fine"]): row["f_ghz"] for row in rows}
    mid_bands = sorted(band for band, fine in by_point if fine == FINE_MID)
    if not mid_bands:
        raise MapError("no mid-code rows")
    up, down = math.inf, math.inf
    for band in mid_bands:
        try:
            low, mid, high = (by_point[(band, fine)] for fine in (FINE_ENDS[0], FINE_MID, FINE_ENDS[1]))
        except KeyError:
            raise MapError(f"band {band} lacks a fine-code end") from None
        up = min(up, 100 * (high / mid - 1))
        down = min(down, 100 * (1 - low / mid))
    steps = [100 * abs(by_point[(band, FINE_MID)] / by_point[(band + 1, FINE_MID)] - 1)
             for band in mid_bands if band + 1 in mid_bands]
    if not steps:
        raise MapError("mid-code rows on adjacent bands are needed for the band step")
    return up, down, max(steps)


def read_pushing(path):
    """Rows of the pushing table: one band and fine code with each input at two or
    more levels."""
    rows = []
    for number, fields in numbered_rows(path, PUSH_COLUMNS, "pushing table"):
        if FAILED in fields:
            raise MapError(f"{path}:{number}: measure failed at band {fields[0]} fine {fields[1]}, "
                           f"pushing point {fields[2] if len(fields) > 2 else '?'}")
        if len(fields) != len(PUSH_COLUMNS):
            raise MapError(f"{path}:{number}: expected {len(PUSH_COLUMNS)} fields, got {len(fields)}")
        if fields[2] not in PUSH_INPUTS:
            raise MapError(f"{path}:{number}: unknown input {fields[2]}")
        columns = [name for name in PUSH_COLUMNS if name != "input"]
        row = numbers(path, number, fields[:2] + fields[3:], columns)
        row["input"] = fields[2]
        if row["f_ghz"] <= 0:
            raise MapError(f"{path}:{number}: frequency must be positive")
        rows.append(row)
    return rows


def slope(rows, column):
    """Change of a column per mV of the input level, between the lowest and the
    highest level of the rows."""
    steps = sorted(rows, key=lambda row: row["level_mv"])
    low, high = steps[0], steps[-1]
    if len({row["level_mv"] for row in rows}) != len(rows) or high["level_mv"] <= low["level_mv"]:
        raise MapError(f"pushing of {rows[0]['input']} needs distinct levels")
    return (high[column] - low[column]) / (high["level_mv"] - low["level_mv"])


def pushing_ppm_mv(rows, source="vcc"):
    """Frequency change per mV of one input between its lowest and highest level,
    in ppm of their mean, with the codes of the point and the mean."""
    rows = [row for row in rows if row["input"] == source]
    if len(rows) < 2:
        raise MapError(f"pushing of {source} needs two levels, the table has {len(rows)}")
    codes = {(int(row["band"]), int(row["fine"])) for row in rows}
    if len(codes) != 1:
        raise MapError(f"pushing rows must share one band and fine code, not {sorted(codes)}")
    levels = sorted(rows, key=lambda row: row["level_mv"])
    mean = (levels[0]["f_ghz"] + levels[-1]["f_ghz"]) / 2
    return slope(rows, "f_ghz") / mean * 1e6, codes.pop(), mean


def check_pushing_point(rows, point, mean_ghz):
    """Fail unless the pushing point is a mid-code point of the map and sits at
    its frequency."""
    by_point = {(row["band"], row["fine"]): row["f_ghz"] for row in rows}
    if point not in by_point:
        raise MapError(f"pushing point band {point[0]} fine {point[1]} is not in the map")
    if abs(mean_ghz / by_point[point] - 1) > PUSH_MAP_TOLERANCE:
        raise MapError(f"pushing point band {point[0]} fine {point[1]} runs at {mean_ghz:.4f} GHz "
                       f"against {by_point[point]:.4f} GHz in the map")


def rising_crossings(time, signal):
    """Times where the signal crosses zero upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, min_cycles=3):
    crossings = rising_crossings(time, signal)
    if len(crossings) < min_cycles + 1:
        raise MapError(f"only {len(crossings)} rising crossings")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def iq_phase_deg(time, clock_i, clock_q, min_cycles=3):
    """Mean lag of Q behind I in degrees, wrapped to (-180, 180]."""
    rise_i = rising_crossings(time, clock_i)
    rise_q = rising_crossings(time, clock_q)
    if len(rise_i) < min_cycles + 1 or len(rise_q) < min_cycles:
        raise MapError("too few crossings for the I/Q phase")
    period = (rise_i[-1] - rise_i[0]) / (len(rise_i) - 1)
    lags = []
    for start in rise_i[:-1]:
        later = rise_q[rise_q >= start]
        if len(later):
            lags.append((later[0] - start) / period * 360.0)
    phase = float(np.mean(lags))
    return phase - 360.0 if phase > 180.0 else phase


def read_wave(path, settled_from=0.5):
    """Time, I and Q clock from the bench waveform, keeping only the part after
    the given fraction of the record, once the oscillation has started."""
    if not os.path.isfile(path):
        raise MapError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MapError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise MapError(f"{path}: expected time, I and Q columns")
    time = data[:, 0]
    keep = time >= time[0] + settled_from * (time[-1] - time[0])
    return time[keep], data[keep, 1], data[keep, 2]


def figures(table_path, wave_path=None, push_path=None):
    rows = read_table(table_path)
    check_order(rows)
    low, high = map_ends(rows)
    ranges = band_ranges(rows)
    up, down, step = fine_reach(rows)
    result = {
        "low_ghz": low,
        "high_ghz": high,
        "gap_mhz": gap_mhz(ranges),
        "uncovered_mhz": uncovered_mhz(ranges),
        # worst over the points the bench ran, not over the whole map
        "start_ns": max(row["start_ns"] for row in rows),
        "fine_up_pct": up,
        "fine_down_pct": down,
        "band_step_max_pct": step,
    }
    if wave_path is not None:
        time, clock_i, clock_q = read_wave(wave_path)
        result["iq_phase_deg"] = iq_phase_deg(time, clock_i, clock_q)
        result["wave_ghz"] = frequency(time, clock_i) * 1e-9
    if push_path is not None:
        push_rows = read_pushing(push_path)
        points = set()
        for source, name in (("vcc", "vcc_pushing_ppm_mv"), ("vbn", "vbn_pushing_ppm_mv"),
                             ("dacref", "dac_ref_pushing_ppm_mv")):
            pushing, point, mean_ghz = pushing_ppm_mv(push_rows, source)
            check_pushing_point(rows, point, mean_ghz)
            points.add(point)
            result[name] = pushing
        if len(points) != 1:
            raise MapError(f"pushing inputs ran at different codes {sorted(points)}")
    return result


def main(argv):
    if len(argv) not in (2, 3, 4):
        print("usage: python3 -m teal.vco_map TABLE [WAVEFORM [PUSHING]]", file=sys.stderr)
        return 2
    table = argv[1]
    # signoff starts the post step in the project root, the deck writes in its run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(table):
        table = os.path.join(folder, table)
    wave = argv[2] if len(argv) == 3 else os.path.join(os.path.dirname(table), "vco_wave.txt")
    if folder and not os.path.isabs(wave):
        wave = os.path.join(folder, wave)
    push = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(table), "vco_push.txt")
    if folder and not os.path.isabs(push):
        push = os.path.join(folder, push)
    for name, value in figures(table, wave, push).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
