"""Channel pulse response, from a transient run and from the S21 of an .ac run."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RAMP_PER_20_80 = 1 / 0.6

HEADER_TYP = """.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2 vcc=2.5
"""


class ChannelError(ValueError):
    pass


def read_columns(path, columns):
    """Numeric table written by ngspice wrdata, checked for shape and values."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise ChannelError(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ChannelError(f"{path} holds {table.shape}, expected rows of {columns} columns")
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path} holds non-finite values")
    return table


def bit_pulse_points(start, bit_time, edge=30e-12, amplitude=1.0):
    """PWL corners of one bit from zero, with ramps as long as a data edge centred on both boundaries.

    A train of such pulses, each +1 or -1, adds up to the NRZ waveform, so
    this is the pulse whose response gives the cursors. Its centre is
    start + bit_time / 2.
    """
    ramp = edge * RAMP_PER_20_80
    if not 0 < ramp < bit_time:
        raise ChannelError(f"a {edge * 1e12:g} ps edge does not fit in a {bit_time * 1e12:g} ps bit")
    if start <= ramp / 2:
        raise ChannelError("the pulse must start after half a ramp")
    return [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, amplitude),
            (start + bit_time - ramp / 2, amplitude), (start + bit_time + ramp / 2, 0.0)]


def bit_pulse_spectrum(freq, bit_time, edge=30e-12, centre=0.0):
    """Fourier transform of bit_pulse_points with unit amplitude, centred at centre."""
    ramp = edge * RAMP_PER_20_80
    freq = np.asarray(freq, dtype=float)
    return bit_time * np.sinc(freq * bit_time) * np.sinc(freq * ramp) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, bit_time, edge=30e-12, centre=0.0, step=0.25e-12):
    """Response to one bit through a channel known by S21 on a uniform frequency grid.

    freq runs from df (or 0) in steps of df. A missing DC point is taken as the
    real part of the first point, which is fine where the response is flat
    there. The result repeats every 1 / df, so df must be small enough for the
    response to settle within that time.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 8:
        raise ChannelError("frequency and S21 must be equal vectors of at least 8 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ChannelError("frequency or S21 holds non-finite values")

    spacing = np.diff(freq)
    df = spacing.mean()
    if df <= 0 or np.max(abs(spacing - df)) > 1e-6 * df:
        raise ChannelError("frequency grid is not uniform and rising")
    if abs(freq[0] - df) < 1e-6 * df:
        freq = np.concatenate(([0.0], freq))
        s21 = np.concatenate(([s21[0].real], s21))
    elif abs(freq[0]) > 1e-6 * df:
        raise ChannelError(f"frequency grid starts at {freq[0]:g} Hz, not at 0 or df")

    points = 1 << int(np.ceil(np.log2(1.0 / (df * step))))
    points = max(points, 2 * (len(freq) - 1))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:len(freq)] = s21 * bit_pulse_spectrum(freq, bit_time, edge, centre)
    signal = np.fft.irfft(spectrum, points) * points * df
    time = np.arange(points) / (points * df)
    return time, signal


def peak(time, signal):
    """Time and value of the highest point, refined by a parabola through its neighbours."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise ChannelError("time and signal must be equal vectors of at least 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ChannelError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ChannelError("time is not rising")

    index = int(np.argmax(signal))
    if index in (0, len(signal) - 1):
        raise ChannelError("the highest point is at the end of the waveform")
    before, middle, after = signal[index - 1:index + 2]
    curvature = before - 2 * middle + after
    shift = 0.0 if curvature == 0 else 0.5 * (before - after) / curvature
    if shift < 0:
        peak_time = time[index] + shift * (time[index] - time[index - 1])
    else:
        peak_time = time[index] + shift * (time[index + 1] - time[index])
    return peak_time, middle - 0.25 * (before - after) * shift


def cursors(time, signal, peak_time, unit_interval, offsets=(-1, 1, 2, 3)):
    """Pulse response at whole unit intervals from its peak."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    instants = peak_time + np.asarray(offsets, dtype=float) * unit_interval
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ChannelError("a cursor falls outside the waveform")
    return dict(zip(offsets, np.interp(instants, time, signal)))


def uniform(time, signal, step):
    """Transient output resampled on a uniform grid for peak()."""
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, np.asarray(signal, dtype=float))


def pwl_text(points):
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points) + ")"


def simulate(deck, folder, name, outputs):
    """Run one hand deck in folder with the kit's .spiceinit and return its output paths.

    A run that exits non-zero, reports an error or leaves an output missing
    raises, so a check built on it cannot pass quietly.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ChannelError("PDK_ROOT is not set")
    init = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise ChannelError(f"{init} is missing")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise ChannelError("ngspice is not on the PATH")

    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") and "osdi" not in line.lower()]
    if result.returncode != 0 or failed:
        raise ChannelError(f"ngspice failed on {name}: " + "; ".join(failed[:3] or [log[-300:]]))
    paths = [folder / output for output in outputs]
    for path in paths:
        if not path.is_file():
            raise ChannelError(f"ngspice left no {path.name}")
    return paths


def receiver_netlist(front, pads=True, termination=True):
    """Trace from front (lines that drive inp and inn) to the pads, loaded by rx_term at VCM.

    Without termination the load is a plain 50 ohm per side to vcm, and
    without pads the pins carry no capacitance.
    """
    lines = [
        f".include {ROOT}/benches/lib/channel.spice",
        f".include {ROOT}/benches/lib/pad.spice",
        f".include {ROOT}/benches/lib/tx.spice",
        f".include {ROOT}/cells/rx_term.spice",
        "vcc vcc 0 {vcc}",
        "vcm vcm 0 {vcc - 0.4}",
        front.rstrip(),
        "xtrace inp inn padp padn channel",
    ]
    if pads:
        lines += ["xpadp padp vcc 0 rx_pad", "xpadn padn vcc 0 rx_pad"]
    if termination:
        lines.append("xterm padp padn vcm 0 rx_term")
    else:
        lines += ["rlp padp vcm 50", "rln padn vcm 50"]
    return "\n".join(lines) + "\n"


def check_decks(bit_time=100e-12, edge=30e-12, start=200e-12, stop=3e-9,
                df=10e6, fmax=50e9, pads=True):
    """Transient and .ac decks of one netlist for the pulse check, open-circuit source of 1 V."""
    points = bit_pulse_points(start, bit_time, edge)
    half = [(t, 0.5 * v) for t, v in points]
    minus = [(t, -0.5 * v) for t, v in points]
    front = (f"vsp srcp vcm dc 0 ac 0.5 {pwl_text(half)}\n"
             f"vsn srcn vcm dc 0 ac -0.5 {pwl_text(minus)}\n"
             "rsp srcp inp 50\nrsn srcn inn 50\n")
    netlist = receiver_netlist(front, pads=pads)
    count = int(round(fmax / df))
    transient = (f"channel pulse, transient\n{HEADER_TYP}{netlist}"
                 f".control\ntran 0.25p {stop * 1e9:g}n\n"
                 "wrdata pulse_tran.txt v(padp)-v(padn)\n.endc\n.end\n")
    sweep = (f"channel pulse, ac\n{HEADER_TYP}{netlist}"
             f".control\nac lin {count} {df:g} {fmax:g}\n"
             "let h = v(padp)-v(padn)\n"
             "wrdata pulse_ac.txt real(h) imag(h)\n.endc\n.end\n")
    return transient, sweep, start + bit_time / 2


def read_ac(path):
    """Frequency and complex response from wrdata of real(h) and imag(h)."""
    table = read_columns(path, 4)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ChannelError(f"{path} has two different frequency columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def compare_pulse(folder, bit_time=100e-12, edge=30e-12, pads=True):
    """Peaks of the transient pulse response and of the S21 one, then both waveforms.

    Peaks are (time, value) and waveforms (time, signal), with every time
    measured from the centre of the transmitted bit.
    """
    transient, sweep, centre = check_decks(bit_time, edge, pads=pads)
    (tran_path,) = simulate(transient, folder, "pulse_tran", ["pulse_tran.txt"])
    (ac_path,) = simulate(sweep, folder, "pulse_ac", ["pulse_ac.txt"])

    tran = read_columns(tran_path, 2)
    tran_time, tran_signal = uniform(tran[:, 0], tran[:, 1], 0.1e-12)
    tran_peak = peak(tran_time, tran_signal)

    freq, s21 = read_ac(ac_path)
    fft_time, fft_signal = pulse_from_s21(freq, s21, bit_time, edge, centre, step=0.1e-12)
    fft_peak = peak(fft_time, fft_signal)
    return ((tran_peak[0] - centre, tran_peak[1]), (fft_peak[0] - centre, fft_peak[1]),
            (tran_time - centre, tran_signal), (fft_time - centre, fft_signal))


def transmitter_pulse(folder, bit_time=100e-12, edge=30e-12, start=300e-12, stop=3e-9):
    """One bit from the idle bench transmitter to the pads, as (time from bit centre, volts).

    dp and dn idle at 0.5 V and carry the bit as +-0.5 V, so the waveform is
    the response to one symbol of an NRZ stream at the transmitter's swing.
    """
    points = bit_pulse_points(start, bit_time, edge)
    true = [(t, 0.5 + 0.5 * v) for t, v in points]
    complement = [(t, 0.5 - 0.5 * v) for t, v in points]
    front = (f"vdp dp 0 {pwl_text(true)}\nvdn dn 0 {pwl_text(complement)}\n"
             "xtx dp dn inp inn tx_nrz\n")
    deck = (f"channel pulse from the bench transmitter\n{HEADER_TYP}{receiver_netlist(front)}"
            f".control\ntran 0.25p {stop * 1e9:g}n\n"
            "wrdata pulse_tx.txt v(padp)-v(padn)\n.endc\n.end\n")
    (path,) = simulate(deck, folder, "pulse_tx", ["pulse_tx.txt"])
    table = read_columns(path, 2)
    time, signal = uniform(table[:, 0], table[:, 1], 0.1e-12)
    return time - (start + bit_time / 2), signal
