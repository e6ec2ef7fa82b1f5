"""PRBS7 patterns and the PWL sources that carry them into a deck."""

import argparse

ORDER = 7
PERIOD = 2**ORDER - 1
RAMP_PER_20_80 = 1 / 0.6
PAIRS_PER_LINE = 6


class PrbsError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1 from a register that starts at seed.

    The register holds the last seven bits with the oldest in bit 6. The
    oldest bit is sent, and stages 7 and 6 (bits 6 and 5) are XORed into the
    new bit, so the seven bits of the seed leave first, MSB first.
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise PrbsError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed <= PERIOD:
        raise PrbsError(f"seed must be 1 to {PERIOD}, not {seed}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise PrbsError(f"count must be a non-negative integer, not {count!r}")

    state = seed
    bits = []
    for _ in range(count):
        oldest = (state >> 6) & 1
        feedback = oldest ^ ((state >> 5) & 1)
        state = ((state << 1) | feedback) & PERIOD
        bits.append(oldest)
    return bits


def with_run(count, after, length, seed=0x7F):
    """count bits of PRBS7 with one run of `length` identical digits inserted.

    The run goes in at the first boundary at or after bit `after` where the
    bits on both sides are equal, and takes the other value, so it is exactly
    `length` long. The PRBS7 carries on after it where it left off. Returns
    the bits and the index of the run's first bit.
    """
    if isinstance(length, bool) or not isinstance(length, int) or length < 1:
        raise PrbsError(f"run length must be a positive integer, not {length!r}")
    if isinstance(after, bool) or not isinstance(after, int) or after < 1:
        raise PrbsError(f"the run must follow at least one bit, not {after!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < after + length + 1:
        raise PrbsError(f"{count!r} bits do not hold {after} bits, the run and a bit after it")
    pattern = prbs7(count - length + PERIOD, seed)
    at = after
    while pattern[at - 1] != pattern[at]:
        at += 1
    if at + length >= count:
        raise PrbsError(f"{count} bits end before the run at bit {at} does")
    bits = pattern[:at] + [1 - pattern[at]] * length + pattern[at:count - length]
    return bits, at


def _checked_bits(bits):
    bits = list(bits)
    if not bits:
        raise PrbsError("no bits to send")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise PrbsError(f"bits must be 0 or 1, not {bit!r}")
    return bits


def pwl_points(bits, period, start, edge=30e-12, low=0.0, high=1.0):
    """Corner points (time, volts) of the true data source.

    Every edge is a straight ramp centred on its bit boundary, 30 ps from 20 to
    80 % by default. Before start the source idles at mid level, and the first
    bit is reached by half a ramp of the same slope, so the mid crossing of
    every edge, the first included, falls exactly on a boundary.
    """
    bits = _checked_bits(bits)
    if not period > 0:
        raise PrbsError(f"period must be positive, not {period}")
    boundaries = [start + index * period for index in range(len(bits) + 1)]
    return pwl_points_at(bits, boundaries, edge, low, high)


def pwl_points_at(bits, boundaries, edge=30e-12, low=0.0, high=1.0):
    """Corner points of the true data source with bit k from boundaries[k] to boundaries[k + 1].

    The edges are as in pwl_points; each bit may have its own length.
    """
    bits = _checked_bits(bits)
    boundaries = [float(time) for time in boundaries]
    if len(boundaries) != len(bits) + 1:
        raise PrbsError(f"{len(bits)} bits need {len(bits) + 1} boundaries, not {len(boundaries)}")
    if not edge > 0:
        raise PrbsError(f"edge must be positive, not {edge}")
    if not boundaries[0] >= 0:
        raise PrbsError(f"start must not be negative, not {boundaries[0]}")
    ramp = edge * RAMP_PER_20_80
    shortest = min(later - earlier for earlier, later in zip(boundaries, boundaries[1:]))
    if not ramp < shortest:
        raise PrbsError(f"a {edge * 1e12:g} ps edge does not fit in a {shortest * 1e12:g} ps bit")

    start = boundaries[0]
    middle = (low + high) / 2
    level = {0: low, 1: high}
    points = [(0.0, middle)]
    if start > 0:
        points.append((start, middle))
    points.append((start + ramp / 2, level[bits[0]]))

    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = boundaries[index]
            points.append((boundary - ramp / 2, level[bits[index - 1]]))
            points.append((boundary + ramp / 2, level[bits[index]]))
    return points


def _source_lines(name, node, reference, points):
    pairs = [f"{time * 1e12:.4f}p {volts:.6g}" for time, volts in points]
    lines = [f"{name} {node} {reference} pwl("]
    for first in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + PAIRS_PER_LINE]))
    lines.append("+ )")
    return lines


def pwl_sources(bits, period, start, edge=30e-12, names=("vdp", "vdn"),
                nodes=("dp", "dn"), reference="0", low=0.0, high=1.0):
    """ngspice lines for the complementary dp and dn data sources."""
    true_points = pwl_points(bits, period, start, edge, low, high)
    complement = [(time, low + high - volts) for time, volts in true_points]
    lines = _source_lines(names[0], nodes[0], reference, true_points)
    lines += _source_lines(names[1], nodes[1], reference, complement)
    return "\n".join(lines) + "\n"


def read_times(path):
    """Times in s, one a line"""
    times = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                times.append(float(text))
            except ValueError:
                raise PrbsError(f"{path}:{number}: not a time: {text!r}") from None
    if not times:
        raise PrbsError(f"{path}: no times")
    return times


def main(arguments=None):
    parser = argparse.ArgumentParser(description="PRBS7 PWL sources for dp and dn")
    parser.add_argument("--bits", type=int, required=True, help="number of bits")
    parser.add_argument("--ui-ns", type=float, required=True, help="bit period in ns")
    parser.add_argument("--start-ns", type=float, default=0.0, help="first bit boundary in ns")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F,
                        help="register start state, 1 to 127 (0x.. allowed)")
    parser.add_argument("--edge-ps", type=float, default=30.0, help="20 to 80 %% edge in ps")
    parser.add_argument("--sent", help="also write the bits to this file as 0 and 1")
    parser.add_argument("--run", type=int, default=0,
                        help="insert one run of this many identical digits")
    parser.add_argument("--run-after", type=int, default=PERIOD,
                        help="earliest bit of the run (%(default)s, one whole pattern)")
    options = parser.parse_args(arguments)
    try:
        if options.run:
            bits, _ = with_run(options.bits, options.run_after, options.run, options.seed)
        else:
            bits = prbs7(options.bits, seed=options.seed)
        text = pwl_sources(bits, options.ui_ns * 1e-9, options.start_ns * 1e-9,
                           edge=options.edge_ps * 1e-12)
    except (PrbsError, OSError) as error:
        parser.error(str(error))
    if options.sent:
        with open(options.sent, "w") as sent:
            sent.write("".join(str(bit) for bit in bits) + "\n")
    print(text, end="")


if __name__ == "__main__":
    main()
