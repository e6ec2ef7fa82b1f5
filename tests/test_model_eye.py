import json
import math
import subprocess
import sys

import numpy as np
import pytest

from model import eye, params
from model.params import ModelError

UI = 100.0
PEAK = 400.0


def cursor_pulse(values, peak=PEAK, step=1.0):
    """Pulse through the given cursors (index: mV) at whole UI from the peak, straight between."""
    first = min(values) - 1
    last = max(values) + 1
    knots = np.arange(first, last + 1)
    heights = np.array([values.get(int(k), 0.0) for k in knots])
    times = peak + knots * UI
    axis = np.arange(times[0] - 3 * UI, times[-1] + 3 * UI + step / 2, step)
    return eye.Pulse(float(axis[0]), step, np.interp(axis, times, heights, left=0, right=0))


REFERENCE = {-1: 10.0, 0: 200.0, 1: -20.0, 2: -30.0}


# pulse

def test_peak_of_a_symmetric_lobe_is_its_apex():
    assert cursor_pulse({0: 100.0}).peak_ps() == pytest.approx(PEAK, abs=1e-9)


def test_peak_follows_the_pulse_in_time():
    late = cursor_pulse({0: 100.0}, peak=PEAK + 37)
    assert late.peak_ps() == pytest.approx(PEAK + 37, abs=1e-9)


def test_a_pulse_without_a_positive_lobe_fails():
    with pytest.raises(ModelError):
        cursor_pulse({0: -100.0}).peak_ps()


def test_garbled_pulse_fails():
    with pytest.raises(ModelError):
        eye.Pulse(0.0, 1.0, [0.0, float("nan"), 1.0])
    with pytest.raises(ModelError):
        eye.Pulse(0.0, 0.0, [0.0, 1.0, 0.0])


def test_aperture_averages_the_pulse():
    pulse = cursor_pulse({0: 100.0})
    smooth = pulse.smoothed(20.0)
    assert smooth.at(PEAK) == pytest.approx(95.0, abs=0.06)
    assert smooth.peak_ps() == pytest.approx(PEAK, abs=0.5)


# eyes from the waveform

def test_peak_distortion_eye_of_known_cursors():
    pulse = cursor_pulse(REFERENCE)
    assert eye.peak_distortion_mv(pulse, PEAK, UI) == pytest.approx(2 * (200 - 60))


def test_sequence_eye_by_hand():
    # levels 190, -210, 200 and 210, worked out cursor by cursor
    pulse = cursor_pulse(REFERENCE)
    bits = np.array([1, 0, 1, 1])
    signal = eye.levels(pulse, bits, PEAK, UI)
    assert signal == pytest.approx([190, -210, 200, 210])
    assert eye.sequence_eye_mv(pulse, bits, PEAK, UI) == pytest.approx(400)


def test_sequence_eye_sees_the_sign_of_a_cursor():
    flipped = cursor_pulse({**REFERENCE, 1: 20.0})
    assert eye.sequence_eye_mv(flipped, np.array([1, 0, 1, 1]), PEAK, UI) == pytest.approx(330)


def test_sequence_eye_tells_pre_from_post_cursor():
    swapped = cursor_pulse({-1: -20.0, 0: 200.0, 1: 10.0, 2: -30.0})
    assert eye.sequence_eye_mv(swapped, np.array([1, 0, 1, 1]), PEAK, UI) == pytest.approx(350)


def test_sequence_eye_window_and_bad_bits():
    pulse = cursor_pulse(REFERENCE)
    bits = np.array([1, 0, 1, 1])
    assert eye.sequence_eye_mv(pulse, bits, PEAK, UI, first=1, count=2) == pytest.approx(410)
    with pytest.raises(ModelError):
        eye.sequence_eye_mv(pulse, bits, PEAK, UI, first=3, count=4)
    with pytest.raises(ModelError):
        eye.sequence_eye_mv(pulse, np.array([1, 1, 1]), PEAK, UI)
    with pytest.raises(ModelError):
        eye.levels(pulse, np.array([1, 2, 0]), PEAK, UI)


def test_prbs_eye_lies_between_peak_distortion_and_the_main_cursor():
    pulse = cursor_pulse(REFERENCE)
    prbs = eye.prbs_eye_mv(pulse, PEAK, UI)
    # PRBS7 holds every pattern of seven bits, so the worst case of three cursors occurs
    assert prbs == pytest.approx(eye.peak_distortion_mv(pulse, PEAK, UI))
    assert eye.prbs_eye_mv(cursor_pulse({0: 100.0}), PEAK, UI) == pytest.approx(200)


@pytest.mark.parametrize("sign", [1, -1])
def test_best_phase_is_found_on_either_side(sign):
    # a narrow bump on a wide flat top, to one side of the 90 % centre
    axis = np.arange(0.0, 1000.0)
    shape = np.interp(axis, [0, 260, 340, 460, 540, 1000], [0, 0, 100, 100, 0, 0])
    shape += np.where(np.abs(axis - (400 + sign * 30)) < 2, 5.0, 0.0)
    pulse = eye.Pulse(0.0, 1.0, shape)
    value, time = eye.best(lambda pulse, t, ui: float(pulse.at(t)), pulse, UI)
    assert value == pytest.approx(105, abs=0.1)
    assert np.sign(time - pulse.peak_ps()) == sign


# lock point

def test_lock_of_a_clean_pulse_is_its_peak():
    pulse = cursor_pulse({0: 100.0})
    assert eye.lock_ps(pulse, UI) == pytest.approx(PEAK, abs=0.5)


def test_lock_moves_with_the_pulse():
    late = cursor_pulse({0: 100.0}, peak=PEAK + 30)
    assert eye.lock_ps(late, UI) == pytest.approx(PEAK + 30, abs=0.5)


@pytest.mark.parametrize("phase", [86.0, 94.0])
def test_lock_moves_by_the_i_to_q_skew(phase):
    # Q lagging by p degrees puts the data samplers p / 180 UI before the crossings, so
    # 86 degrees samples 0.022 UI late and 94 degrees 0.022 UI early
    pulse = cursor_pulse({0: 100.0})
    moved = eye.lock_ps(pulse, UI, iq_phase_deg=phase) - eye.lock_ps(pulse, UI)
    assert moved == pytest.approx((90.0 - phase) / 180.0 * UI, abs=1e-9)


@pytest.mark.parametrize("phase", [0.0, -90.0, 180.0, float("nan")])
def test_lock_fails_without_q_behind_i(phase):
    with pytest.raises(ModelError):
        eye.lock_ps(cursor_pulse({0: 100.0}), UI, iq_phase_deg=phase)


def test_lock_follows_a_post_cursor():
    # a positive first post-cursor delays the crossings after a run of equal bits
    lagging = cursor_pulse({0: 100.0, 1: 30.0})
    assert eye.lock_ps(lagging, UI) > PEAK + 5


def test_closed_eye_crossings_stay_inside_the_ui():
    # a post-cursor larger than the main cursor: after a 1 the next transition is already
    # across at the peak, so half the crossings sit at the start of the UI, none fails
    closed = cursor_pulse({0: 100.0, 1: -110.0})
    times = eye.crossing_times(closed, UI) - PEAK
    assert len(times) == 64
    assert np.count_nonzero(times < 1.0) == 32
    assert np.all(times >= -UI / 10) and np.all(times <= UI)
    open_times = eye.crossing_times(cursor_pulse({0: 100.0}), UI) - PEAK
    assert np.allclose(open_times, UI / 2, atol=0.5)


# statistical eye

def test_isi_distribution_of_two_cursors():
    voltage, density = eye.isi_distribution([1.0, 0.5], grid_mv=0.05)
    assert density.sum() == pytest.approx(1.0)
    for value in (1.5, 0.5, -0.5, -1.5):
        assert density[np.argmin(np.abs(voltage - value))] == pytest.approx(0.25)


def test_erfc_matches_the_library():
    for value in (-2.0, 0.0, 0.3, 1.0, 5.0, 9.0):
        assert eye.erfc(value) == pytest.approx(math.erfc(value), rel=2e-7)


def test_ber_without_isi_is_the_gaussian_tail():
    pulse = cursor_pulse({0: 7.0})
    assert eye.ber_at_time(pulse, PEAK, UI, 1.0, [0.0]) == pytest.approx(1.28e-12, rel=0.01)
    # twice the noise must show
    assert eye.ber_at_time(pulse, PEAK, UI, 2.0, [0.0]) == pytest.approx(2.33e-4, rel=0.01)


def test_ber_with_opposite_sampler_offsets():
    pulse = cursor_pulse({0: 7.0})
    expected = 0.5 * (0.5 * math.erfc(5 / math.sqrt(2)) + 0.5 * math.erfc(9 / math.sqrt(2)))
    value = eye.ber_at_time(pulse, PEAK, UI, 1.0, [2.0, -2.0])
    assert value == pytest.approx(expected, rel=1e-3)


def test_ber_needs_noise():
    with pytest.raises(ModelError):
        eye.ber_at_time(cursor_pulse({0: 7.0}), PEAK, UI, 0.0, [0.0])


def test_bathtub_centre_and_jitter():
    pulse = cursor_pulse({0: 20.0})
    plain = eye.bathtub(pulse, UI, 2.0, 0.0, [0.0], PEAK, steps=16)
    offsets = [row[0] for row in plain]
    assert offsets[0] == -0.5 and offsets[-1] == 0.5 and len(offsets) == 17
    centre = dict(plain)[0.0]
    assert centre == pytest.approx(math.log10(0.5 * math.erfc(10 / math.sqrt(2))), abs=1e-3)
    jittered = dict(eye.bathtub(pulse, UI, 2.0, 0.05, [0.0], PEAK, steps=16))
    assert jittered[0.0] > centre


def test_bathtub_of_a_mirrored_pulse_is_mirrored():
    pulse = cursor_pulse({0: 20.0, 1: 8.0})
    mirrored = eye.Pulse(2 * PEAK - pulse.end_ps, pulse.step_ps, pulse.mv[::-1])
    table = dict(eye.bathtub(pulse, UI, 1.0, 0.0, [0.0], PEAK, steps=16))
    other = dict(eye.bathtub(mirrored, UI, 1.0, 0.0, [0.0], PEAK, steps=16))
    assert table[0.25] != pytest.approx(table[-0.25], abs=0.5)
    assert other[0.25] == pytest.approx(table[-0.25], abs=1e-6)
    assert other[-0.25] == pytest.approx(table[0.25], abs=1e-6)


def test_ber_estimate_interpolates_and_checks_its_range():
    table = [(-0.5, -1.0), (0.0, -13.0), (0.5, -3.0)]
    assert eye.ber_estimate(table, 0.25) == pytest.approx(1e-8)
    assert eye.ber_estimate(table, -0.25) == pytest.approx(1e-7)
    # a slipped loop samples the neighbouring bit on either side
    assert eye.ber_estimate(table, 0.6) == 0.5
    assert eye.ber_estimate(table, -0.6) == 0.5
    with pytest.raises(ModelError):
        eye.ber_estimate(table, float("nan"))
    with pytest.raises(ModelError):
        eye.ber_estimate([(0.0, -1.0), (0.0, -2.0)], 0.0)


# command line

def write_params(tmp_path, pulse, table):
    values = {
        "corner": "typ", "source": "schematic with wire loads", "ui_ps": UI,
        "pulse": {"t0_ps": pulse.t0_ps, "step_ps": pulse.step_ps, "mv": list(pulse.mv)},
        "noise_mv_rms": 1.0, "rj_ui_rms": 0.01, "sampler_offsets_mv": [1.0, -1.0, 1.0, -1.0],
        "lock_ps": PEAK,
        "oscillator": {"points": [[0, 128, 6.7], [15, 128, 4.9], [31, 128, 3.7]],
                       "phase_noise_dbc_hz_1mhz": -85.0, "pushing_ppm_per_mv": -600.0,
                       "ripple_mv": 1.0, "ripple_mhz": 10.0, "iq_phase_deg": 90.0,
                       "i_duty_error": 0.0},
        "bathtub": [list(row) for row in table],
    }
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.eye", *map(str, arguments)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def test_sequence_command(tmp_path):
    path = write_params(tmp_path, cursor_pulse(REFERENCE),
                        [(-0.5, -1.0), (0.0, -14.0), (0.5, -1.0)])
    sent = tmp_path / "sent.txt"
    sent.write_text("1011\n")
    # the command counts the offset from the pulse's 90 % centre, which this pulse leans off
    offset = (PEAK - cursor_pulse(REFERENCE).peak_ps()) / UI
    result = run("sequence", "--params", path, "--sent", sent, "--offset-ui", offset)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_mv"] == pytest.approx(400, abs=0.01)


@pytest.mark.parametrize("table", [[(-0.5, -1.0), (-0.2, -4.0), (0.0, -14.0), (0.2, -9.0),
                                    (0.5, -1.0)],
                                   [(-0.5, -1.0), (-0.2, -9.0), (0.0, -14.0), (0.2, -4.0),
                                    (0.5, -1.0)]])
def test_ber_command_takes_the_worse_side(tmp_path, table):
    path = write_params(tmp_path, cursor_pulse(REFERENCE), table)
    result = run("ber", "--params", path, "--offset-ui", 0.2, "--both-signs")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ber"] == pytest.approx(1e-4)
    one_side = figures(run("ber", "--params", path, "--offset-ui", 0.2).stdout)["ber"]
    assert one_side == pytest.approx(10 ** dict(table)[0.2])


def test_commands_fail_on_missing_or_garbled_input(tmp_path):
    missing = run("summary", "--params", tmp_path / "none.json")
    assert missing.returncode != 0 and not missing.stdout
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": \"typ\"")
    assert run("summary", "--params", garbled).returncode != 0
    path = write_params(tmp_path, cursor_pulse(REFERENCE), [(-0.5, -1.0), (0.0, -14.0),
                                                            (0.5, -1.0)])
    sent = tmp_path / "sent.txt"
    sent.write_text("10x1\n")
    result = run("sequence", "--params", path, "--sent", sent, "--offset-ui", 0)
    assert result.returncode != 0 and not result.stdout
