"""Eyes, bathtub and BER at the sampler input, in differential mV and ps."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from model import params
from model.params import ModelError

PRBS7_PERIOD = 127
PHASE_STEPS = 64
GRID_MV = 0.05
SLIPPED_BER = 0.5
FLOOR = 1e-300


@dataclass
class Pulse:
    """Answer to one bit out of the idle transmitter, timed from the centre of the sent bit.

    NRZ data with symbols s = +1 or -1 is then v(t) = sum of s_m p(t - m UI).
    """

    t0_ps: float
    step_ps: float
    mv: np.ndarray

    def __post_init__(self):
        self.mv = np.asarray(self.mv, dtype=float)
        if self.mv.ndim != 1 or len(self.mv) < 3:
            raise ModelError("a pulse needs at least three samples")
        if not np.all(np.isfinite(self.mv)):
            raise ModelError("the pulse holds non-finite samples")
        if not (math.isfinite(self.t0_ps) and self.step_ps > 0):
            raise ModelError(f"bad pulse time axis: t0 {self.t0_ps}, step {self.step_ps}")

    @classmethod
    def from_params(cls, values):
        pulse = values["pulse"]
        return cls(float(pulse["t0_ps"]), float(pulse["step_ps"]), pulse["mv"])

    @property
    def end_ps(self):
        return self.t0_ps + (len(self.mv) - 1) * self.step_ps

    def at(self, time_ps):
        """Pulse at the given times, zero outside the stored span."""
        time_ps = np.asarray(time_ps, dtype=float)
        axis = self.t0_ps + self.step_ps * np.arange(len(self.mv))
        return np.interp(time_ps, axis, self.mv, left=0.0, right=0.0)

    def peak_ps(self):
        """Centre of the main lobe at 90 % of its height, as the lane's pulse deck takes it."""
        top = int(np.argmax(self.mv))
        height = self.mv[top]
        if height <= 0:
            raise ModelError("the pulse has no positive main lobe")
        level = 0.9 * height
        low = top
        while low > 0 and self.mv[low - 1] >= level:
            low -= 1
        high = top
        while high < len(self.mv) - 1 and self.mv[high + 1] >= level:
            high += 1
        if low == 0 or high == len(self.mv) - 1:
            raise ModelError("the main lobe runs off the stored pulse")
        early = _cross(low - 1, low, self.mv, level)
        late = _cross(high, high + 1, self.mv, level)
        return self.t0_ps + self.step_ps * (early + late) / 2

    def smoothed(self, aperture_ps):
        """The pulse seen through a sampler that averages over aperture_ps."""
        width = int(round(aperture_ps / self.step_ps))
        if aperture_ps < 0:
            raise ModelError("the aperture must not be negative")
        if width < 2:
            return self
        kernel = np.ones(width) / width
        shifted = self.t0_ps - (width - 1) / 2 * self.step_ps
        return Pulse(shifted, self.step_ps, np.convolve(self.mv, kernel))


def _cross(before, after, values, level):
    span = values[after] - values[before]
    return before + (level - values[before]) / span


def cursor_span(pulse, time_ps, ui_ps):
    """First and last whole-UI cursor index of the stored pulse around a sampling time."""
    first = math.ceil((pulse.t0_ps - time_ps) / ui_ps)
    last = math.floor((pulse.end_ps - time_ps) / ui_ps)
    if first > 0 or last < 0:
        raise ModelError(f"sampling time {time_ps:g} ps lies outside the stored pulse")
    return first, last


def cursors(pulse, time_ps, ui_ps):
    """Cursor values p(t + k UI) and the index k of each, main cursor at k = 0."""
    first, last = cursor_span(pulse, time_ps, ui_ps)
    index = np.arange(first, last + 1)
    return pulse.at(time_ps + index * ui_ps), index


# eyes from the waveform at the sampler input

def peak_distortion_mv(pulse, time_ps, ui_ps):
    """Worst-case eye height over every bit pattern: 2 (p0 - sum of |p_k|, k != 0)."""
    values, index = cursors(pulse, time_ps, ui_ps)
    main = values[index == 0][0]
    return 2.0 * (main - np.sum(np.abs(values[index != 0])))


def symbols(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ModelError("no bits given")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    return 2.0 * bits.astype(float) - 1.0


def levels(pulse, bits, time_ps, ui_ps, periodic=False):
    """Signal at each bit's sampling time; the transmitter idles at zero around a burst."""
    values, index = cursors(pulse, time_ps, ui_ps)
    sent = symbols(bits)
    count = len(sent)
    if periodic:
        repeats = (max(-index[0], index[-1]) // count) + 2
        padded = np.tile(sent, 2 * repeats + 1)
        start = repeats * count
    else:
        padded = np.concatenate([np.zeros(index[-1]), sent, np.zeros(-index[0])])
        start = index[-1]
    result = np.zeros(count)
    for value, shift in zip(values, index):
        result += value * padded[start - shift:start - shift + count]
    return result


def eye_height_mv(signal, bits):
    """Lowest one minus highest zero, as the lane's eye measure."""
    bits = np.asarray(bits)
    ones = signal[bits == 1]
    zeros = signal[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ModelError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def sequence_eye_mv(pulse, bits, time_ps, ui_ps, first=0, count=None):
    """Eye of one sent sequence at one sampling time, over bits first to first + count."""
    bits = np.asarray(bits)
    if count is None:
        count = len(bits) - first
    if first < 0 or count < 2 or first + count > len(bits):
        raise ModelError(f"bits {first} to {first + count} lie outside the {len(bits)} sent")
    signal = levels(pulse, bits, time_ps, ui_ps)
    window = slice(first, first + count)
    return eye_height_mv(signal[window], bits[window])


def prbs7(count=PRBS7_PERIOD, seed=0x7F):
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for position in range(count):
        oldest = (state >> 6) & 1
        state = ((state << 1) | (oldest ^ ((state >> 5) & 1))) & 0x7F
        bits[position] = oldest
    return bits


def prbs_eye_mv(pulse, time_ps, ui_ps):
    bits = prbs7()
    return eye_height_mv(levels(pulse, bits, time_ps, ui_ps, periodic=True), bits)


def phases(pulse, ui_ps, steps=PHASE_STEPS):
    """Sampling times across one UI centred on the pulse peak."""
    return pulse.peak_ps() + ui_ps * (np.arange(steps + 1) / steps - 0.5)


def best(function, pulse, ui_ps):
    """Largest value of function(pulse, t, ui) across the UI around the peak, and its time."""
    times = phases(pulse, ui_ps)
    values = np.array([function(pulse, time, ui_ps) for time in times])
    top = int(np.argmax(values))
    return float(values[top]), float(times[top])


# lock point of the bang-bang loop

def crossing_times(pulse, ui_ps, thresholds_mv=(0.0,)):
    """Data crossings of every transition of periodic PRBS7, one set a threshold.

    Times count from the sending of the bit before the transition, on the pulse axis. A
    transition that has not crossed a UI after the peak counts there, one already across at
    the peak counts at the peak.
    """
    bits = prbs7()
    peak = pulse.peak_ps()
    fine = np.arange(0.0, 1.0 + 1e-9, 1.0 / 200)
    track = np.array([levels(pulse, bits, peak + part * ui_ps, ui_ps, periodic=True)
                      for part in fine])
    following = np.roll(bits, -1)
    times = []
    for threshold in thresholds_mv:
        for bit in np.flatnonzero(bits != following):
            wave = track[:, bit] - threshold
            rising = following[bit] == 1
            beyond = wave > 0 if rising else wave < 0
            after = np.flatnonzero(beyond)
            # A closed eye leaves some transitions uncrossed within the UI. They still vote
            # in the loop, so each counts at the bound of the UI it lies beyond.
            if len(after) == 0:
                times.append(peak + ui_ps)
                continue
            if after[0] == 0:
                times.append(peak)
                continue
            later = after[0]
            part = fine[later - 1] + (fine[later] - fine[later - 1]) * (
                wave[later - 1] / (wave[later - 1] - wave[later]))
            times.append(peak + part * ui_ps)
    return np.array(times)


def lock_ps(pulse, ui_ps, edge_offsets_mv=(0.0, 0.0), iq_phase_deg=90.0):
    """Data sampling time at which early and late votes of the edge samplers balance.

    A bang-bang loop settles where half the crossings come before the edge sample, so
    the edge samplers sit on the median crossing. The data samplers sit one I-to-Q phase
    earlier: a half-rate clock period is 2 UI, so a phase of p degrees is p / 180 UI and
    quadrature clocks give half a UI.
    """
    if not 0.0 < iq_phase_deg < 180.0:
        raise ModelError(f"an I-to-Q phase of {iq_phase_deg} degrees does not put Q behind I")
    median = float(np.median(crossing_times(pulse, ui_ps, edge_offsets_mv)))
    return median - iq_phase_deg / 180.0 * ui_ps


# statistical eye

def isi_distribution(values, grid_mv=GRID_MV):
    """Probabilities of sum s_k c_k over independent equiprobable symbols, on a grid."""
    reach = float(np.sum(np.abs(values)))
    size = int(math.ceil(reach / grid_mv)) + 2
    voltage = grid_mv * np.arange(-size, size + 1)
    density = np.zeros(len(voltage))
    density[size] = 1.0
    for value in values:
        shift = value / grid_mv
        whole = math.floor(shift)
        part = shift - whole
        moved = np.zeros_like(density)
        for step, weight in ((whole, 1 - part), (whole + 1, part), (-whole, 1 - part),
                             (-whole - 1, part)):
            if weight == 0:
                continue
            if step >= 0:
                moved[step:] += weight * density[:len(density) - step]
            else:
                moved[:step] += weight * density[-step:]
        density = moved / 2
    return voltage, density


def erfc(values):
    """Complementary error function, fractional error below 1.2e-7 (Numerical Recipes, erfcc)."""
    values = np.asarray(values, dtype=float)
    magnitude = np.abs(values)
    t = 1.0 / (1.0 + 0.5 * magnitude)
    series = -magnitude * magnitude - 1.26551223 + t * (1.00002368 + t * (
        0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (0.27886807 + t * (
            -1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277))))))))
    result = t * np.exp(series)
    return np.where(values >= 0, result, 2.0 - result)


def q_function(values):
    return 0.5 * erfc(np.asarray(values) / math.sqrt(2.0))


def ber_at_time(pulse, time_ps, ui_ps, noise_mv, thresholds_mv):
    """BER of the data samplers at one sampling time, each taking an equal share of bits."""
    if not noise_mv > 0:
        raise ModelError("the statistical eye needs a positive noise figure")
    values, index = cursors(pulse, time_ps, ui_ps)
    main = values[index == 0][0]
    voltage, density = isi_distribution(values[index != 0])
    keep = density > 0
    voltage = voltage[keep]
    density = density[keep]
    errors = []
    for threshold in thresholds_mv:
        one = np.sum(density * q_function((main + voltage - threshold) / noise_mv))
        zero = np.sum(density * q_function((main - voltage + threshold) / noise_mv))
        errors.append((one + zero) / 2)
    return float(np.mean(errors))


def bathtub(pulse, ui_ps, noise_mv, rj_ui, thresholds_mv, lock_time_ps, steps=PHASE_STEPS):
    """log10 BER against sampling offset in UI from the lock point, -0.5 to +0.5 UI.

    Random jitter moves the sampling time, so the BER at each offset is the BER without
    jitter averaged over a Gaussian spread of offsets of rj_ui rms.
    """
    if rj_ui < 0:
        raise ModelError("random jitter must not be negative")
    step = 1.0 / steps
    margin = int(math.ceil(5 * rj_ui / step))
    grid = step * np.arange(-steps // 2 - margin, steps // 2 + margin + 1)
    plain = np.array([ber_at_time(pulse, lock_time_ps + offset * ui_ps, ui_ps, noise_mv,
                                  thresholds_mv) for offset in grid])
    if margin and rj_ui > 0:
        spread = step * np.arange(-margin, margin + 1)
        weight = np.exp(-0.5 * (spread / rj_ui) ** 2)
        weight /= weight.sum()
        jittered = np.convolve(plain, weight[::-1], mode="valid")
    else:
        jittered = plain[margin:len(plain) - margin]
    offsets = grid[margin:len(grid) - margin]
    return [(float(offset), float(math.log10(max(ber, FLOOR))))
            for offset, ber in zip(offsets, jittered)]


def ber_estimate(table, offset_ui):
    """BER at a sampling offset, interpolated in log10 along the bathtub.

    An offset past the bathtub's ends means the loop has slipped into a neighbouring bit, where
    every decision is a coin toss, so it reads as 0.5.
    """
    offsets = np.array([row[0] for row in table], dtype=float)
    logs = np.array([row[1] for row in table], dtype=float)
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise ModelError("the bathtub needs rising offsets")
    if not math.isfinite(offset_ui):
        raise ModelError(f"offset {offset_ui!r} is not a number")
    if not offsets[0] <= offset_ui <= offsets[-1]:
        return SLIPPED_BER
    return float(10 ** np.interp(offset_ui, offsets, logs))


# figures of a parameter set

def data_thresholds(values):
    return values["sampler_offsets_mv"][:2]


def edge_thresholds(values):
    return values["sampler_offsets_mv"][2:]


def summary(values):
    """Eye figures of a parameter file."""
    pulse = Pulse.from_params(values)
    ui = values["ui_ps"]
    peak = pulse.peak_ps()
    lock = values["lock_ps"]
    pd_best, pd_time = best(peak_distortion_mv, pulse, ui)
    prbs_best, prbs_time = best(prbs_eye_mv, pulse, ui)
    main = float(pulse.at(peak))
    figures = [
        ("pulse_main_mv", main),
        ("pulse_peak_ps", peak),
        ("cursor_m1_mv", float(pulse.at(peak - ui))),
        ("cursor_p1_mv", float(pulse.at(peak + ui))),
        ("cursor_p2_mv", float(pulse.at(peak + 2 * ui))),
        ("eye_pd_mv", pd_best),
        ("eye_pd_offset_ui", (pd_time - peak) / ui),
        ("eye_prbs_mv", prbs_best),
        ("eye_prbs_offset_ui", (prbs_time - peak) / ui),
        ("lock_offset_ui", (lock - peak) / ui),
        ("eye_pd_lock_mv", peak_distortion_mv(pulse, lock, ui)),
        ("eye_prbs_lock_mv", prbs_eye_mv(pulse, lock, ui)),
        ("ber_lock", ber_estimate(values["bathtub"], 0.0)),
    ]
    return figures


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")


def read_bits(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = "".join(handle.read().split())
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read bits from {path}: {error}") from None
    if not text or set(text) - {"0", "1"}:
        raise ModelError(f"{path} must hold 0 and 1 characters only")
    return np.frombuffer(text.encode("ascii"), dtype=np.uint8) - ord("0")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.eye",
                                     description="Eye figures of a TEAL model parameter file")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("summary", help="pulse cursors, eyes and lock point")
    command.add_argument("--params", required=True)

    command = commands.add_parser("sequence", help="eye of a sent sequence at one phase")
    command.add_argument("--params", required=True)
    command.add_argument("--sent", required=True, help="file of 0 and 1, first bit sent first")
    command.add_argument("--offset-ui", type=float, required=True,
                         help="sampling time after the pulse peak, in UI")
    command.add_argument("--first", type=int, default=0, help="first bit of the eye")
    command.add_argument("--count", type=int, help="bits in the eye, to the end if not given")

    command = commands.add_parser("ber", help="BER estimate from the bathtub")
    command.add_argument("--params", required=True)
    command.add_argument("--offset-ui", type=float, required=True,
                         help="sampling offset from the lock point, in UI")
    command.add_argument("--both-signs", action="store_true",
                         help="take the worse of +offset and -offset")

    command = commands.add_parser("bathtub", help="print the bathtub of the file")
    command.add_argument("--params", required=True)

    options = parser.parse_args(arguments)
    try:
        values = params.load(options.params)
        if options.command == "summary":
            print_figures(summary(values))
        elif options.command == "sequence":
            pulse = Pulse.from_params(values)
            ui = values["ui_ps"]
            time = pulse.peak_ps() + options.offset_ui * ui
            height = sequence_eye_mv(pulse, read_bits(options.sent), time, ui,
                                     options.first, options.count)
            print_figures([("eye_mv", height)])
        elif options.command == "ber":
            offsets = [options.offset_ui]
            if options.both_signs:
                offsets.append(-options.offset_ui)
            ber = max(ber_estimate(values["bathtub"], offset) for offset in offsets)
            print_figures([("ber", ber), ("log10_ber", math.log10(max(ber, FLOOR)))])
        else:
            for offset, log_ber in values["bathtub"]:
                print(f"{offset:+.4f} {log_ber:.3f}")
    except ModelError as error:
        print(f"model.eye: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
