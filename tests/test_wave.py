import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from teal import wave

PERIOD = 200e-12
DELAY = 37e-12


def sine(periods=60, step=0.7e-12, period=PERIOD):
    time = np.arange(0, periods * period, step)
    return time, np.sin(2 * math.pi * (time - DELAY) / period)


# crossings

def test_rising_and_falling_crossings():
    time, signal = sine()
    rising = wave.crossings(time, signal, 0.0, "rising")
    falling = wave.crossings(time, signal, 0.0, "falling")
    assert rising[0] == pytest.approx(DELAY, abs=0.05e-12)
    assert falling[0] == pytest.approx(DELAY + PERIOD / 2, abs=0.05e-12)
    assert np.allclose(np.diff(rising), PERIOD, atol=0.05e-12)
    both = wave.crossings(time, signal, 0.0, "both")
    assert np.allclose(both, np.sort(np.concatenate([rising, falling])))


def test_level_on_a_triangle():
    # rises 0 to 1 V in 100 ps, falls back in 100 ps
    time = np.array([0, 100, 200, 300, 400]) * 1e-12
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(wave.crossings(time, signal, 0.25, "rising"), [25e-12, 225e-12])
    assert np.allclose(wave.crossings(time, signal, 0.25, "falling"), [175e-12, 375e-12])
    assert np.allclose(wave.crossings(time, -signal, -0.25, "falling"), [25e-12, 225e-12])


def test_differential_crossing_through_zero():
    time = np.linspace(0, 1e-9, 1001)
    swing = 0.15 * np.sin(2 * math.pi * 2e9 * (time - 100e-12))
    plus = 2.35 + swing
    minus = 2.35 - swing
    assert np.allclose(wave.crossings(time, plus - minus, 0.0, "rising"),
                       [100e-12, 600e-12], atol=1e-14)
    assert np.allclose(wave.crossings(time, plus - minus, 0.0, "falling"),
                       [350e-12, 850e-12], atol=1e-14)


def test_hysteresis_rejects_ringing():
    time = np.array([0, 100, 200, 210, 220, 300]) * 1e-12
    signal = np.array([-1.0, -1.0, 0.05, -0.05, 1.0, 1.0])
    assert len(wave.crossings(time, signal, 0.0, "rising")) == 2
    clean = wave.crossings(time, signal, 0.0, "rising", hysteresis=0.5)
    assert np.allclose(clean, [(210 + 10 * 0.05 / 1.05) * 1e-12], atol=1e-16)
    assert len(wave.crossings(time, signal, 0.0, "falling", hysteresis=0.5)) == 0


def test_crossing_refuses_bad_input():
    time, signal = sine(2)
    with pytest.raises(wave.WaveError):
        wave.crossings(time, signal[:-1])
    with pytest.raises(wave.WaveError):
        wave.crossings(time, signal, direction="up")
    with pytest.raises(wave.WaveError):
        wave.crossings(time[::-1], signal)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(wave.WaveError):
        wave.crossings(time, broken)


# period

def test_period_of_a_sine():
    time, signal = sine()
    result = wave.period(time, signal, periods=50)
    assert result.period == pytest.approx(PERIOD, rel=1e-6)
    assert result.frequency == pytest.approx(5e9, rel=1e-6)
    assert result.spread_ppm < 50


@pytest.mark.parametrize("early_period, late_period", [(201e-12, 200e-12), (200e-12, 201e-12)])
def test_period_takes_the_last_periods_and_reports_spread(early_period, late_period):
    # 20 periods of one length, then 20 of the other
    time = np.arange(0, 8.1e-9, 0.5e-12)
    change = 20 * early_period
    cycles = np.where(time < change, time / early_period, 20 + (time - change) / late_period)
    signal = np.sin(2 * math.pi * (cycles - 0.1))
    late = wave.period(time, signal, periods=10)
    assert late.period == pytest.approx(late_period, rel=1e-5)
    assert late.spread_ppm < 20
    mixed = wave.period(time, signal, periods=30)
    assert mixed.period == pytest.approx((10 * early_period + 20 * late_period) / 30, rel=1e-5)
    assert mixed.spread_ppm == pytest.approx(1e-12 / mixed.period * 1e6, rel=0.01)
    early = wave.period(time, signal, periods=10, stop=change)
    assert early.period == pytest.approx(early_period, rel=1e-5)
    falling = wave.period(time, signal, 0.0, "falling", periods=10)
    assert abs(falling.last - late.last) == pytest.approx(late_period / 2, rel=1e-3)


def test_period_refuses_too_few_crossings():
    time, signal = sine(10)
    with pytest.raises(wave.WaveError, match="crossings found"):
        wave.period(time, signal, periods=50)
    with pytest.raises(wave.WaveError):
        wave.period(time, np.zeros_like(time), periods=1)


# sampling

def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 1.0, -1.0])
    assert np.allclose(wave.sample(time, signal, [0.25e-9, 1.5e-9, 2e-9]), [0.25, 0.0, -1.0])


def test_sample_refuses_instants_outside_or_garbled():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 1.0, -1.0])
    with pytest.raises(wave.WaveError, match="outside"):
        wave.sample(time, signal, [2.5e-9])
    with pytest.raises(wave.WaveError):
        wave.sample(time, signal, [np.nan])
    with pytest.raises(wave.WaveError):
        wave.sample(time[:2], signal, [0.5e-9])


# command line on an ngspice run

SINE_DECK = """differential sine for the period command
vp p 0 sin(2.35 0.15 5e9)
vn n 0 sin(2.35 -0.15 5e9)
.tran 1p 12n
.end
"""


def test_period_command(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "sine.cir").write_text(SINE_DECK)
    subprocess.run(["ngspice", "-b", "-r", "sine.raw", "sine.cir"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    command = [sys.executable, "-m", "teal.cli", "period", "--raw", str(tmp_path / "sine.raw"),
               "--vector", "p", "--minus", "n", "--periods", "50"]
    done = subprocess.run(command, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["period_s"]) == pytest.approx(200e-12, rel=1e-5)
    assert float(figures["frequency_ghz"]) == pytest.approx(5.0, rel=1e-5)
    assert int(figures["periods"]) == 50
    last = float(figures["last_edge_s"])
    assert last > 11.5e-9
    assert last / 200e-12 == pytest.approx(round(last / 200e-12), abs=1e-4)

    done = subprocess.run(command[:-1] + ["500"], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "crossings" in done.stderr
