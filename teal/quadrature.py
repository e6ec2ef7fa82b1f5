"""I-to-Q phase and I duty cycle of the sampler clocks."""

import argparse
import math
import sys

import numpy as np

from teal import wave, window


class QuadratureError(ValueError):
    pass


LEAST_PERIODS = 3


def _after(edges, starts):
    """First edge at or after each start, for the starts that have one."""
    slot = np.searchsorted(edges, starts, side="left")
    keep = slot < len(edges)
    return starts[keep], edges[slot[keep]]


def measure(time, clock_i, clock_q, settle=0.0, least=LEAST_PERIODS):
    """Q lag behind I in degrees and I duty error, from differential clocks.

    The lag is taken between rising crossings, the ones D0 and E0 sample on,
    and wrapped to (-180, 180], so a Q that leads reads negative. The duty
    error is the high time of I as a fraction of the period, less one half,
    so a positive error moves D1 (on the falling I edge) late. Only crossings
    at or after settle count, and every figure is a mean over whole periods.
    """
    try:
        rise_i = wave.crossings(time, clock_i, direction="rising")
        fall_i = wave.crossings(time, clock_i, direction="falling")
        rise_q = wave.crossings(time, clock_q, direction="rising")
    except wave.WaveError as error:
        raise QuadratureError(str(error)) from None
    rise_i, fall_i, rise_q = (edges[edges >= settle] for edges in (rise_i, fall_i, rise_q))
    if len(rise_i) < least + 1:
        raise QuadratureError(f"{len(rise_i)} rising I crossings after {settle:g} s, "
                              f"{least + 1} needed")

    # whole periods of I only, each with its own Q and falling I edge
    period = (rise_i[-1] - rise_i[0]) / (len(rise_i) - 1)
    starts = rise_i[:-1]
    lag_from, lag_to = _after(rise_q, starts)
    high_from, high_to = _after(fall_i, starts)
    if len(lag_from) < least or len(high_from) < least:
        raise QuadratureError(f"Q or the falling I edge is missing in all but "
                              f"{min(len(lag_from), len(high_from))} periods")
    lag = np.mean((lag_to - lag_from) / period) * 360.0
    duty = np.mean((high_to - high_from) / period)
    if not (0.0 < duty < 1.0):
        raise QuadratureError(f"I is high for {duty:g} of its period")
    phase = lag - 360.0 if lag > 180.0 else lag
    return {"iq_phase_deg": float(phase), "i_duty_error": float(duty - 0.5),
            "clock_ghz": float(1e-9 / period)}


def read_table(path):
    """Time, I and Q columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames."""
    try:
        columns = window.read_table(path)
    except window.WindowError as error:
        raise QuadratureError(str(error)) from None
    if len(columns) != 3:
        raise QuadratureError(f"{path}: header must name time, I and Q, not {list(columns)}")
    time, clock_i, clock_q = columns.values()
    return time, clock_i, clock_q


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m teal.quadrature",
                                     description="I-to-Q phase and I duty error of a clock table")
    parser.add_argument("table", help="wrdata file of time, I and Q (differential)")
    parser.add_argument("--settle-ns", type=float, default=0.0,
                        help="crossings before this time are left out")
    args = parser.parse_args(argv)
    try:
        if not math.isfinite(args.settle_ns):
            raise QuadratureError("settle time is not a number")
        figures = measure(*read_table(args.table), settle=args.settle_ns * 1e-9)
    except QuadratureError as error:
        print(f"teal.quadrature: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
