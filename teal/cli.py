"""Waveform figures for the lane and stress benches.

Subcommands:
  period   mean period of a (differential) signal over N periods
  compare  sample the 32 data and 32 edge lanes, count PRBS and edge errors
  eye      eye height at the sampler input at the data sampling instants
  energy   energy per bit drawn from the supplies over a window
  offset   sampling offset of the I clock edges against the lock points
  transmitted  bits, boundaries and lock points of the clock-timed transmitter
  soa      HBTs named by the ngspice SOA check in a run log
  lvmax    largest voltage across any sg13_lv device in a transient
  emitter  largest npn13G2 emitter current per emitter in a transient
  drift    clock phase through a run of identical digits against the traffic before it

Every figure is printed as one `name = value` line on stdout. Any failure
prints a message on stderr and exits with status 2, and no figure is
printed. Vector names are those of the raw file, with or without v( ), for
example `xrx.qp` or `v(xrx.qp)`. Lane patterns hold {k} for the lane number.
Run `python3 -m teal.cli SUBCOMMAND --help` for the options of each.

Example:
  python3 -m teal.cli period --raw idle.raw --vector xclk.ip --minus xclk.in --periods 50
"""

import argparse
import math
import sys

import numpy as np

from teal import drift, lane, prbs, raw, stress, wave


class UsageError(ValueError):
    pass


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise UsageError(f"{name} came out as {value}")
    return f"{name} = {value:.10g}"


def signal(plot, plus, minus=None):
    value = np.real(plot.vector(plus))
    if minus:
        value = value - np.real(plot.vector(minus))
    return value


def transient(path):
    plot = raw.read(path, "tran")
    if plot.kinds[0] != "time":
        raise UsageError(f"{path}: the transient plot has no time axis")
    return plot


def window(times, start, stop):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


# subcommands

def run_period(args):
    plot = transient(args.raw)
    result = wave.period(plot.axis, signal(plot, args.vector, args.minus), args.level,
                         args.edge, args.periods, args.start, args.stop, args.hysteresis)
    return [
        ("period_s", result.period),
        ("frequency_ghz", result.frequency / 1e9),
        ("spread_ppm", result.spread_ppm),
        ("periods", result.periods),
        ("last_edge_s", result.last),
    ]


def lane_vectors(plot, pattern, count):
    if "{k}" not in pattern:
        raise UsageError(f"lane pattern '{pattern}' holds no {{k}}")
    return [np.real(plot.vector(pattern.format(k=k))) for k in range(count)]


def supply_level(plot, args):
    if (args.vdd is None) == (args.vdd_node is None):
        raise UsageError("give exactly one of --vdd and --vdd-node")
    if args.vdd is not None:
        return args.vdd
    return np.real(plot.vector(args.vdd_node))


def run_compare(args):
    plot = transient(args.raw)
    time = plot.axis
    clock = np.real(plot.vector(args.clock))
    vdd = supply_level(plot, args)
    data = lane.sample_lanes(time, lane_vectors(plot, args.data, args.lanes), clock, vdd,
                             args.clock_edge, args.delay)
    edge = lane.sample_lanes(time, lane_vectors(plot, args.edges, args.lanes), clock, vdd,
                             args.clock_edge, args.delay)
    sent = lane.read_bits(args.sent)

    # the first compared word is the first one read at or after --skip-before
    words = int(np.count_nonzero(data.instants < args.skip_before))
    if words >= len(data.instants):
        raise UsageError("no lane_clk edge after --skip-before")
    first = data.instants[words]
    low, high = lane.search_window(first, args.lock_start, args.ui, args.latency, args.search)
    skip = words * args.lanes
    result = lane.compare(data.bits, sent, skip, high, args.min_bits, low)
    # the last word's final edge is read only with the word after it
    edges = lane.serial_edges(edge.bits, args.lanes)
    span = slice(skip, min(skip + result.bits, len(edges)))
    wrong, checked = lane.edge_errors(data.bits[span], edges[span])

    return [
        ("errors", result.errors),
        ("bits", result.bits),
        ("offset", result.offset),
        ("latency_ns", (first - args.lock_start - result.offset * args.ui) * 1e9),
        ("edge_errors", wrong),
        ("edge_bits", checked),
        ("words", len(data.instants)),
        ("unsettled", data.unsettled + edge.unsettled),
    ]


def run_eye(args):
    plot = transient(args.raw)
    time = plot.axis
    clock = signal(plot, args.clock, args.clock_minus)
    instants = wave.crossings(time, clock, args.clock_level, args.clock_edge) + args.delay
    instants = window(instants, args.start, args.stop)
    instants = instants[instants <= time[-1]]
    if len(instants) == 0:
        raise UsageError("no sampling instant inside the window")
    differential = signal(plot, args.vector, args.minus)
    decided = (wave.sample(time, differential, instants) > 0).astype(np.uint8)

    # the sent bit at each instant comes from the alignment with the fewest errors
    sent = lane.read_bits(args.sent)
    low, high = lane.search_window(instants[0], args.lock_start, args.ui, 0.0, args.search)
    aligned = lane.compare(decided, sent, 0, high, args.min_bits, low)
    bits = sent[aligned.offset:aligned.offset + aligned.bits]
    height = lane.eye_height_mv(time, differential, instants[:aligned.bits], bits)

    return [
        ("eye_height_mv", height),
        ("eye_bits", aligned.bits),
        ("eye_errors", aligned.errors),
        ("eye_offset", aligned.offset),
    ]


def run_energy(args):
    plot = transient(args.raw)
    supplies = []
    for pair in args.supply:
        voltage, comma, current = pair.partition(",")
        if not comma or not voltage or not current:
            raise UsageError(f"--supply takes VOLTAGE,CURRENT, not '{pair}'")
        supplies.append((np.real(plot.vector(voltage)), np.real(plot.vector(current))))
    if (args.ui is None) == (args.bits is None):
        raise UsageError("give exactly one of --ui and --bits")
    if args.ui is not None and not args.ui > 0:
        raise UsageError("--ui must be positive")
    duration = args.stop - args.start
    bits = args.bits if args.bits is not None else duration / args.ui
    energy = lane.energy_pj_per_bit(plot.axis, supplies, args.start, args.stop, bits)
    return [
        ("energy_pj", energy),
        ("power_mw", energy * 1e-12 * bits / duration * 1e3),
        ("energy_bits", bits),
    ]


def run_transmitted(args):
    plot = transient(args.raw)
    clock = signal(plot, args.clock, args.clock_minus)
    edges = window(wave.crossings(plot.axis, clock, 0.0, "both"), args.start, None)
    launch = lane.transmitted(plot.axis, signal(plot, args.vector, args.minus), edges, args.delay)
    if len(launch.bits) < args.min_bits:
        raise UsageError(f"the transmitter sent {len(launch.bits)} bits, {args.min_bits} needed")
    with open(args.sent, "w") as handle:
        handle.write("".join(str(int(bit)) for bit in launch.bits) + "\n")
    write_times(args.boundaries, launch.boundaries)
    write_times(args.locks, launch.boundaries + args.lock_delay)
    return [
        ("sent_bits", len(launch.bits)),
        ("ui_s", launch.ui),
        ("first_boundary_s", launch.boundaries[0]),
        ("lock_start_s", launch.boundaries[0] + args.lock_delay),
        ("launch_offset_ps", launch.offset * 1e12),
        ("launch_jitter_ps", launch.jitter * 1e12),
        ("launch_spread_ps", launch.spread * 1e12),
    ]


def write_times(path, times):
    with open(path, "w") as handle:
        handle.write("".join(f"{float(time)!r}\n" for time in times))


def read_times(path):
    try:
        return np.array(prbs.read_times(path))
    except prbs.PrbsError as error:
        raise UsageError(str(error)) from None


def run_offset(args):
    if not args.ui > 0:
        raise UsageError("--ui must be positive")
    if (args.lock_start is None) == (args.locks is None):
        raise UsageError("give exactly one of --lock-start and --locks")
    plot = transient(args.raw)
    clock = signal(plot, args.vector, args.minus)
    edges = wave.crossings(plot.axis, clock, args.level, args.edge)
    edges = window(edges, args.start, args.stop)
    if len(edges) == 0:
        raise UsageError("no clock edge inside the window")
    if args.locks:
        locks = read_times(args.locks)
    else:
        last = max(edges[-1], args.lock_start) + args.ui
        count = int(math.floor((last - args.lock_start) / args.ui)) + 1
        locks = args.lock_start + args.ui * np.arange(count)
    result = lane.sampling_offset(edges, locks, args.ui, args.min_edges)
    return [
        ("offset_ui", result.mean_ui),
        ("drift_ui", result.drift_ui),
        ("offset_edges", result.edges),
    ]


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise UsageError(f"cannot read {path}: {error}") from None


def run_soa(args):
    log = read_text(args.log)
    stress.check_soa_run(read_text(args.deck), log)
    report = stress.soa_report(log)
    for name in report.devices + report.other_devices:
        print(f"SOA: {name}", file=sys.stderr)
    return [
        ("soa_devices", len(report.devices)),
        ("soa_other_devices", len(report.other_devices)),
        ("soa_lines", len(report.violations)),
    ]


def run_lvmax(args):
    plot = transient(args.raw)
    devices = stress.lv_devices(read_text(args.listing))
    result = stress.lv_max_v(plot, devices)
    print(f"lv_max: {result.device} {result.terminals[0]} to {result.terminals[1]} "
          f"at {result.time:g} s", file=sys.stderr)
    return [
        ("lv_max_v", result.volts),
        ("lv_devices", result.devices),
    ]


def run_emitter(args):
    plot = transient(args.raw)
    emitters = stress.hbt_emitters(read_text(args.listing))
    result = stress.emitter_current(plot, emitters, args.limit_ma * 1e-3)
    print(f"emitter: {result.device} at {result.time:g} s", file=sys.stderr)
    for name in result.over:
        print(f"emitter over {args.limit_ma:g} mA: {name}", file=sys.stderr)
    return [
        ("hbt_ie_max_ma", result.amps_per_emitter * 1e3),
        ("hbt_ie_devices", len(result.over)),
        ("hbts", result.devices),
    ]


def run_drift(args):
    plot = transient(args.raw)
    result = drift.from_waves(plot.axis, signal(plot, args.vector, args.minus),
                              signal(plot, args.data, args.data_minus), args.ui, args.run_bits,
                              args.fit_bits, args.data_hysteresis)
    figures = [
        ("drift_ui", result.drift_ui),
        ("wander_ui", result.wander_ui),
        ("ring_ghz", 1e-9 / result.period),
        ("period_s", result.period),
        ("run_start_s", result.run_start),
        ("run_ui", result.run_ui),
        ("fit_edges", result.fit_edges),
        ("run_edges", result.run_edges),
    ]
    for line in args.line:
        name, _, vector = line.partition("=")
        if not name or not vector:
            raise UsageError(f"--line takes NAME=VECTOR, not {line}")
        level, move = drift.line_move(plot.axis, signal(plot, vector), result.run_start,
                                      result.run_stop, result.period)
        figures += [(f"{name}_before_v", level), (f"{name}_move_mv", move * 1e3)]
    return figures


# arguments

def parser():
    top = argparse.ArgumentParser(prog="python3 -m teal.cli", description=__doc__,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="command", required=True)

    def waveform(command, name="--vector", help_text="signal, or its plus side"):
        command.add_argument("--raw", required=True, help="ngspice raw file with a transient")
        command.add_argument(name, required=True, help=help_text)
        command.add_argument("--minus", help="minus side of a differential signal")

    period = commands.add_parser("period", help="mean period over N periods")
    waveform(period)
    period.add_argument("--level", type=float, default=0.0, help="crossing level in V (0)")
    period.add_argument("--edge", choices=("rising", "falling"), default="rising")
    period.add_argument("--periods", type=int, required=True, help="periods to average")
    period.add_argument("--start", type=float, help="ignore crossings before this time (s)")
    period.add_argument("--stop", type=float, help="ignore crossings after this time (s)")
    period.add_argument("--hysteresis", type=float, default=0.0, help="crossing band in V (0)")
    period.set_defaults(run=run_period)

    compare = commands.add_parser("compare", help="PRBS and edge errors of the lanes")
    compare.add_argument("--raw", required=True)
    compare.add_argument("--data", required=True, help="data lane vector pattern with {k}")
    compare.add_argument("--edges", required=True, help="edge lane vector pattern with {k}")
    compare.add_argument("--clock", required=True, help="lane_clk vector")
    compare.add_argument("--vdd", type=float, help="CMOS supply in V")
    compare.add_argument("--vdd-node", help="CMOS supply vector, instead of --vdd")
    compare.add_argument("--clock-edge", choices=("rising", "falling"), default="rising")
    compare.add_argument("--delay", type=float, default=0.0, help="sampling delay after the edge (s)")
    compare.add_argument("--lanes", type=int, default=lane.LANES)
    compare.add_argument("--sent", required=True, help="text file of the sent bits (0 and 1)")
    compare.add_argument("--skip-before", type=float, required=True,
                         help="words read before this time (s) are not compared")
    compare.add_argument("--lock-start", type=float, required=True,
                         help="sampling instant of sent bit 0 (s)")
    compare.add_argument("--ui", type=float, required=True, help="unit interval (s)")
    compare.add_argument("--latency", type=float, required=True,
                         help="expected time from sampling lane 0 to reading its word (s)")
    compare.add_argument("--search", type=int, default=lane.LANES,
                         help="alignments searched, centred on the expected one")
    compare.add_argument("--min-bits", type=int, required=True, help="fail below this many compared bits")
    compare.set_defaults(run=run_compare)

    eye = commands.add_parser("eye", help="eye height at the data sampling instants")
    waveform(eye, help_text="sampler input, plus side")
    eye.add_argument("--clock", required=True, help="I clock at the sampler clock pins, plus side")
    eye.add_argument("--clock-minus", help="I clock, minus side")
    eye.add_argument("--clock-level", type=float, default=0.0, help="clock crossing level in V (0)")
    eye.add_argument("--clock-edge", choices=wave.DIRECTIONS, default="both")
    eye.add_argument("--delay", type=float, default=0.0, help="sampling delay after the clock edge (s)")
    eye.add_argument("--start", type=float, help="first sampling instant (s)")
    eye.add_argument("--stop", type=float, help="last sampling instant (s)")
    eye.add_argument("--sent", required=True, help="text file of the sent bits (0 and 1)")
    eye.add_argument("--lock-start", type=float, required=True,
                     help="sampling instant of sent bit 0 (s)")
    eye.add_argument("--ui", type=float, required=True, help="unit interval (s)")
    eye.add_argument("--search", type=int, default=4,
                     help="alignments searched, centred on the one the instants give")
    eye.add_argument("--min-bits", type=int, required=True)
    eye.set_defaults(run=run_eye)

    energy = commands.add_parser("energy", help="energy per bit from the supplies")
    energy.add_argument("--raw", required=True)
    energy.add_argument("--supply", action="append", required=True,
                        help="VOLTAGE,CURRENT vectors of one supply source, e.g. vcc,i(vvcc)")
    energy.add_argument("--start", type=float, required=True)
    energy.add_argument("--stop", type=float, required=True)
    energy.add_argument("--ui", type=float, help="unit interval (s), bits = window / ui")
    energy.add_argument("--bits", type=float, help="bits in the window, instead of --ui")
    energy.set_defaults(run=run_energy)

    offset = commands.add_parser("offset", help="sampling offset against the lock points")
    waveform(offset, help_text="I clock at the sampler clock pins, plus side")
    offset.add_argument("--level", type=float, default=0.0)
    offset.add_argument("--edge", choices=wave.DIRECTIONS, default="both")
    offset.add_argument("--lock-start", type=float, help="first ideal lock point (s)")
    offset.add_argument("--locks", help="file of lock points (s), one a line, in place of a grid")
    offset.add_argument("--ui", type=float, required=True, help="unit interval (s)")
    offset.add_argument("--start", type=float)
    offset.add_argument("--stop", type=float)
    offset.add_argument("--min-edges", type=int, default=2)
    offset.set_defaults(run=run_offset)

    sent = commands.add_parser("transmitted", help="bits and boundaries of a transmitter "
                               "launched from the I clock")
    waveform(sent, help_text="transmitter source, plus side")
    sent.add_argument("--clock", required=True, help="I clock at the sampler clock pins, plus side")
    sent.add_argument("--clock-minus", help="I clock, minus side")
    sent.add_argument("--start", type=float, help="ignore clock edges before this time (s)")
    sent.add_argument("--delay", type=float, required=True,
                      help="clock edge to the middle of the launched edge (s)")
    sent.add_argument("--lock-delay", type=float, required=True,
                      help="bit boundary to the bit's lock point at the samplers (s)")
    sent.add_argument("--min-bits", type=int, default=1)
    sent.add_argument("--sent", required=True, help="output: the bits as 0 and 1")
    sent.add_argument("--boundaries", required=True, help="output: the start of each bit (s)")
    sent.add_argument("--locks", required=True, help="output: the lock point of each bit (s)")
    sent.set_defaults(run=run_transmitted)


    soa = commands.add_parser("soa", help="HBTs past the SOA in an ngspice log")
    soa.add_argument("--log", required=True, help="ngspice output of the run")
    soa.add_argument("--deck", required=True, help="the deck that was run (must set warn=1)")
    soa.set_defaults(run=run_soa)

    lvmax = commands.add_parser("lvmax", help="largest voltage across an sg13_lv device")
    lvmax.add_argument("--raw", required=True, help="raw file with every device net saved")
    lvmax.add_argument("--listing", required=True, help="output of `listing expand` for the run")
    lvmax.set_defaults(run=run_lvmax)

    emitter = commands.add_parser("emitter", help="npn13G2 emitter current per emitter")
    emitter.add_argument("--raw", required=True, help="raw file of a run with .option savecurrents")
    emitter.add_argument("--listing", required=True, help="output of `listing expand` for the run")
    emitter.add_argument("--limit-ma", type=float, default=3.5, help="limit per emitter in mA (3.5)")
    emitter.set_defaults(run=run_emitter)

    drift_command = commands.add_parser("drift", help="clock phase through a run of identical "
                                        "digits")
    waveform(drift_command, help_text="I clock at the sampler clock pins, plus side")
    drift_command.add_argument("--data", required=True, help="sampler input, plus side")
    drift_command.add_argument("--data-minus", help="sampler input, minus side")
    drift_command.add_argument("--ui", type=float, required=True, help="transmitter UI (s)")
    drift_command.add_argument("--run-bits", type=int, required=True,
                               help="length of the run of identical digits")
    drift_command.add_argument("--fit-bits", type=int, required=True,
                               help="UI of traffic before the run that the line is fitted over")
    drift_command.add_argument("--data-hysteresis", type=float, default=0.02,
                               help="data crossing band in V (0.02)")
    drift_command.add_argument("--line", action="append", default=[],
                               help="NAME=VECTOR: largest move of a bias line within the run, "
                                    "in period means, against its level before it")
    drift_command.set_defaults(run=run_drift)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        lines = [format_figure(name, value) for name, value in args.run(args)]
    except (raw.RawError, wave.WaveError, lane.LaneError, stress.StressError,
            drift.DriftError, UsageError, OSError) as error:
        print(f"teal {args.command}: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
