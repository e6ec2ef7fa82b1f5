import math

import numpy as np
import pytest

from model import blocks, eye, params
from model.params import ModelError

SPACING = 20e6
POINTS = 4000


def delay_line(gain, delay_ps, first=SPACING):
    frequency = first + SPACING * np.arange(POINTS)
    return frequency, gain * np.exp(-2j * np.pi * frequency * delay_ps * 1e-12)


# pulse from the transfer

def test_pulse_through_a_delay_line_is_the_sent_bit():
    frequency, transfer = delay_line(0.5, 300.0)
    pulse = blocks.pulse_from_transfer(frequency, transfer)
    assert pulse.at(300.0) == pytest.approx(500.0, abs=1.0)
    assert pulse.peak_ps() == pytest.approx(300.0, abs=0.5)
    # 100 ps wide at half height, with 50 ps ramps
    assert pulse.at(250.0) == pytest.approx(250.0, abs=2.0)
    assert pulse.at(350.0) == pytest.approx(250.0, abs=2.0)
    assert pulse.at(200.0) == pytest.approx(0.0, abs=2.0)
    assert pulse.at(400.0) == pytest.approx(0.0, abs=2.0)


def test_pulse_of_an_inverting_path_has_no_positive_lobe():
    frequency, transfer = delay_line(-0.5, 300.0)
    pulse = blocks.pulse_from_transfer(frequency, transfer)
    assert pulse.at(300.0) == pytest.approx(-500.0, abs=1.0)


def test_pulse_grid_starting_at_zero():
    frequency, transfer = delay_line(1.0, 150.0, first=0.0)
    pulse = blocks.pulse_from_transfer(frequency, transfer)
    assert pulse.peak_ps() == pytest.approx(150.0, abs=0.5)
    assert pulse.at(150.0) == pytest.approx(1000.0, abs=2.0)


def test_pulse_window_around_the_peak():
    frequency, transfer = delay_line(0.5, 300.0)
    pulse = blocks.pulse_from_transfer(frequency, transfer)
    # 10 UI before the largest sample and 60 after it
    assert pulse.end_ps - pulse.t0_ps == pytest.approx(7000.0)
    assert 300.0 - 1025.0 <= pulse.t0_ps <= 300.0 - 975.0


def test_pulse_from_a_bad_grid_fails():
    frequency, transfer = delay_line(0.5, 300.0)
    uneven = frequency.copy()
    uneven[10] += 1e6
    with pytest.raises(ModelError):
        blocks.pulse_from_transfer(uneven, transfer)
    with pytest.raises(ModelError):
        blocks.pulse_from_transfer(frequency + 5e6, transfer)
    with pytest.raises(ModelError):
        blocks.pulse_from_transfer(frequency[:1000], transfer[:1000])
    coarse = 200e6 * np.arange(1, 401)
    with pytest.raises(ModelError):
        blocks.pulse_from_transfer(coarse, np.ones(400))


def test_missing_transfer_file_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.read_transfer(str(tmp_path / "none.raw"), ("ctp", "ctn"), ("dp", "dn"))
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: AC Analysis\n")
    with pytest.raises(ModelError):
        blocks.read_transfer(str(garbled), ("ctp", "ctn"), ("dp", "dn"))


# oscillator

def test_phase_noise_by_hand():
    # 300 K, 1.5 mA a stage, 0.3 V swing, 2.5 V: 3.556 x 2 x 5.523e-19 x (24.18 + 8.33) x 2.5e7
    value = blocks.phase_noise_dbc_hz(5e9, 1.5e-3, 0.3, 2.5, 300.0 - 273.15)
    assert value == pytest.approx(-84.96, abs=0.01)


def test_phase_noise_takes_half_the_stage_current_per_transistor():
    # a swing equal to Vchar = 4 kT/q makes the load term equal to the transistor term
    kt_q = blocks.BOLTZMANN * 300.0 / blocks.CHARGE
    base = blocks.phase_noise_dbc_hz(5e9, 1.5e-3, 1e6, 2.5, 300.0 - 273.15)
    equal = blocks.phase_noise_dbc_hz(5e9, 1.5e-3, 4 * kt_q, 2.5, 300.0 - 273.15)
    assert equal - base == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_phase_noise_scales_with_power_and_frequency():
    base = blocks.phase_noise_dbc_hz(5e9, 1.5e-3, 0.3, 2.5, 25.0)
    assert blocks.phase_noise_dbc_hz(5e9, 3e-3, 0.3, 2.5, 25.0) < base - 2.5
    assert blocks.phase_noise_dbc_hz(10e9, 1.5e-3, 0.3, 2.5, 25.0) == pytest.approx(
        base + 20 * math.log10(2))
    assert blocks.phase_noise_dbc_hz(5e9, 1.5e-3, 0.3, 2.5, 25.0, offset_hz=2e6) == pytest.approx(
        base - 20 * math.log10(2))


def test_phase_noise_needs_measured_figures():
    with pytest.raises(ModelError):
        blocks.phase_noise_dbc_hz(5e9, 0.0, 0.3, 2.5, 25.0)
    with pytest.raises(ModelError):
        blocks.phase_noise_dbc_hz(5e9, 1.5e-3, float("nan"), 2.5, 25.0)


def test_pushing_sign_and_size():
    assert blocks.pushing_ppm_per_mv(4.99, 5.01, 5.0, 10.0) == pytest.approx(200.0)
    assert blocks.pushing_ppm_per_mv(5.01, 4.99, 5.0, 10.0) == pytest.approx(-200.0)
    with pytest.raises(ModelError):
        blocks.pushing_ppm_per_mv(4.99, 5.01, 5.0, 0.0)


def test_aperture_from_setup_and_hold():
    width, delay = blocks.aperture_ps(14.4, -11.8)
    assert width == pytest.approx(2.6)
    assert delay == pytest.approx(13.1)
    with pytest.raises(ModelError):
        blocks.aperture_ps(10.0, -12.0)


def write_map(tmp_path, text):
    path = tmp_path / "map.txt"
    path.write_text(text)
    return str(path)


def test_map_is_read(tmp_path):
    points = blocks.read_map(write_map(tmp_path, "0 128 6.7\n14 0 4.8\n14 255 5.1\n31 128 3.7\n"))
    assert points == [[0, 128, 6.7], [14, 0, 4.8], [14, 255, 5.1], [31, 128, 3.7]]


@pytest.mark.parametrize("text", [
    "0 128 6.7\n14 128 4.9\n31 128 3.7\n14 128 4.9\n",
    "0 128 6.7\n14 128 failed\n31 128 3.7\n",
    "0 128 6.7\n14 128\n31 128 3.7\n",
    "0 128 6.7\n32 128 4.9\n31 128 3.7\n",
    "0 128 6.7\n31 128 3.7\n",
    "0 128 3.7\n14 128 4.9\n31 128 6.7\n",
    "0 128 6.7\n14 0 5.1\n14 255 4.8\n",
])
def test_bad_maps_fail(tmp_path, text):
    with pytest.raises(ModelError):
        blocks.read_map(write_map(tmp_path, text))


def test_missing_map_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.read_map(str(tmp_path / "none.txt"))


# the whole parameter set

def test_assembled_parameters_round_trip(tmp_path):
    frequency, transfer = delay_line(0.2, 300.0)
    points = [[0, 128, 6.7], [14, 128, 4.9], [31, 128, 3.7]]
    ring = {"ghz": 5.0, "stage_current_a": 1.5e-3, "swing_v": 0.3, "supply_v": 2.5,
            "temp_c": 25.0}
    pushing = {"low_ghz": 5.001, "high_ghz": 4.999, "nominal_ghz": 5.0, "step_mv": 10.0}
    clock = {"iq_phase_deg": 90.0, "i_duty_error": 0.0}
    values = blocks.assemble("typ", frequency, transfer, 1.0, 14.0, -12.0, points, ring, pushing,
                             clock)
    path = tmp_path / "params.json"
    params.save(path, values)
    loaded = params.load(path)
    assert loaded["oscillator"]["pushing_ppm_per_mv"] == pytest.approx(-20.0)
    assert loaded["sampler"]["aperture_ps"] == pytest.approx(2.0)
    # a clean 200 mV bit locks on its peak and is open in the middle of the bathtub
    pulse = eye.Pulse.from_params(loaded)
    assert loaded["lock_ps"] == pytest.approx(pulse.peak_ps(), abs=1.0)
    assert eye.ber_estimate(loaded["bathtub"], 0.0) < 1e-100
    assert eye.ber_estimate(loaded["bathtub"], 0.5) > 0.1


def test_skewed_clocks_move_the_lock_but_not_the_bathtub():
    frequency, transfer = delay_line(0.2, 300.0)
    points = [[0, 128, 6.7], [14, 128, 4.9], [31, 128, 3.7]]
    ring = {"ghz": 5.0, "stage_current_a": 1.5e-3, "swing_v": 0.3, "supply_v": 2.5,
            "temp_c": 25.0}
    pushing = {"low_ghz": 5.001, "high_ghz": 4.999, "nominal_ghz": 5.0, "step_mv": 10.0}
    found = {}
    for phase in (90.0, 85.0):
        clock = {"iq_phase_deg": phase, "i_duty_error": 0.01}
        found[phase] = blocks.assemble("typ", frequency, transfer, 1.0, 14.0, -12.0, points,
                                       ring, pushing, clock)
    # 5 degrees of a 200 ps clock is 2.78 ps, the data samplers sitting that much later
    assert found[85.0]["lock_ps"] - found[90.0]["lock_ps"] == pytest.approx(2.778, abs=0.01)
    assert found[85.0]["bathtub"] == found[90.0]["bathtub"]
    assert found[85.0]["oscillator"]["iq_phase_deg"] == 85.0
    assert found[85.0]["oscillator"]["i_duty_error"] == 0.01


# the DAC reference's settling

REFERENCE_MAP = [[5, 0, 4.9], [5, 128, 5.0], [5, 255, 5.1], [6, 128, 4.8]]


def test_dac_reference_residual_from_the_current_move():
    # 0.2 GHz over 255 codes at 5 GHz is 156.86 ppm a code; a current 0.1 % higher at the
    # end is 0.128 codes more, so the ring starts 20.08 ppm below its final frequency
    reference = blocks.dac_reference(1.8, 0.001, 5, 128, REFERENCE_MAP)
    assert reference["residual_ppm"] == pytest.approx(-20.08, abs=0.01)
    assert reference["tau_us"] == 1.8
    assert reference["residual_at_us"] == pytest.approx(2.048)
    falling = blocks.dac_reference(1.8, -0.002, 5, 128, REFERENCE_MAP)
    assert falling["residual_ppm"] == pytest.approx(40.16, abs=0.01)


def test_dac_reference_needs_its_figures():
    with pytest.raises(ModelError):
        blocks.dac_reference(0.0, 0.001, 5, 128, REFERENCE_MAP)
    with pytest.raises(ModelError):
        blocks.dac_reference(1.8, float("nan"), 5, 128, REFERENCE_MAP)
    with pytest.raises(ModelError):
        blocks.dac_reference(1.8, 0.001, 6, 128, REFERENCE_MAP)


def test_assembled_parameters_carry_the_dac_reference():
    frequency, transfer = delay_line(0.2, 300.0)
    ring = {"ghz": 5.0, "stage_current_a": 1.5e-3, "swing_v": 0.3, "supply_v": 2.5,
            "temp_c": 25.0}
    pushing = {"low_ghz": 5.001, "high_ghz": 4.999, "nominal_ghz": 5.0, "step_mv": 10.0}
    clock = {"iq_phase_deg": 90.0, "i_duty_error": 0.0}
    reference = {"tau_us": 1.8, "current_move": 0.001, "band": 5, "fine": 128}
    values = blocks.assemble("typ", frequency, transfer, 1.0, 14.0, -12.0, REFERENCE_MAP, ring,
                             pushing, clock, reference)
    assert values["oscillator"]["dac_reference"]["residual_ppm"] == pytest.approx(-20.08, abs=0.01)
    plain = blocks.assemble("typ", frequency, transfer, 1.0, 14.0, -12.0, REFERENCE_MAP, ring,
                            pushing, clock)
    assert "dac_reference" not in plain["oscillator"]


def test_command_needs_the_clock_figures(tmp_path):
    # argparse stops on a missing required option before any file is read
    with pytest.raises(SystemExit):
        blocks.main(["--corner", "typ", "--ac", "x.raw", "--noise-mv", "1", "--setup-ps", "1",
                     "--hold-ps", "1", "--map", "map.txt", "--ring-ghz", "5",
                     "--ring-current-ma", "1.5", "--ring-swing-v", "0.3", "--vcc", "2.5",
                     "--temp", "25", "--pushing-low-ghz", "5", "--pushing-high-ghz", "5",
                     "--pushing-step-mv", "10", "--i-duty-error", "0", "--out", str(tmp_path / "p.json")])
