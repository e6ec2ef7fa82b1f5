"""Assumed figures of the model and the parameter file that carries one corner."""

import json
import math

# Assumptions, stated once here and printed with the figures
RJ_UI_RMS = 0.01
SAMPLER_OFFSET_SIGMA_MV = 10.0 / 3.0
SAMPLER_OFFSET_SIGNS = (1.0, -1.0, 1.0, -1.0)
RIPPLE_MV = 1.0
RIPPLE_MHZ = 10.0
ISF_ETA = 0.75
RING_STAGES = 2
NOISE_BAND_HZ = (1e6, 30e9)

UI_PS = 100.0
SOURCES = ("schematic with wire loads", "extracted layout")


class ModelError(ValueError):
    pass


def sampler_offsets_mv():
    """Offsets of d0, d1, e0 and e1 at 3 sigma of the specification's offset budget.

    Opposite signs on the two samplers of a pair close the eye from both sides.
    """
    return [3.0 * SAMPLER_OFFSET_SIGMA_MV * sign for sign in SAMPLER_OFFSET_SIGNS]


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and not value > 0:
        raise ModelError(f"{name} must be positive, not {value}")
    return float(value)


def _section(values, name):
    if not isinstance(values, dict) or name not in values:
        raise ModelError(f"parameter file lacks '{name}'")
    return values[name]


def check(values):
    """The parameter set, or ModelError naming the first field that is missing or wrong."""
    if not isinstance(values, dict):
        raise ModelError("the parameter file holds no object")
    corner = _section(values, "corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError("corner must be a name")
    if _section(values, "source") not in SOURCES:
        raise ModelError(f"source must be one of {SOURCES}")
    _number(_section(values, "ui_ps"), "ui_ps", positive=True)

    pulse = _section(values, "pulse")
    _number(_section(pulse, "t0_ps"), "pulse.t0_ps")
    _number(_section(pulse, "step_ps"), "pulse.step_ps", positive=True)
    samples = _section(pulse, "mv")
    if not isinstance(samples, list) or len(samples) < 3:
        raise ModelError("pulse.mv must be a list of samples")
    for number, sample in enumerate(samples):
        _number(sample, f"pulse.mv[{number}]")

    _number(_section(values, "noise_mv_rms"), "noise_mv_rms", positive=True)
    rj = _number(_section(values, "rj_ui_rms"), "rj_ui_rms")
    if rj < 0:
        raise ModelError("rj_ui_rms must not be negative")
    offsets = _section(values, "sampler_offsets_mv")
    if not isinstance(offsets, list) or len(offsets) != 4:
        raise ModelError("sampler_offsets_mv must hold d0, d1, e0 and e1")
    for name, offset in zip(("d0", "d1", "e0", "e1"), offsets):
        _number(offset, f"sampler offset {name}")
    _number(_section(values, "lock_ps"), "lock_ps")

    oscillator = _section(values, "oscillator")
    points = _section(oscillator, "points")
    if not isinstance(points, list) or len(points) < 3:
        raise ModelError("oscillator.points must hold at least three [band, fine, ghz] rows")
    for point in points:
        if not isinstance(point, list) or len(point) != 3:
            raise ModelError(f"oscillator point {point!r} is not [band, fine, ghz]")
        band, fine, ghz = point
        if band not in range(32) or fine not in range(256) or isinstance(band, bool):
            raise ModelError(f"oscillator point {point!r} has codes out of range")
        _number(ghz, f"frequency of band {band} fine {fine}", positive=True)
    for name in ("phase_noise_dbc_hz_1mhz", "pushing_ppm_per_mv"):
        _number(_section(oscillator, name), f"oscillator.{name}")
    for name in ("ripple_mv", "ripple_mhz"):
        _number(_section(oscillator, name), f"oscillator.{name}", positive=True)
    check_clock(oscillator)

    table = _section(values, "bathtub")
    if not isinstance(table, list) or len(table) < 3:
        raise ModelError("bathtub must hold [offset_ui, log10_ber] rows")
    previous = -math.inf
    for row in table:
        if not isinstance(row, list) or len(row) != 2:
            raise ModelError(f"bathtub row {row!r} is not [offset_ui, log10_ber]")
        offset = _number(row[0], "bathtub offset")
        log_ber = _number(row[1], "bathtub log10 BER")
        if offset <= previous:
            raise ModelError("bathtub offsets must rise")
        if log_ber > 0:
            raise ModelError(f"bathtub log10 BER {log_ber} is above 0")
        previous = offset
    return values


def check_clock(oscillator):
    """Q must lag I by 0 to 180 degrees, and I must be high for a quarter to three quarters of
    its period, or the samplers are not where the loop expects them."""
    phase = _number(_section(oscillator, "iq_phase_deg"), "oscillator.iq_phase_deg")
    if not 0.0 < phase < 180.0:
        raise ModelError(f"oscillator.iq_phase_deg {phase} does not put Q behind I")
    duty = _number(_section(oscillator, "i_duty_error"), "oscillator.i_duty_error")
    if abs(duty) >= 0.25:
        raise ModelError(f"oscillator.i_duty_error {duty} is a quarter period or more")


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            values = json.load(handle)
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check(values)


def save(path, values):
    check(values)
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(values, handle, indent=1)
        handle.write("\n")
