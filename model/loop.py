"""Closed-loop environment of the receive logic: oscillator, bench transmitter and samplers.

Oscillator map. The parameter file gives measured points (band, fine, f). Within a measured
band the frequency is linear in the fine code between its measured codes, with the measured
slope, and held at the slope of the nearest pair beyond them. A band measured at one code
scales that code's frequency by the fine-code shape of the nearest band measured at two. Between measured bands the
period is linear in the band code at the same fine code, and beyond the outermost measured
bands it follows the line through the two nearest ones.

Temperature and DAC reference. The ring's drift at a fixed band and code follows a parabola
through its measured frequencies at -40, 25 and 105 C, as a ratio to the 25 C one, and scales the
whole map. While the fine DAC's reference charges, the ring runs below its final frequency by
residual_ppm exp(-(t - t_on - t_residual) / tau), t_on being the rise of bias_ready, so that it
sits residual_ppm off when the first settle ends and the bypass opens.

Supply and noise. VCC ripple pushes the frequency by pushing_ppm_per_mv * ripple_mv *
sin(2 pi f_ripple t). The ring's phase noise is taken as white frequency noise, so every
period gets an independent Gaussian error and the phase does a random walk. With L(df) the
single-sideband phase noise at offset df as a power ratio, the jitter grows as
sigma^2(t) = c t with c = L(df) df^2 / f0^2, and one period T0 = 1 / f0 gets
sigma_T = sqrt(c T0).

Transmitter. Bit j starts at j * UI / (1 + ppm 1e-6) plus the sinusoidal jitter
(sj_uipp / 2) UI sin(2 pi f_sj t_j) and a Gaussian random jitter of rj_ui_rms. Runs of 72
identical digits repeat the bit before them. The sampler input is the superposition of the
one-UI pulse response, +pulse for a one and -pulse for a zero, plus Gaussian noise of
noise_mv_rms and each sampler's own offset.

Samplers. One oscillator period T starting at s gives data samples at s (I) and
s + (1/2 + e) T (Ib), e being the measured duty error of I, and edge samples at s + p T / 360 (Q)
and s + (p / 360 + 1/2) T (Qb), p being the measured lag of Q behind I at the sampler clock pins.
Quadrature clocks with no duty error put them at s, s + T/2, s + T/4 and s + 3T/4. Sixteen
periods make one lane_clk cycle of 32 data and 32 edge bits, bit 0 oldest. Edge lane k carries
the sample between data k and k + 1, but edge lane 31 carries the previous cycle's last edge
sample, the one between that cycle's data 31 and this cycle's data 0, as the deserialiser
delivers it.

Phase error. The centre of a received bit is where the data sampler sits when the edge
samplers sit on the mean crossings: half a UI before the crossing of an isolated
transition, found from the pulse. The phase error of a data sample is its time minus the
centre of the nearest bit without its own random jitter, in UI, positive when late. The random
jitter is left out because the bathtub that the BER is read from already holds it.
"""

import argparse
import json
import math
import os
import sys

import numpy as np

from teal.prbs import PERIOD, prbs7

CID_LENGTH = 72
NOISE_OFFSET_MHZ = 1.0
PERIODS_PER_LANE = 16
REFCLK_PS = 6400.0
TARGET_LOG10_BER = -12.0


class ParamsError(ValueError):
    """The parameter file is missing, garbled or incomplete."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def load_params(path):
    if not os.path.isfile(path):
        raise ParamsError(f"no parameter file at {path}")
    try:
        with open(path) as handle:
            params = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ParamsError(f"{path}: top level must be an object")
    return check_params(params, path)


def check_params(params, where="parameters"):
    for key in ("ui_ps", "pulse", "noise_mv_rms", "rj_ui_rms", "sampler_offsets_mv", "oscillator"):
        if key not in params:
            raise ParamsError(f"{where}: no {key}")
    if _number(params["ui_ps"], "ui_ps") <= 0:
        raise ParamsError(f"{where}: ui_ps must be positive")

    pulse = params["pulse"]
    if not isinstance(pulse, dict) or not {"t0_ps", "step_ps", "mv"} <= set(pulse):
        raise ParamsError(f"{where}: pulse needs t0_ps, step_ps and mv")
    _number(pulse["t0_ps"], "pulse.t0_ps")
    if _number(pulse["step_ps"], "pulse.step_ps") <= 0:
        raise ParamsError(f"{where}: pulse.step_ps must be positive")
    if not isinstance(pulse["mv"], list) or len(pulse["mv"]) < 4:
        raise ParamsError(f"{where}: pulse.mv must be a list of at least 4 numbers")
    for index, value in enumerate(pulse["mv"]):
        _number(value, f"pulse.mv[{index}]")
    if max(pulse["mv"]) <= 0:
        raise ParamsError(f"{where}: the pulse has no positive peak")

    if _number(params["noise_mv_rms"], "noise_mv_rms") < 0:
        raise ParamsError(f"{where}: noise_mv_rms must not be negative")
    if _number(params["rj_ui_rms"], "rj_ui_rms") < 0:
        raise ParamsError(f"{where}: rj_ui_rms must not be negative")
    offsets = params["sampler_offsets_mv"]
    if not isinstance(offsets, list) or len(offsets) != 4:
        raise ParamsError(f"{where}: sampler_offsets_mv must hold d0, d1, e0, e1")
    for index, value in enumerate(offsets):
        _number(value, f"sampler_offsets_mv[{index}]")

    oscillator = params["oscillator"]
    if not isinstance(oscillator, dict):
        raise ParamsError(f"{where}: oscillator must be an object")
    for key in ("points", "phase_noise_dbc_hz_1mhz", "pushing_ppm_per_mv", "ripple_mv", "ripple_mhz"):
        if key not in oscillator:
            raise ParamsError(f"{where}: no oscillator.{key}")
    for key in ("phase_noise_dbc_hz_1mhz", "pushing_ppm_per_mv", "ripple_mv", "ripple_mhz"):
        _number(oscillator[key], f"oscillator.{key}")
    for key in ("iq_phase_deg", "i_duty_error"):
        if key not in oscillator:
            raise ParamsError(f"{where}: no oscillator.{key}")
    if not 0.0 < _number(oscillator["iq_phase_deg"], "oscillator.iq_phase_deg") < 180.0:
        raise ParamsError(f"{where}: oscillator.iq_phase_deg must put Q 0 to 180 degrees behind I")
    if not abs(_number(oscillator["i_duty_error"], "oscillator.i_duty_error")) < 0.25:
        raise ParamsError(f"{where}: oscillator.i_duty_error must stay within a quarter period")
    points = oscillator["points"]
    if not isinstance(points, list) or len(points) < 4:
        raise ParamsError(f"{where}: oscillator.points needs at least two codes in two bands")
    seen = set()
    for point in points:
        if not isinstance(point, list) or len(point) != 3:
            raise ParamsError(f"{where}: map point {point!r} is not [band, fine, ghz]")
        band, fine, ghz = point
        if isinstance(band, bool) or isinstance(fine, bool) or not isinstance(band, int) or not isinstance(fine, int):
            raise ParamsError(f"{where}: map point {point!r} needs integer codes")
        if not (0 <= band <= 31 and 0 <= fine <= 255):
            raise ParamsError(f"{where}: map point {point!r} has a code out of range")
        if _number(ghz, "oscillator.points") <= 0:
            raise ParamsError(f"{where}: map point {point!r} has no positive frequency")
        if (band, fine) in seen:
            raise ParamsError(f"{where}: map point band {band} fine {fine} appears twice")
        seen.add((band, fine))
    bands = {point[0] for point in points}
    if len(bands) < 2 or all(sum(1 for point in points if point[0] == band) < 2 for band in bands):
        raise ParamsError(f"{where}: the map needs two bands, one of them at two fine codes")

    if "temperature" in oscillator:
        temperature_points(oscillator["temperature"], where)
    if "dac_reference" in oscillator:
        reference = oscillator["dac_reference"]
        if not isinstance(reference, dict) or not {"tau_us", "residual_ppm", "residual_at_us"} <= set(reference):
            raise ParamsError(f"{where}: oscillator.dac_reference needs tau_us, residual_ppm and residual_at_us")
        if _number(reference["tau_us"], "oscillator.dac_reference.tau_us") <= 0:
            raise ParamsError(f"{where}: oscillator.dac_reference.tau_us must be positive")
        _number(reference["residual_ppm"], "oscillator.dac_reference.residual_ppm")
        if _number(reference["residual_at_us"], "oscillator.dac_reference.residual_at_us") < 0:
            raise ParamsError(f"{where}: oscillator.dac_reference.residual_at_us must not be negative")

    if "bathtub" in params:
        bathtub = params["bathtub"]
        if not isinstance(bathtub, list) or len(bathtub) < 3:
            raise ParamsError(f"{where}: bathtub must be a list of [offset_ui, log10_ber]")
        for point in bathtub:
            if not isinstance(point, list) or len(point) != 2:
                raise ParamsError(f"{where}: bathtub point {point!r} is not [offset_ui, log10_ber]")
            _number(point[0], "bathtub offset")
            _number(point[1], "bathtub log10_ber")
    return params


# Oscillator

def temperature_points(table, where="parameters"):
    """The [celsius, GHz] points of the selected corner, three temperatures including 25 C."""
    if not isinstance(table, dict) or "corner" not in table or "corners" not in table:
        raise ParamsError(f"{where}: oscillator.temperature needs corner and corners")
    corners = table["corners"]
    if not isinstance(corners, dict) or table["corner"] not in corners:
        raise ParamsError(f"{where}: oscillator.temperature has no corner {table['corner']!r}")
    points = corners[table["corner"]]
    if not isinstance(points, list) or len(points) != 3:
        raise ParamsError(f"{where}: oscillator.temperature needs three [celsius, GHz] points")
    for point in points:
        if not isinstance(point, list) or len(point) != 2:
            raise ParamsError(f"{where}: temperature point {point!r} is not [celsius, GHz]")
        _number(point[0], "temperature celsius")
        if _number(point[1], "temperature GHz") <= 0:
            raise ParamsError(f"{where}: temperature point {point!r} has no positive frequency")
    temperatures = sorted(point[0] for point in points)
    if 25 not in temperatures or len(set(temperatures)) != 3:
        raise ParamsError(f"{where}: oscillator.temperature needs three temperatures, one of them 25 C")
    return sorted((float(t), float(ghz)) for t, ghz in points)


def temperature_parabola(points):
    """Coefficients of the frequency ratio to 25 C against celsius, highest power first."""
    temperatures = np.array([point[0] for point in points])
    ratios = np.array([point[1] for point in points]) / dict(points)[25.0]
    return tuple(float(value) for value in np.polyfit(temperatures, ratios, 2))


def parabola_value(coefficients, celsius):
    square, linear, constant = coefficients
    return (square * celsius + linear) * celsius + constant


def temperature_factor(points, celsius):
    """Frequency at celsius over the 25 C one, on the parabola through the three points."""
    return parabola_value(temperature_parabola(points), celsius)


class Oscillator:
    def __init__(self, params, seed=1, scale=1.0, running=True):
        oscillator = params["oscillator"]
        self.bands = {}
        for band, fine, ghz in oscillator["points"]:
            self.bands.setdefault(band, []).append((fine, ghz * scale))
        for band in self.bands:
            self.bands[band].sort()
        self.measured = sorted(self.bands)
        self.pushing = oscillator["pushing_ppm_per_mv"] * 1e-6
        self.ripple_mv = oscillator["ripple_mv"]
        self.ripple_per_ps = oscillator["ripple_mhz"] * 1e6 * 1e-12
        self.noise_level = 10 ** (oscillator["phase_noise_dbc_hz_1mhz"] / 10) * (NOISE_OFFSET_MHZ * 1e6) ** 2
        self.random = np.random.default_rng(seed)
        self.running = running
        self.time_ps = 0.0
        self.temperature_c = 25.0
        self.temperature = None
        if "temperature" in oscillator:
            self.temperature = temperature_parabola(temperature_points(oscillator["temperature"]))
        self.reference = oscillator.get("dac_reference")
        self.reference_on_ps = None
        self.step_factor = 1.0

    def drift_factor(self, time_ps):
        """Frequency over the map's at this time, from temperature and the DAC reference."""
        factor = self.step_factor
        if self.temperature is not None:
            factor *= parabola_value(self.temperature, self.temperature_c)
        if self.reference is not None and self.reference_on_ps is not None:
            since_us = max(time_ps - self.reference_on_ps, 0.0) * 1e-6
            age = (since_us - self.reference["residual_at_us"]) / self.reference["tau_us"]
            factor *= 1.0 + self.reference["residual_ppm"] * 1e-6 * math.exp(-age)
        return factor

    def _band_ghz(self, band, fine):
        points = self.bands[band]
        if len(points) == 1:
            # one measured code: the fine-code shape of the nearest band with a slope
            shaped = min((abs(other - band), other) for other in self.measured
                         if len(self.bands[other]) > 1)[1]
            code, ghz = points[0]
            return ghz * self._band_ghz(shaped, fine) / self._band_ghz(shaped, code)
        codes = [code for code, _ in points]
        index = min(max(int(np.searchsorted(codes, fine)) - 1, 0), len(points) - 2)
        (code_low, ghz_low), (code_high, ghz_high) = points[index], points[index + 1]
        return ghz_low + (ghz_high - ghz_low) * (fine - code_low) / (code_high - code_low)

    def frequency_ghz(self, band, fine):
        """Map frequency at a band and fine code, no ripple or noise."""
        if band in self.bands:
            return self._band_ghz(band, fine)
        index = min(max(int(np.searchsorted(self.measured, band)) - 1, 0), len(self.measured) - 2)
        low, high = self.measured[index], self.measured[index + 1]
        period_low = 1.0 / self._band_ghz(low, fine)
        period_high = 1.0 / self._band_ghz(high, fine)
        period = period_low + (period_high - period_low) * (band - low) / (high - low)
        return 1.0 / period

    def periods(self, count, band, fine):
        """The next count periods (ps) at these codes, with ripple and phase noise."""
        nominal_ps = 1e3 / (self.frequency_ghz(band, fine) * self.drift_factor(self.time_ps))
        starts = self.time_ps + nominal_ps * np.arange(count)
        push = 1.0 + self.pushing * self.ripple_mv * np.sin(2 * np.pi * self.ripple_per_ps * starts)
        lengths = nominal_ps / push + self.random.normal(0.0, 1.0, count) * self.period_jitter_ps(nominal_ps)
        self.time_ps += float(lengths.sum())
        return lengths

    def period_jitter_ps(self, nominal_ps):
        """sigma_T = sqrt(c T0) with c = L(df) df^2 T0^2, in ps."""
        period_s = nominal_ps * 1e-12
        c_s = self.noise_level * period_s ** 2
        return math.sqrt(c_s * period_s) * 1e12


# Transmitter and channel

class Transmitter:
    def __init__(self, params, ppm=0.0, sj_uipp=0.0, sj_mhz=0.0, pattern=None, cid_at=(),
                 seed=2, bits=400_000, start_ps=0.0):
        self.ui_ps = params["ui_ps"]
        self.bit_ps = self.ui_ps / (1.0 + ppm * 1e-6)
        self.sj_uipp = sj_uipp
        self.sj_per_ps = sj_mhz * 1e6 * 1e-12
        self.rj_ui = params["rj_ui_rms"]
        self.start_ps = start_ps
        self.random = np.random.default_rng(seed)
        # frequency segments: first bit, its nominal start, bit period
        self.segments = [(0, start_ps, self.bit_ps)]

        if pattern is None:
            source = np.array(prbs7(PERIOD), dtype=np.int8)
            sent = np.resize(source, bits)
        else:
            sent = np.resize(np.array(pattern, dtype=np.int8), bits)
        for position in sorted(cid_at, reverse=True):
            if 0 < position < len(sent):
                run = np.full(CID_LENGTH, sent[position - 1], dtype=np.int8)
                sent = np.concatenate([sent[:position], run, sent[position:]])[:bits]
        self.bits = sent
        self.levels = 2.0 * sent - 1.0
        self.rj_ps = self.random.normal(0.0, self.rj_ui * self.ui_ps, len(sent))

        pulse = params["pulse"]
        self.pulse_t0 = pulse["t0_ps"]
        self.pulse_step = pulse["step_ps"]
        self.pulse_mv = np.array(pulse["mv"], dtype=float)
        self.pulse_span = self.pulse_step * (len(self.pulse_mv) - 1)
        self.pulse_axis = np.arange(len(self.pulse_mv)) * self.pulse_step
        self.centre_ps = bit_centre_ps(params)

    def set_sj(self, sj_uipp):
        self.sj_uipp = sj_uipp

    def step_ppm(self, time_ps, ppm):
        """From the first bit that starts after time_ps on, send at ppm."""
        index = int(np.floor(self.bit_index(time_ps))) + 1
        first, start, period = self.segments[-1]
        if index <= first:
            raise ValueError("a frequency step must come after the last one")
        self.segments.append((index, start + (index - first) * period, self.ui_ps / (1.0 + ppm * 1e-6)))

    def nominal_start_ps(self, index):
        index = np.asarray(index)
        if len(self.segments) == 1:
            return self.start_ps + index * self.bit_ps
        firsts = np.array([segment[0] for segment in self.segments])
        which = np.maximum(np.searchsorted(firsts, index, side="right") - 1, 0)
        starts = np.array([segment[1] for segment in self.segments])[which]
        periods = np.array([segment[2] for segment in self.segments])[which]
        return starts + (index - firsts[which]) * periods

    def bit_index(self, times_ps):
        """Bit count at these times from the first bit's nominal start, fractional."""
        times_ps = np.asarray(times_ps, dtype=float)
        if len(self.segments) == 1:
            return (times_ps - self.start_ps) / self.bit_ps
        starts = np.array([segment[1] for segment in self.segments])
        which = np.maximum(np.searchsorted(starts, times_ps, side="right") - 1, 0)
        firsts = np.array([segment[0] for segment in self.segments])[which]
        periods = np.array([segment[2] for segment in self.segments])[which]
        return firsts + (times_ps - starts[which]) / periods

    def mean_start_ps(self, index):
        """Start of a bit with the sinusoidal jitter but without its own random jitter."""
        nominal = self.nominal_start_ps(index)
        return nominal + 0.5 * self.sj_uipp * self.ui_ps * np.sin(2 * np.pi * self.sj_per_ps * nominal)

    def bit_start_ps(self, index):
        index = np.asarray(index)
        return self.mean_start_ps(index) + self.rj_ps[np.minimum(np.maximum(index, 0), len(self.rj_ps) - 1)]

    def signal_mv(self, times_ps):
        """Differential sampler input at these times, noise-free."""
        times_ps = np.asarray(times_ps, dtype=float)
        newest = np.floor(self.bit_index(times_ps - self.pulse_t0)).astype(int) + 1
        reach = int(math.ceil(self.pulse_span / min(segment[2] for segment in self.segments))) + 2
        index = newest - np.arange(reach)[:, np.newaxis]
        valid = (index >= 0) & (index < len(self.bits))
        safe = np.minimum(np.maximum(index, 0), len(self.bits) - 1)
        offset = times_ps - self.bit_start_ps(safe) - self.pulse_t0
        contribution = np.interp(offset, self.pulse_axis, self.pulse_mv, left=0.0, right=0.0)
        return np.where(valid, self.levels[safe] * contribution, 0.0).sum(axis=0)

    def nearest_bit(self, times_ps):
        """Index of the bit whose centre is nearest each time."""
        times_ps = np.asarray(times_ps, dtype=float)
        return np.rint(self.bit_index(times_ps - self.centre_ps)).astype(int)


def bit_centre_ps(params):
    """Time from a bit's start to its centre: half a UI before the crossing of an isolated
    rising transition (a zero followed by a one), from the pulse."""
    pulse = params["pulse"]
    ui = params["ui_ps"]
    step = pulse["step_ps"]
    mv = np.array(pulse["mv"], dtype=float)
    times = np.arange(len(mv)) * step
    fine = np.arange(0.0, times[-1] + ui, 0.25)
    this_bit = np.interp(fine, times, mv, left=0.0, right=0.0)
    next_bit = np.interp(fine - ui, times, mv, left=0.0, right=0.0)
    transition = next_bit - this_bit
    peak = int(np.argmax(this_bit))
    after = np.nonzero((transition[peak:-1] < 0) & (transition[peak + 1:] >= 0))[0]
    if not len(after):
        raise ParamsError("the pulse gives no crossing for a single transition")
    index = peak + after[0]
    share = -transition[index] / (transition[index + 1] - transition[index])
    crossing = fine[index] + share * (fine[index + 1] - fine[index])
    return pulse["t0_ps"] + crossing - 0.5 * ui


# Samplers and lanes

class Lane:
    """Samplers, oscillator and transmitter stepped one lane_clk cycle at a time."""

    def __init__(self, params, transmitter, oscillator, seed=3, offsets_mv=None, silent=False):
        self.params = params
        self.tx = transmitter
        self.osc = oscillator
        self.noise_mv = params["noise_mv_rms"]
        offsets = params["sampler_offsets_mv"] if offsets_mv is None else offsets_mv
        self.offset_data = np.resize(np.array(offsets[:2], dtype=float), 32)
        self.offset_edge = np.resize(np.array(offsets[2:], dtype=float), 32)
        self.random = np.random.default_rng(seed)
        self.silent = silent
        self.ui_ps = params["ui_ps"]
        self.edge_fraction = params["oscillator"]["iq_phase_deg"] / 360.0
        self.falling_fraction = 0.5 + params["oscillator"]["i_duty_error"]
        self.carried_edge = 0

    def cycle(self, band, fine):
        """One lane_clk cycle at the given codes. Returns the start of the cycle, its length,
        the data and edge lanes as integers, and the data and edge sample times of this cycle.
        Edge lane 31 holds the previous cycle's last edge sample, not the one at edge_times[31]."""
        start = self.osc.time_ps
        lengths = self.osc.periods(PERIODS_PER_LANE, band, fine)
        starts = start + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
        data_times = np.empty(32)
        edge_times = np.empty(32)
        data_times[0::2] = starts
        data_times[1::2] = starts + self.falling_fraction * lengths
        edge_times[0::2] = starts + self.edge_fraction * lengths
        edge_times[1::2] = starts + (self.edge_fraction + 0.5) * lengths
        if self.silent:
            data_mv = np.zeros(32)
            edge_mv = np.zeros(32)
        else:
            data_mv = self.tx.signal_mv(data_times)
            edge_mv = self.tx.signal_mv(edge_times)
        data_mv = data_mv + self.offset_data + self.random.normal(0.0, self.noise_mv, 32)
        edge_mv = edge_mv + self.offset_edge + self.random.normal(0.0, self.noise_mv, 32)
        data_bits = (data_mv > 0).astype(np.int64)
        edge_bits = (edge_mv > 0).astype(np.int64)
        edge_lanes = edge_bits.copy()
        edge_lanes[31], self.carried_edge = self.carried_edge, int(edge_bits[31])
        weights = 1 << np.arange(32, dtype=np.int64)
        return {
            "start_ps": start,
            "length_ps": float(lengths.sum()),
            "data": int((data_bits * weights).sum()),
            "edge": int((edge_lanes * weights).sum()),
            "data_bits": data_bits,
            "data_times": data_times,
            "edge_times": edge_times,
        }


# Measurements

def phase_errors_ui(transmitter, sample_times_ps):
    """Sampling time minus the centre of the nearest received bit, in UI (late positive).

    The centre carries the sinusoidal jitter, which the loop must track, but not the bit's own
    random jitter, which no clock can follow and which the bathtub already holds.
    """
    sample_times_ps = np.asarray(sample_times_ps, dtype=float)
    if not len(sample_times_ps):
        raise ValueError("no sample times")
    index = transmitter.nearest_bit(sample_times_ps)
    centre = transmitter.mean_start_ps(index) + transmitter.centre_ps
    return (sample_times_ps - centre) / transmitter.ui_ps


def expected_bits(transmitter, sample_times_ps):
    """The sent bit that each data sample belongs to."""
    index = transmitter.nearest_bit(sample_times_ps)
    return transmitter.bits[np.minimum(np.maximum(index, 0), len(transmitter.bits) - 1)]


def frequency_ppm(edge_times_ps, nominal_ghz):
    """Frequency of a clock from the times of its rising edges (least-squares period),
    as ppm against nominal_ghz."""
    times = np.asarray(edge_times_ps, dtype=float)
    if len(times) < 3:
        raise ValueError("at least three edges are needed")
    if not np.all(np.diff(times) > 0):
        raise ValueError("edge times must rise")
    count = np.arange(len(times))
    period_ps = np.polyfit(count, times, 1)[0]
    return (1e3 / period_ps / nominal_ghz - 1.0) * 1e6


def log10_ber(bathtub, offset_ui):
    """log10 BER of the bathtub at a sampling offset, linear between its points and held at
    its ends."""
    points = sorted((float(offset), float(value)) for offset, value in bathtub)
    offsets = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    return float(np.interp(offset_ui, offsets, values))


# Sampling offset of a loop that does not hold the data
LOST_PHASE_UI = 0.5


def worst_log10_ber(bathtub, early_ui, late_ui):
    """The larger log10 BER of the two extreme sampling offsets."""
    return max(log10_ber(bathtub, early_ui), log10_ber(bathtub, late_ui))


# Command lines

def read_map(path):
    """Oscillator points from a file of `band fine GHz` lines."""
    if not os.path.isfile(path):
        raise ParamsError(f"no oscillator map at {path}")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                band, fine, ghz = int(fields[0]), int(fields[1]), float(fields[2])
            except (ValueError, IndexError):
                raise ParamsError(f"{path}:{number}: not 'band fine GHz': {line.strip()!r}") from None
            if len(fields) != 3 or not (0 <= band <= 31 and 0 <= fine <= 255) \
                    or not (math.isfinite(ghz) and ghz > 0):
                raise ParamsError(f"{path}:{number}: not 'band fine GHz': {line.strip()!r}")
            points.append([band, fine, ghz])
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    parser.add_argument("command", choices=("codes", "figures"))
    parser.add_argument("--params", required=True)
    parser.add_argument("--build", default="build/loop")
    parser.add_argument("--sweep", action="store_true",
                        help="finer and longer jitter-tolerance steps (make jtol-sweep)")
    parser.add_argument("--map", help="oscillator points (band fine GHz a line) that replace "
                        "the parameter file's")
    arguments = parser.parse_args(argv)

    try:
        params = load_params(arguments.params)
        if arguments.map:
            params["oscillator"]["points"] = read_map(arguments.map)
            check_params(params, arguments.map)
            os.makedirs(arguments.build, exist_ok=True)
            arguments.params = os.path.join(arguments.build, "params_map.json")
            with open(arguments.params, "w") as handle:
                json.dump(params, handle, indent=1)
    except (ParamsError, OSError) as error:
        print(f"model.loop: {error}", file=sys.stderr)
        return 2
    if arguments.command == "figures" and "bathtub" not in params:
        print("model.loop: figures need the bathtub", file=sys.stderr)
        return 2

    from model import loop_sim
    try:
        results = loop_sim.run_command(arguments.command, os.path.abspath(arguments.params),
                                       os.path.abspath(arguments.build), sweep=arguments.sweep)
    except loop_sim.SimulationError as error:
        print(f"model.loop: {error}", file=sys.stderr)
        return 1

    if arguments.command == "codes":
        run = results["codes"]
        if run.get("error") or run.get("band") is None or run.get("lock_us") is None:
            print(f"model.loop: the logic did not reach its codes ({run.get('error', 'no lock')})",
                  file=sys.stderr)
            return 1
        print(f"band = {run['band']}")
        print(f"fine = {run['fine']}")
        print(f"lock_us = {run['lock_us']:.3f}")
        return 0

    return print_figures(results, params)


def held_amplitude(bathtub, steps):
    """Largest SJ amplitude of the steps, in order, whose offsets keep the BER below the target."""
    held = 0.0
    for amplitude, low, high, _ in steps:
        if worst_log10_ber(bathtub, low, high) >= TARGET_LOG10_BER:
            break
        held = amplitude
    return held


def print_figures(results, params, end_us=None):
    runs = [run for name, run in results.items() if name.startswith("track")]
    errors = [f"{run['name']}: {run['error']}" for run in runs if run.get("error")]
    if errors or not runs:
        for failure in errors or ["no tracking run"]:
            print(f"model.loop: {failure}", file=sys.stderr)
        return 1

    # A run that never locks, leaves LOCKED while tracked or measures no phase error does not
    # hold the data. Its sampling phase may lie anywhere in the bit, so it counts as half a UI
    # off with no jitter tolerance, and a run with no lock counts as locking at its end. The
    # rows then fail on the figures instead of the bench failing with none.
    lost = []
    for run in runs:
        if run.get("lock_us") is None:
            lost.append(f"{run['name']}: no lock (ended in {run.get('end_state')})")
        elif run.get("tracking_losses_us"):
            lost.append(f"{run['name']}: left LOCKED at {run['tracking_losses_us'][0]} us while tracked")
        elif run.get("phase_error_peak_ui") is None:
            lost.append(f"{run['name']}: no phase error measured")
    for failure in lost:
        print(f"model.loop: {failure}", file=sys.stderr)
    if lost:
        if end_us is None:
            from model import loop_sim
            end_us = loop_sim.FIGURE_TRACK_US
        lock_us = max(end_us if run.get("lock_us") is None else run["lock_us"] for run in runs)
        phase_error = worst_offset = LOST_PHASE_UI
        tolerance = [0.0]
    else:
        lock_us = max(run["lock_us"] for run in runs)
        phase_error = max(run["phase_error_peak_ui"] for run in runs)
        early = min(run["offset_min_ui"] for run in runs)
        late = max(run["offset_max_ui"] for run in runs)
        worst_offset = late if abs(late) >= abs(early) else early
        tolerance = [held_amplitude(params["bathtub"], run["jtol_steps"])
                     for run in runs if run.get("jtol_steps")]
    if not tolerance:
        print("model.loop: no jitter tolerance run", file=sys.stderr)
        return 1

    # bit errors are a figure of the run, not a failure of the model
    bit_errors = sum(run.get("bit_errors") or 0 for run in runs)
    print(f"lock_us = {lock_us:.3f}")
    print(f"cid_bit_errors = {bit_errors}")
    print(f"phase_error_ui = {phase_error:.4f}")
    print(f"phase_error_offset_ui = {worst_offset:.4f}")
    print(f"jtol_uipp = {min(tolerance):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
