import math

import numpy as np
import pytest

from teal import jitter

PERIOD = 200e-12


def random_walk(constant_c, count=2000, seed=3):
    """Crossing times of an oscillator with white frequency noise of constant c."""
    generator = np.random.default_rng(seed)
    periods = PERIOD + generator.normal(0.0, math.sqrt(constant_c * PERIOD), count)
    return np.concatenate([[0.0], np.cumsum(periods)])


def write_sine(path, frequency, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    with open(path, "w") as handle:
        handle.write("time ckd\n")
        for moment, value in zip(time, np.sin(2 * math.pi * frequency * (time - delay))):
            handle.write(f"{moment:.6e} {value:.9e}\n")
    return path


def test_known_random_walk_gives_its_phase_noise():
    # c = 4e-17 s at 5 GHz is -90 dBc/Hz at 1 MHz
    period, constant_c, _ = jitter.white_fm(random_walk(4e-17))
    assert 1 / period == pytest.approx(5e9, rel=1e-3)
    assert jitter.phase_noise_dbc_hz(period, constant_c) == pytest.approx(-90.0, abs=1.0)


def test_twice_the_noise_reads_3_db_higher():
    period, low, _ = jitter.white_fm(random_walk(4e-17))
    _, high, _ = jitter.white_fm(random_walk(8e-17))
    difference = jitter.phase_noise_dbc_hz(period, high) - jitter.phase_noise_dbc_hz(period, low)
    assert difference == pytest.approx(3.0, abs=1.0)


def test_white_phase_noise_goes_to_the_constant():
    # 50 fs rms on every crossing does not accumulate, so c stays that of the walk
    crossings = random_walk(4e-17)
    crossings = crossings + np.random.default_rng(7).normal(0.0, 50e-15, crossings.size)
    period, constant_c, _ = jitter.white_fm(crossings)
    assert jitter.phase_noise_dbc_hz(period, constant_c) == pytest.approx(-90.0, abs=1.0)


def test_rising_crossings_of_a_sine(tmp_path):
    time, signal = jitter.read_waveform(write_sine(tmp_path / "wave.txt", 5e9, 2e-9, delay=30e-12))
    crossings = jitter.rising_crossings(time, signal, after=0.1e-9)
    # rising edges only, at 30 ps plus whole periods
    assert crossings[0] == pytest.approx(230e-12, abs=0.05e-12)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, PERIOD), abs=0.05e-12)


def test_spread_grows_as_the_root_of_the_span():
    crossings = random_walk(4e-17, count=20000)
    ratio = jitter.elapsed_spread(crossings, 400) / jitter.elapsed_spread(crossings, 100)
    assert ratio == pytest.approx(2.0, rel=0.15)


def test_noiseless_clock_fails():
    with pytest.raises(jitter.JitterError):
        jitter.white_fm(np.arange(1000) * PERIOD)


def test_short_run_fails():
    with pytest.raises(jitter.JitterError):
        jitter.white_fm(random_walk(4e-17, count=50))


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time ckd\n0 0.1\n1e-12 nan\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_waveform(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_waveform(headless)
    assert jitter.main([str(garbled), "0"]) == 1


def test_post_step_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_sine(tmp_path / "wave.txt", 5e9, 2e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # a noiseless sine has no random walk, so the fit must fail, not read zero
    assert jitter.main(["wave.txt", "0"]) == 1
    assert "crossings" in capsys.readouterr().err
