"""Model parameters from the block runs of one corner: transfer, noise, sampler and oscillator."""

import argparse
import math
import sys

import numpy as np

from model import eye, params
from model.params import ModelError
from teal import raw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RAMP_PER_20_80 = 1 / 0.6
WINDOW_UI = (10, 60)


def read_transfer(path, output, source):
    """Frequencies and the complex transfer from the source pair to the output pair of an .ac raw file."""
    try:
        plot = raw.read(path, "ac")
        if not plot.complex:
            raise ModelError(f"{path}: the ac plot holds real values")
        frequency = plot.axis
        transfer = ((plot.vector(output[0]) - plot.vector(output[1]))
                    / (plot.vector(source[0]) - plot.vector(source[1])))
    except raw.RawError as error:
        raise ModelError(str(error)) from None
    if not np.all(np.isfinite(transfer)):
        raise ModelError(f"{path}: the transfer holds non-finite values")
    return frequency, transfer


def transmitter_spectrum(frequency_hz, ui_ps, edge_ps):
    """Spectrum (V s) of a 1 V bit one UI wide with straight edges, centred on t = 0."""
    ramp = edge_ps * RAMP_PER_20_80 * 1e-12
    return ui_ps * 1e-12 * np.sinc(frequency_hz * ui_ps * 1e-12) * np.sinc(frequency_hz * ramp)


def pulse_from_transfer(frequency, transfer, ui_ps=params.UI_PS, edge_ps=30.0, step_ps=1.0,
                        window_ui=WINDOW_UI):
    """One-UI pulse at the output from the transfer on a uniform grid (first point at 0 or df).

    The value at DC is taken as the real part of the lowest point, which leaves out the
    coupling capacitors' slow tail. It is far below a millivolt over the stored span.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if len(frequency) < 16 or frequency.shape != transfer.shape:
        raise ModelError("the transfer needs at least 16 points, one a frequency")
    spacing = frequency[1] - frequency[0]
    if not spacing > 0 or np.max(np.abs(np.diff(frequency) / spacing - 1)) > 1e-6:
        raise ModelError("the transfer must be on a uniform, rising frequency grid")
    slots = np.round(frequency / spacing).astype(int)
    if slots[0] not in (0, 1) or np.max(np.abs(frequency / spacing - slots)) > 1e-6:
        raise ModelError("the frequency grid must start at 0 or at its own spacing")
    period_ps = 1e12 / spacing
    if period_ps < (sum(window_ui) + 10) * ui_ps:
        raise ModelError(f"a {spacing / 1e6:g} MHz grid spans {period_ps:g} ps, "
                         "too short for the pulse window")
    if frequency[-1] < 4 / (ui_ps * 1e-12):
        raise ModelError("the transfer must reach at least four times the baud rate")

    count = int(round(period_ps / step_ps))
    grid = np.arange(count // 2 + 1) * spacing
    if slots[-1] >= len(grid):
        raise ModelError("the time step is too coarse for the highest frequency of the transfer")
    spectrum = np.zeros(len(grid), dtype=complex)
    spectrum[slots] = transfer
    if slots[0] == 1:
        spectrum[0] = transfer[0].real
    spectrum *= transmitter_spectrum(grid, ui_ps, edge_ps)
    response = np.fft.irfft(spectrum, count) / (step_ps * 1e-12) * 1e3

    # the response is periodic, so the samples before t = 0 sit at the end
    top = int(np.argmax(response))
    start = top - int(window_ui[0] * ui_ps / step_ps)
    stop = top + int(window_ui[1] * ui_ps / step_ps)
    index = np.arange(start, stop + 1)
    times = np.where(index < count // 2, index, index - count) * step_ps
    samples = response[index % count]
    if np.any(np.diff(times) != step_ps):
        raise ModelError("the pulse window wraps around its own period")
    return eye.Pulse(float(times[0]), step_ps, samples)


def phase_noise_dbc_hz(frequency_hz, stage_current_a, swing_v, supply_v, temp_c,
                       offset_hz=1e6, stages=params.RING_STAGES, eta=params.ISF_ETA):
    """Phase noise of a differential ring from its power and swing.

    L = 8 / (3 eta) N (kT / P) (V / Vchar + V / Vswing) (f0 / df)^2, the differential ring
    of Hajimiri, Limotyrakis and Lee (Jitter and phase noise in ring oscillators, IEEE JSSC,
    1999), with P = N V I. Vchar comes from the pair in the middle of its transition, where
    each transistor carries half of the stage current I: the shot noise 2 q (I / 2) is written
    as 4 k T I / Vchar, so Vchar = 4 kT/q for the HBT pairs.
    """
    for name, value in (("frequency", frequency_hz), ("stage current", stage_current_a),
                        ("swing", swing_v), ("supply", supply_v), ("offset", offset_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"phase noise needs a positive {name}, not {value}")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    thermal = BOLTZMANN * kelvin
    power = stages * supply_v * stage_current_a
    characteristic = 4 * thermal / CHARGE
    density = (8 / (3 * eta) * stages * thermal / power
               * (supply_v / characteristic + supply_v / swing_v)
               * (frequency_hz / offset_hz) ** 2)
    return 10 * math.log10(density)


def pushing_ppm_per_mv(low_ghz, high_ghz, nominal_ghz, step_mv):
    """Frequency change per mV of VCC from points at VCC - step and VCC + step."""
    for name, value in (("low", low_ghz), ("high", high_ghz), ("nominal", nominal_ghz),
                        ("step", step_mv)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"pushing needs a positive {name} figure, not {value}")
    return (high_ghz - low_ghz) / nominal_ghz / (2 * step_mv) * 1e6


# The fine DAC's filter bypass opens when the first settle ends, 320 refclk cycles after
# bias_ready rises.
FIRST_SETTLE_US = 320 * 6.4e-3


def dac_reference(tau_us, current_move, band, fine, points):
    """Settling of the ring after the DAC's filter bypass opens.

    The DAC's current is linear in the code, so a relative move of the current acts as
    current_move * fine codes, at the map's slope between the band's fine-code ends.
    """
    if not (math.isfinite(tau_us) and tau_us > 0):
        raise ModelError(f"the DAC reference needs a positive time constant, not {tau_us}")
    if not math.isfinite(current_move):
        raise ModelError("the DAC reference's current move is not a number")
    ends = {fine_code: ghz for band_code, fine_code, ghz in points if band_code == band}
    if 0 not in ends or 255 not in ends or fine not in ends:
        raise ModelError(f"the map has no fine codes 0, {fine} and 255 in band {band}")
    ppm_per_code = (ends[255] - ends[0]) / 255 / ends[fine] * 1e6
    return {"tau_us": tau_us, "residual_ppm": -current_move * fine * ppm_per_code,
            "residual_at_us": FIRST_SETTLE_US}


def aperture_ps(setup_ps, hold_ps):
    """Width and centre (before the clock crossing) of the window in which the data must hold."""
    width = setup_ps + hold_ps
    if not (math.isfinite(width) and width >= 0):
        raise ModelError(f"setup {setup_ps} ps and hold {hold_ps} ps give no aperture")
    return width, (setup_ps - hold_ps) / 2


def read_map(path):
    """Rows of band, fine code and GHz."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the oscillator map: {error}") from None
    points = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            band, fine, ghz = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: '{line}' is not 'band fine ghz'") from None
        if len(fields) != 3 or not (0 <= band <= 31 and 0 <= fine <= 255):
            raise ModelError(f"{path}:{number}: '{line}' is not 'band fine ghz' in range")
        if not (math.isfinite(ghz) and ghz > 0):
            raise ModelError(f"{path}:{number}: no frequency")
        points.append([band, fine, ghz])
    if len(points) < 3:
        raise ModelError(f"{path}: fewer than three map points")
    keys = [(band, fine) for band, fine, _ in points]
    if len(set(keys)) != len(keys):
        raise ModelError(f"{path}: a point appears twice")
    check_order(points)
    return points


def check_order(points):
    """Frequency must fall as the band rises and rise with the fine code."""
    for band_a, fine_a, ghz_a in points:
        for band_b, fine_b, ghz_b in points:
            if band_a <= band_b and fine_a >= fine_b and (band_a, fine_a) != (band_b, fine_b):
                if not ghz_a > ghz_b:
                    raise ModelError(f"map out of order: band {band_a} fine {fine_a} at "
                                     f"{ghz_a:g} GHz against band {band_b} fine {fine_b} "
                                     f"at {ghz_b:g} GHz")


def assemble(corner, frequency, transfer, noise_mv, setup_ps, hold_ps, points, ring, pushing,
             clock, reference=None, source=params.SOURCES[0]):
    """Parameter set of one corner; ring, pushing and clock are dictionaries of measured figures.

    The bathtub is taken about the lock point of ideal quadrature clocks, so the offsets the
    loop measures, which hold the clocks' own skew, are read from it once.
    """
    pulse = pulse_from_transfer(frequency, transfer)
    width, delay = aperture_ps(setup_ps, hold_ps)
    sampled = pulse.smoothed(width)
    offsets = params.sampler_offsets_mv()
    centre = eye.lock_ps(sampled, params.UI_PS, offsets[2:])
    lock = eye.lock_ps(sampled, params.UI_PS, offsets[2:], clock["iq_phase_deg"])
    table = eye.bathtub(sampled, params.UI_PS, noise_mv, params.RJ_UI_RMS, offsets[:2], centre)
    oscillator = {
        "points": points,
        "phase_noise_dbc_hz_1mhz": phase_noise_dbc_hz(
            ring["ghz"] * 1e9, ring["stage_current_a"], ring["swing_v"],
            ring["supply_v"], ring["temp_c"]),
        "pushing_ppm_per_mv": pushing_ppm_per_mv(
            pushing["low_ghz"], pushing["high_ghz"], pushing["nominal_ghz"],
            pushing["step_mv"]),
        "ripple_mv": params.RIPPLE_MV,
        "ripple_mhz": params.RIPPLE_MHZ,
        "iq_phase_deg": clock["iq_phase_deg"],
        "i_duty_error": clock["i_duty_error"],
    }
    if reference is not None:
        oscillator["dac_reference"] = dac_reference(
            reference["tau_us"], reference["current_move"], reference["band"],
            reference["fine"], points)
    return {
        "corner": corner,
        "source": source,
        "ui_ps": params.UI_PS,
        "pulse": {"t0_ps": pulse.t0_ps, "step_ps": pulse.step_ps,
                  "mv": [round(float(value), 4) for value in pulse.mv]},
        "noise_mv_rms": noise_mv,
        "rj_ui_rms": params.RJ_UI_RMS,
        "sampler_offsets_mv": offsets,
        "sampler": {"aperture_ps": width, "delay_ps": delay},
        "lock_ps": lock,
        "oscillator": oscillator,
        "bathtub": [[offset, log_ber] for offset, log_ber in table],
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.blocks",
                                     description="Write the model's parameter file of a corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--ac", required=True, help="raw file of the front end's .ac run")
    parser.add_argument("--noise-mv", type=float, required=True,
                        help="rms noise at the sampler input from .noise")
    parser.add_argument("--setup-ps", type=float, required=True)
    parser.add_argument("--hold-ps", type=float, required=True)
    parser.add_argument("--map", required=True, help="file of 'band fine ghz' rows")
    parser.add_argument("--ring-ghz", type=float, required=True)
    parser.add_argument("--ring-current-ma", type=float, required=True,
                        help="current of one ring stage, main and cross-coupled tails")
    parser.add_argument("--ring-swing-v", type=float, required=True,
                        help="single-ended peak-to-peak swing at a ring node")
    parser.add_argument("--vcc", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--pushing-low-ghz", type=float, required=True)
    parser.add_argument("--pushing-high-ghz", type=float, required=True)
    parser.add_argument("--pushing-step-mv", type=float, required=True)
    parser.add_argument("--iq-phase-deg", type=float, required=True,
                        help="lag of Q behind I at the sampler clock pins")
    parser.add_argument("--i-duty-error", type=float, required=True,
                        help="high time of I as a fraction of its period, less one half")
    parser.add_argument("--dac-ref-tau-us", type=float,
                        help="time constant of the DAC's filtered reference after its bypass opens")
    parser.add_argument("--dac-ref-move", type=float,
                        help="relative move of the DAC's current from the bypass opening to its end")
    parser.add_argument("--band", type=int, help="band of the oscillator's point")
    parser.add_argument("--fine", type=int, help="fine code of the oscillator's point")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    try:
        frequency, transfer = read_transfer(options.ac, ("ctp", "ctn"), ("dp", "dn"))
        points = read_map(options.map)
        ring = {"ghz": options.ring_ghz, "stage_current_a": options.ring_current_ma * 1e-3,
                "swing_v": options.ring_swing_v, "supply_v": options.vcc,
                "temp_c": options.temp}
        pushing = {"low_ghz": options.pushing_low_ghz, "high_ghz": options.pushing_high_ghz,
                   "nominal_ghz": options.ring_ghz, "step_mv": options.pushing_step_mv}
        clock = {"iq_phase_deg": options.iq_phase_deg, "i_duty_error": options.i_duty_error}
        params.check_clock(clock)
        reference = None
        given = [options.dac_ref_tau_us, options.dac_ref_move, options.band, options.fine]
        if any(value is not None for value in given):
            if any(value is None for value in given):
                raise ModelError("the DAC reference needs --dac-ref-tau-us, --dac-ref-move, "
                                 "--band and --fine together")
            reference = {"tau_us": options.dac_ref_tau_us, "current_move": options.dac_ref_move,
                         "band": options.band, "fine": options.fine}
        values = assemble(options.corner, frequency, transfer, options.noise_mv,
                          options.setup_ps, options.hold_ps, points, ring, pushing, clock,
                          reference)
        params.save(options.out, values)
    except ModelError as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 2
    oscillator = values["oscillator"]
    figures = [
        ("noise_mv_rms", values["noise_mv_rms"]),
        ("rj_ui_rms", values["rj_ui_rms"]),
        ("sampler_offset_mv", max(abs(value) for value in values["sampler_offsets_mv"])),
        ("aperture_ps", values["sampler"]["aperture_ps"]),
        ("aperture_delay_ps", values["sampler"]["delay_ps"]),
        ("osc_pushing_ppm_mv", oscillator["pushing_ppm_per_mv"]),
        ("phase_noise_dbc_hz_1mhz", oscillator["phase_noise_dbc_hz_1mhz"]),
        ("iq_phase_deg", oscillator["iq_phase_deg"]),
        ("i_duty_error", oscillator["i_duty_error"]),
        ("map_points", len(points)),
    ]
    if "dac_reference" in oscillator:
        figures.append(("dac_ref_residual_ppm", oscillator["dac_reference"]["residual_ppm"]))
    eye.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
