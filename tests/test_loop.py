import copy
import math
import json

import numpy as np
import pytest

from model import loop
from teal import lane as lane_figures

PARAMS = "tests/cases/logic_params.json"


def params():
    return loop.load_params(PARAMS)


def quiet_transmitter(**settings):
    values = copy.deepcopy(params())
    values["rj_ui_rms"] = 0.0
    return loop.Transmitter(values, bits=2000, **settings)


# phase error

@pytest.mark.parametrize("offset_ui", [0.1, -0.3, 0.0])
def test_phase_error_of_a_known_offset(offset_ui):
    transmitter = quiet_transmitter()
    bits = np.arange(100, 120)
    times = transmitter.bit_start_ps(bits) + transmitter.centre_ps + offset_ui * transmitter.ui_ps
    assert np.allclose(loop.phase_errors_ui(transmitter, times), offset_ui, atol=1e-9)


def test_phase_error_leaves_out_the_random_jitter():
    values = copy.deepcopy(params())
    values["rj_ui_rms"] = 0.05
    transmitter = loop.Transmitter(values, bits=2000, sj_uipp=0.2, sj_mhz=50.0)
    bits = np.arange(100, 140)
    quiet = transmitter.mean_start_ps(bits) + transmitter.centre_ps
    assert np.allclose(loop.phase_errors_ui(transmitter, quiet + 0.1 * transmitter.ui_ps), 0.1,
                       atol=1e-9)
    # each bit's own start still moves by its random jitter, and the SJ is in both
    moved = transmitter.bit_start_ps(bits) - transmitter.mean_start_ps(bits)
    assert 0.02 < np.std(moved) / transmitter.ui_ps < 0.08
    still = transmitter.start_ps + bits * transmitter.bit_ps + transmitter.centre_ps
    assert np.abs(loop.phase_errors_ui(transmitter, still)).max() > 0.08


def test_phase_error_follows_the_frequency_offset():
    transmitter = quiet_transmitter(ppm=100.0)
    # sampling on the nominal 100 ps grid falls back against bits sent 100 ppm fast
    times = transmitter.centre_ps + 100.0 * np.array([0, 1000])
    errors = loop.phase_errors_ui(transmitter, times)
    assert errors[1] - errors[0] == pytest.approx(0.1, abs=1e-4)


def test_phase_error_needs_samples():
    with pytest.raises(ValueError):
        loop.phase_errors_ui(quiet_transmitter(), [])


def test_centre_sits_half_a_ui_before_the_crossing():
    values = params()
    centre = loop.bit_centre_ps(values)
    mv = np.array(values["pulse"]["mv"])
    peak = values["pulse"]["t0_ps"] + np.argmax(mv) * values["pulse"]["step_ps"]
    assert abs(centre - peak) < 10.0


# frequency

@pytest.mark.parametrize("ppm", [150.0, -80.0])
def test_ppm_of_a_known_frequency(ppm):
    period = 1e3 / (0.3125 * (1 + ppm * 1e-6))
    edges = 1234.0 + period * np.arange(400)
    assert loop.frequency_ppm(edges, 0.3125) == pytest.approx(ppm, abs=0.01)


def test_ppm_rejects_too_few_or_unordered_edges():
    with pytest.raises(ValueError):
        loop.frequency_ppm([0.0, 3200.0], 0.3125)
    with pytest.raises(ValueError):
        loop.frequency_ppm([0.0, 3200.0, 3100.0, 9600.0], 0.3125)


# oscillator

def map_params(points):
    values = copy.deepcopy(params())
    values["oscillator"]["points"] = points
    return values


def test_map_period_linear_in_band_and_frequency_linear_in_fine():
    oscillator = loop.Oscillator(map_params([[0, 0, 10.0], [0, 255, 12.0], [10, 0, 5.0], [10, 255, 6.0]]))
    assert oscillator.frequency_ghz(0, 255) == pytest.approx(12.0)
    assert oscillator.frequency_ghz(10, 51) == pytest.approx(5.2)
    assert 1e3 / oscillator.frequency_ghz(5, 0) == pytest.approx(150.0)
    assert oscillator.frequency_ghz(4, 128) > oscillator.frequency_ghz(6, 128)


@pytest.mark.parametrize("near", [0, 20])
def test_band_at_one_code_takes_the_shape_of_the_nearest_band(near):
    # one band is measured at code 128 only; its fine shape comes from the nearer of 0 and 20
    far = 20 - near
    single = 5 if near == 0 else 15
    points = [[near, 0, 10.0], [near, 255, 12.0], [far, 0, 4.0], [far, 255, 4.4], [single, 128, 8.0]]
    oscillator = loop.Oscillator(map_params(points))
    shape = oscillator.frequency_ghz(near, 255) / oscillator.frequency_ghz(near, 128)
    assert oscillator.frequency_ghz(single, 128) == pytest.approx(8.0)
    assert oscillator.frequency_ghz(single, 255) == pytest.approx(8.0 * shape)
    assert shape == pytest.approx(12.0 / (10.0 + 2.0 * 128 / 255))


def test_map_with_no_slope_fails():
    with pytest.raises(loop.ParamsError):
        loop.check_params(map_params([[0, 128, 10.0], [10, 128, 5.0], [20, 128, 4.0], [5, 128, 6.0]]))


def test_map_of_the_typical_file_meets_its_own_point():
    # band 12 at code 255 ran at 5.447 GHz in the vco bench at typ, and the file holds band 12
    # at code 128 alone
    assert loop.Oscillator(params()).frequency_ghz(12, 255) == pytest.approx(5.447, abs=0.01)


def test_period_jitter_from_phase_noise():
    oscillator = loop.Oscillator(params(), seed=4)
    # -90 dBc/Hz at 1 MHz, 5 GHz: c = 1e-9 1e12 / 25e18 s, sigma_T = sqrt(c 200 ps) = 0.0894 ps
    assert oscillator.period_jitter_ps(200.0) == pytest.approx(0.0894, rel=1e-3)
    lengths = oscillator.periods(20000, 14, 153)
    assert np.std(lengths) == pytest.approx(0.0894, rel=0.05)


def test_pushing_moves_the_frequency_with_its_sign():
    values = params()
    values["oscillator"]["ripple_mv"] = 1.0
    values["oscillator"]["phase_noise_dbc_hz_1mhz"] = -200.0
    oscillator = loop.Oscillator(values)
    oscillator.time_ps = 25e3  # a quarter of the 10 MHz ripple, sin = 1
    period = oscillator.periods(1, 14, 153)[0]
    nominal = 1e3 / oscillator.frequency_ghz(14, 153)
    assert period / nominal - 1 == pytest.approx(680e-6, rel=0.01)


# transmitter

def test_identical_digits_are_inserted_where_asked():
    transmitter = quiet_transmitter(cid_at=[500])
    run = transmitter.bits[500:572]
    assert np.all(run == transmitter.bits[499])
    assert len(transmitter.bits) == 2000


def test_signal_is_the_pulse_for_a_lone_one():
    values = copy.deepcopy(params())
    values["rj_ui_rms"] = 0.0
    transmitter = loop.Transmitter(values, pattern=[0] * 20 + [1] + [0] * 40, bits=61)
    mv = np.array(values["pulse"]["mv"])
    peak_time = transmitter.bit_start_ps(20) + values["pulse"]["t0_ps"] + np.argmax(mv)
    all_zero = loop.Transmitter(values, pattern=[0] * 61, bits=61).signal_mv([peak_time])[0]
    assert transmitter.signal_mv([peak_time])[0] - all_zero == pytest.approx(2 * mv.max(), rel=1e-6)


def test_signal_sums_every_bit_that_the_pulse_reaches():
    # a flat 1 mV pulse 40 UI long: mid-bit, exactly the 40 latest bits are heard
    values = copy.deepcopy(params())
    values["rj_ui_rms"] = 0.0
    values["pulse"] = {"t0_ps": 0.0, "step_ps": 1.0, "mv": [1.0] * 4001}
    pattern = [0] * 90 + [1] * 10 + [0] * 100
    transmitter = loop.Transmitter(values, pattern=pattern, bits=len(pattern))
    times = transmitter.bit_start_ps(np.array([99, 109, 139])) + 50.0
    # bits 60 to 99: ten ones, thirty zeros; 70 to 109: the same; 100 to 139: forty zeros
    assert transmitter.signal_mv(times) == pytest.approx([-20.0, -20.0, -40.0], abs=1e-9)
    ones = loop.Transmitter(values, pattern=[1], bits=200)
    assert ones.signal_mv(times) == pytest.approx([40.0, 40.0, 40.0], abs=1e-9)


# bathtub

def test_worst_ber_takes_the_worse_side_in_either_order():
    bathtub = [[-0.4, -3.0], [-0.2, -14.0], [0.0, -20.0], [0.2, -10.0], [0.4, -2.0]]
    assert loop.worst_log10_ber(bathtub, -0.2, 0.2) == pytest.approx(-10.0)
    assert loop.worst_log10_ber(bathtub, 0.2, -0.2) == pytest.approx(-10.0)
    assert loop.log10_ber(bathtub, 0.1) == pytest.approx(-15.0)


# parameter file

# sampling instants

def clean_cycle(phase, duty_error):
    values = copy.deepcopy(params())
    values["oscillator"]["phase_noise_dbc_hz_1mhz"] = -300.0
    values["oscillator"]["iq_phase_deg"] = phase
    values["oscillator"]["i_duty_error"] = duty_error
    oscillator = loop.Oscillator(values)
    lane = loop.Lane(values, quiet_transmitter(), oscillator, silent=True)
    cycle = lane.cycle(14, 153)
    return cycle, cycle["length_ps"] / loop.PERIODS_PER_LANE


def test_quadrature_clocks_sample_at_quarter_periods():
    cycle, period = clean_cycle(90.0, 0.0)
    data, edge = cycle["data_times"], cycle["edge_times"]
    assert np.allclose(np.diff(data), period / 2)
    assert np.allclose(edge - data, period / 4)


@pytest.mark.parametrize("phase", [86.0, 94.0])
def test_edge_samples_follow_the_measured_phase(phase):
    cycle, period = clean_cycle(phase, 0.0)
    data, edge = cycle["data_times"], cycle["edge_times"]
    # Q and Qb keep half a period apart, both moved by the phase
    assert np.allclose(edge[0::2] - data[0::2], phase / 360 * period)
    assert np.allclose(edge[1::2] - edge[0::2], period / 2)
    # 86 degrees puts Q 0.022 UI early, 94 degrees as much late, a period being 2 UI
    moved_ui = (edge[0] - data[0] - period / 4) / (period / 2)
    assert moved_ui == pytest.approx((phase - 90) / 180, abs=1e-9)


@pytest.mark.parametrize("duty_error", [0.02, -0.01])
def test_ib_data_samples_carry_the_duty_error(duty_error):
    cycle, period = clean_cycle(90.0, duty_error)
    data = cycle["data_times"]
    assert np.allclose(data[1::2] - data[0::2], (0.5 + duty_error) * period)
    # a 2 % duty error of a 2 UI period moves the Ib samples by 0.04 UI, I stays on its edge
    assert (data[1] - data[0] - period / 2) / (period / 2) == pytest.approx(2 * duty_error)
    assert np.allclose(np.diff(data[0::2]), period)


def test_edge_lane_31_carries_the_previous_cycles_last_edge():
    values = copy.deepcopy(params())
    values["noise_mv_rms"] = 0.0
    values["oscillator"]["phase_noise_dbc_hz_1mhz"] = -300.0
    transmitter = quiet_transmitter()
    lane = loop.Lane(values, transmitter, loop.Oscillator(values), offsets_mv=[0.0] * 4)
    cycles = [lane.cycle(14, 128) for _ in range(6)]
    lanes = np.concatenate([(cycle["edge"] >> np.arange(32)) & 1 for cycle in cycles])
    times = np.concatenate([cycle["edge_times"] for cycle in cycles])
    sampled = (transmitter.signal_mv(times) > 0).astype(int)

    # the lane's edge compare reads the lanes back in sampling order
    serial = lane_figures.serial_edges(lanes)
    assert np.array_equal(serial, sampled[:len(serial)])
    assert np.array_equal(lanes[63::32], sampled[31:-32:32])
    # lane 31 is not this cycle's own last edge sample
    assert np.any(lanes[31::32] != sampled[31::32])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(loop.ParamsError):
        loop.load_params(str(tmp_path / "none.json"))
    assert loop.main(["codes", "--params", str(tmp_path / "none.json")]) == 2


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"ui_ps": 100.0, "pulse": ')
    with pytest.raises(loop.ParamsError):
        loop.load_params(str(path))


@pytest.mark.parametrize("damage", [
    lambda values: values.pop("pulse"),
    lambda values: values["oscillator"].pop("points"),
    lambda values: values["oscillator"]["points"].append([14, 0, "fast"]),
    lambda values: values["oscillator"]["points"].append([14, 0, 6.0]),
    lambda values: values.__setitem__("sampler_offsets_mv", [0.0, 0.0]),
    lambda values: values.__setitem__("noise_mv_rms", float("nan")),
    lambda values: values["oscillator"].pop("iq_phase_deg"),
    lambda values: values["oscillator"].pop("i_duty_error"),
    lambda values: values["oscillator"].__setitem__("iq_phase_deg", -88.0),
    lambda values: values["oscillator"].__setitem__("iq_phase_deg", "90"),
    lambda values: values["oscillator"].__setitem__("i_duty_error", 0.5),
])
def test_incomplete_parameter_file_fails(tmp_path, damage):
    values = json.loads(open(PARAMS).read())
    damage(values)
    path = tmp_path / "damaged.json"
    path.write_text(json.dumps(values))
    with pytest.raises(loop.ParamsError):
        loop.load_params(str(path))


def test_figures_need_the_bathtub(tmp_path):
    values = json.loads(open(PARAMS).read())
    values.pop("bathtub")
    path = tmp_path / "nobathtub.json"
    path.write_text(json.dumps(values))
    assert loop.main(["figures", "--params", str(path)]) == 2


def test_map_file_replaces_the_points(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("14 128 5.0123\n\n13 128 5.1\n14 255 5.3\n")
    assert loop.read_map(str(path)) == [[14, 128, 5.0123], [13, 128, 5.1], [14, 255, 5.3]]
    for garbled in ("14 128\n", "14 x 5.0\n", "14 300 5.0\n", "14 128 -5\n", "14 128 5.0 1\n"):
        path.write_text(garbled)
        with pytest.raises(loop.ParamsError):
            loop.read_map(str(path))
    with pytest.raises(loop.ParamsError):
        loop.read_map(str(tmp_path / "missing.txt"))


# temperature and DAC reference

TT_POINTS = [[-40, 5.046], [25, 5.102], [105, 5.080]]


def test_temperature_factor_passes_through_the_measured_points():
    points = loop.temperature_points({"corner": "tt", "corners": {"tt": TT_POINTS}})
    assert loop.temperature_factor(points, 25.0) == pytest.approx(1.0, abs=1e-12)
    assert loop.temperature_factor(points, -40.0) == pytest.approx(5.046 / 5.102, abs=1e-9)
    assert loop.temperature_factor(points, 105.0) == pytest.approx(5.080 / 5.102, abs=1e-9)
    # concave: between -40 and 25 C the curve lies above the straight line
    line = 1.0 + (5.046 / 5.102 - 1.0) * 0.5
    assert loop.temperature_factor(points, -7.5) > line


@pytest.mark.parametrize("table", [
    {"corner": "tt", "corners": {"tt": TT_POINTS[:2]}},
    {"corner": "tt", "corners": {"tt": [[-40, 5.0], [0, 5.1], [105, 5.0]]}},
    {"corner": "ss", "corners": {"tt": TT_POINTS}},
    {"corner": "tt", "corners": {"tt": [[-40, "5.0"], [25, 5.1], [105, 5.0]]}},
    {"corner": "tt", "corners": {"tt": [[-40, 0.0], [25, 5.1], [105, 5.0]]}},
    {"corners": {"tt": TT_POINTS}},
])
def test_a_garbled_temperature_table_is_refused(table):
    with pytest.raises(loop.ParamsError):
        loop.temperature_points(table)


def test_the_ring_follows_temperature():
    values = copy.deepcopy(params())
    values["oscillator"]["temperature"] = {"corner": "tt", "corners": {"tt": TT_POINTS}}
    values["oscillator"].pop("dac_reference", None)
    oscillator = loop.Oscillator(values)
    oscillator.temperature_c = -40.0
    assert oscillator.drift_factor(0.0) == pytest.approx(5.046 / 5.102, abs=1e-9)


def test_the_dac_reference_residual_decays_with_its_time_constant():
    values = copy.deepcopy(params())
    values["oscillator"].pop("temperature", None)
    values["oscillator"]["dac_reference"] = {"tau_us": 2.0, "residual_ppm": -200.0, "residual_at_us": 1.0}
    oscillator = loop.Oscillator(values)
    assert oscillator.drift_factor(5e6) == 1.0
    oscillator.reference_on_ps = 1e6
    assert (oscillator.drift_factor(2e6) - 1.0) * 1e6 == pytest.approx(-200.0, abs=1e-6)
    assert (oscillator.drift_factor(4e6) - 1.0) * 1e6 == pytest.approx(-200.0 * math.exp(-1.0), abs=1e-6)
    # before bias_ready the reference has not started, and the ring sits at its start value
    assert oscillator.drift_factor(0.0) == oscillator.drift_factor(1e6)


@pytest.mark.parametrize("reference", [
    {"tau_us": 2.0, "residual_ppm": -200.0},
    {"tau_us": 0.0, "residual_ppm": -200.0, "residual_at_us": 2.0},
    {"tau_us": 2.0, "residual_ppm": "big", "residual_at_us": 2.0},
])
def test_a_garbled_dac_reference_is_refused(reference):
    values = copy.deepcopy(params())
    values["oscillator"]["dac_reference"] = reference
    with pytest.raises(loop.ParamsError):
        loop.check_params(values)


# transmitter frequency step

def test_a_frequency_step_changes_the_bit_period_from_the_next_bit():
    transmitter = quiet_transmitter(ppm=100.0)
    transmitter.step_ppm(transmitter.start_ps + 50_000.0, 300.0)
    first = transmitter.segments[1][0]
    before = np.diff(transmitter.mean_start_ps(np.arange(first - 10, first)))
    after = np.diff(transmitter.mean_start_ps(np.arange(first, first + 10)))
    assert np.allclose(before, 100.0 / 1.0001)
    assert np.allclose(after, 100.0 / 1.0003)
    # the bit index is the inverse of the start times, also across the step
    starts = transmitter.mean_start_ps(np.arange(first - 5, first + 5))
    assert np.allclose(transmitter.bit_index(starts), np.arange(first - 5, first + 5))


def test_after_a_step_the_phase_moves_at_the_new_offset():
    transmitter = quiet_transmitter(ppm=0.0)
    transmitter.step_ppm(transmitter.start_ps + 10_000.0, 300.0)
    times = transmitter.start_ps + transmitter.centre_ps + 100.0 * np.array([200, 1200])
    errors = loop.phase_errors_ui(transmitter, times)
    assert errors[1] - errors[0] == pytest.approx(0.3, abs=1e-3)


def test_a_step_before_the_last_one_is_refused():
    transmitter = quiet_transmitter()
    transmitter.step_ppm(transmitter.start_ps + 50_000.0, 300.0)
    with pytest.raises(ValueError):
        transmitter.step_ppm(transmitter.start_ps + 10_000.0, 100.0)


# figures of runs that do not hold the data

def tracked(name, **changes):
    run = {"name": name, "lock_us": 8.5, "phase_error_peak_ui": 0.12, "offset_min_ui": -0.12,
           "offset_max_ui": 0.08, "bit_errors": 0, "jtol_steps": [[0.15, -0.1, 0.1, 0]]}
    run.update(changes)
    return run


def figures_of(capsys, results):
    bathtub = [[-0.5, -0.3], [-0.3, -20.0], [0.0, -40.0], [0.3, -20.0], [0.5, -0.3]]
    status = loop.print_figures(results, {"bathtub": bathtub}, end_us=12.0)
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_tracking_runs_give_their_worst_figures(capsys):
    status, figures, _ = figures_of(capsys, {
        "track_a": tracked("track_a"),
        "track_b": tracked("track_b", lock_us=8.9, phase_error_peak_ui=0.15, offset_min_ui=-0.15)})
    assert status == 0
    assert figures["lock_us"] == pytest.approx(8.9)
    assert figures["phase_error_ui"] == pytest.approx(0.15)
    assert figures["phase_error_offset_ui"] == pytest.approx(-0.15)
    assert figures["jtol_uipp"] == pytest.approx(0.15)


@pytest.mark.parametrize("changes, said", [
    ({"lock_us": None, "end_state": "data_check"}, "no lock (ended in data_check)"),
    ({"tracking_losses_us": [9.7]}, "left LOCKED at 9.7 us while tracked"),
    ({"phase_error_peak_ui": None}, "no phase error measured"),
])
def test_a_run_that_does_not_hold_the_data_fails_the_rows(capsys, changes, said):
    status, figures, errors = figures_of(capsys, {
        "track_a": tracked("track_a"), "track_b": tracked("track_b", **changes)})
    assert status == 0
    assert said in errors
    assert figures["phase_error_ui"] == pytest.approx(0.5)
    assert figures["phase_error_offset_ui"] == pytest.approx(0.5)
    assert figures["jtol_uipp"] == 0.0
    assert figures["lock_us"] == pytest.approx(12.0 if changes.get("lock_us", 1) is None else 8.5)


def test_a_run_that_did_not_simulate_fails_the_bench(capsys):
    status, figures, errors = figures_of(capsys, {
        "track_a": tracked("track_a"), "track_b": tracked("track_b", error="no results")})
    assert status == 1
    assert figures == {}
    assert "track_b: no results" in errors
