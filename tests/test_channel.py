import numpy as np
import pytest

from teal import channel

BIT = 100e-12
RAMP = 50e-12


def rc_pulse(time, start, tau):
    """Unit bit with 50 ps ramps through an RC low-pass, worked in closed form."""
    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1.0 - np.exp(-x / tau))
    rise = start - RAMP / 2
    fall = start + BIT - RAMP / 2
    return (ramp_response(time - rise) - ramp_response(time - rise - RAMP)
            - ramp_response(time - fall) + ramp_response(time - fall - RAMP)) / RAMP


@pytest.mark.parametrize("tau", [20e-12, 60e-12])
def test_fft_pulse_of_rc_lowpass(tau):
    freq = np.arange(1, 20001) * 10e6
    s21 = 1.0 / (1.0 + 2j * np.pi * freq * tau)
    start = 1e-9
    time, signal = channel.pulse_from_s21(freq, s21, BIT, centre=start + BIT / 2, step=0.5e-12)

    window = (time > 0.5e-9) & (time < 2e-9)
    expected = rc_pulse(time[window], start, tau)
    assert np.max(abs(signal[window] - expected)) < 2e-3 * expected.max()

    fft_time, fft_value = channel.peak(time[window], signal[window])
    exact_time, exact_value = channel.peak(time[window], expected)
    assert fft_value == pytest.approx(exact_value, rel=2e-3)
    assert fft_time == pytest.approx(exact_time, abs=0.5e-12)


def test_fft_pulse_of_a_wire_is_the_bit():
    freq = np.arange(1, 20001) * 10e6
    time, signal = channel.pulse_from_s21(freq, np.ones_like(freq, dtype=complex), BIT,
                                          centre=1e-9, step=0.5e-12)
    assert np.interp(1e-9, time, signal) == pytest.approx(1.0, abs=0.01)
    assert np.interp(1e-9 - BIT / 2, time, signal) == pytest.approx(0.5, abs=0.01)
    assert np.interp(1e-9 + BIT, time, signal) == pytest.approx(0.0, abs=0.01)
    assert np.trapezoid(signal, time) == pytest.approx(BIT, rel=1e-3)


def test_fft_pulse_follows_a_pure_delay():
    freq = np.arange(1, 20001) * 10e6
    delay = 137e-12
    time, signal = channel.pulse_from_s21(freq, np.exp(-2j * np.pi * freq * delay), BIT,
                                          centre=1e-9, step=0.5e-12)
    assert np.interp(1e-9 + delay - BIT / 2, time, signal) == pytest.approx(0.5, abs=0.01)
    assert np.interp(1e-9 + delay, time, signal) == pytest.approx(1.0, abs=0.01)
    assert np.interp(1e-9 - BIT / 2, time, signal) == pytest.approx(0.0, abs=0.01)


def bumps(first, second):
    time = np.linspace(0, 1e-9, 2001)
    return time, (first * np.exp(-((time - 0.3e-9) / 30e-12) ** 2)
                  + second * np.exp(-((time - 0.7e-9) / 30e-12) ** 2))


@pytest.mark.parametrize("first, second, where", [(0.2, 0.1, 0.3e-9), (0.1, 0.2, 0.7e-9)])
def test_peak_takes_the_higher_bump(first, second, where):
    time, signal = bumps(first, second)
    peak_time, value = channel.peak(time, signal)
    assert peak_time == pytest.approx(where, abs=0.05e-12)
    assert value == pytest.approx(max(first, second), rel=1e-4)


def test_peak_between_samples():
    time = np.arange(0, 200) * 1e-12
    signal = 1.0 - ((time - 100.3e-12) / 20e-12) ** 2
    peak_time, value = channel.peak(time, signal)
    assert peak_time == pytest.approx(100.3e-12, abs=1e-15)
    assert value == pytest.approx(1.0, abs=1e-9)


def test_cursors_read_whole_unit_intervals():
    time = np.linspace(0, 1e-9, 1001)
    signal = time * 1e9
    values = channel.cursors(time, signal, 0.5e-9, BIT)
    assert values == pytest.approx({-1: 0.4, 1: 0.6, 2: 0.7, 3: 0.8})


def test_cursor_outside_waveform_raises():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(channel.ChannelError):
        channel.cursors(time, time, 0.9e-9, BIT)


@pytest.mark.parametrize("signal", [np.array([]), np.array([0.0, np.nan, 1.0, 0.0]), np.array([1.0, 0.5, 0.2, 0.1])])
def test_bad_peak_input_raises(signal):
    time = np.arange(len(signal)) * 1e-12
    with pytest.raises(channel.ChannelError):
        channel.peak(time, signal)


def test_bad_spectrum_raises():
    freq = np.arange(1, 101) * 10e6
    s21 = np.ones(100, dtype=complex)
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(freq[:50], s21, BIT)
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(freq ** 1.01, s21, BIT)
    broken = s21.copy()
    broken[10] = np.nan
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(freq, broken, BIT)


def test_missing_and_garbled_tables_raise(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-12 0.1\n2e-12 Error: no such vector\n")
    with pytest.raises(channel.ChannelError):
        channel.read_columns(garbled, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(channel.ChannelError):
        channel.read_columns(empty, 2)


def test_run_without_output_raises(tmp_path):
    deck = "no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(channel.ChannelError):
        channel.simulate(deck, tmp_path, "silent", ["silent.txt"])


def test_pulse_response_matches_s21(tmp_path):
    (tran_time, tran_value), (fft_time, fft_value), *_ = channel.compare_pulse(tmp_path)
    assert fft_value > 0.05
    assert tran_value == pytest.approx(fft_value, rel=0.05)
    assert tran_time == pytest.approx(fft_time, abs=5e-12)
