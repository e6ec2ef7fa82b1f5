import copy
import json

import pytest

from model import params
from model.params import ModelError

GOOD = {
    "corner": "typ",
    "source": "schematic with wire loads",
    "ui_ps": 100.0,
    "pulse": {"t0_ps": -600.0, "step_ps": 1.0, "mv": [0.0, 100.0, 200.0, 100.0, 0.0]},
    "noise_mv_rms": 1.2,
    "rj_ui_rms": 0.01,
    "sampler_offsets_mv": [10.0, -10.0, 10.0, -10.0],
    "lock_ps": 400.0,
    "oscillator": {"points": [[0, 128, 6.7], [14, 128, 4.9], [31, 128, 3.7]],
                   "phase_noise_dbc_hz_1mhz": -84.0, "pushing_ppm_per_mv": -650.0,
                   "ripple_mv": 1.0, "ripple_mhz": 10.0, "iq_phase_deg": 89.4,
                   "i_duty_error": 0.002},
    "bathtub": [[-0.5, -0.6], [0.0, -30.0], [0.5, -0.6]],
}


def test_offsets_are_the_budget_at_three_sigma():
    assert params.sampler_offsets_mv() == pytest.approx([10.0, -10.0, 10.0, -10.0])


def test_good_file_round_trips(tmp_path):
    path = tmp_path / "params.json"
    params.save(path, copy.deepcopy(GOOD))
    assert params.load(path) == GOOD


def broken(change):
    values = copy.deepcopy(GOOD)
    change(values)
    return values


@pytest.mark.parametrize("change", [
    lambda v: v.pop("pulse"),
    lambda v: v.pop("bathtub"),
    lambda v: v["oscillator"].pop("pushing_ppm_per_mv"),
    lambda v: v["oscillator"].pop("iq_phase_deg"),
    lambda v: v["oscillator"].pop("i_duty_error"),
    lambda v: v["oscillator"].update(iq_phase_deg=-90.0),
    lambda v: v["oscillator"].update(iq_phase_deg="90"),
    lambda v: v["oscillator"].update(i_duty_error=0.3),
    lambda v: v["oscillator"].update(i_duty_error=float("nan")),
    lambda v: v.update(source="model"),
    lambda v: v.update(ui_ps=0),
    lambda v: v.update(noise_mv_rms="1.2"),
    lambda v: v.update(rj_ui_rms=-0.01),
    lambda v: v.update(sampler_offsets_mv=[1.0, 2.0, 3.0]),
    lambda v: v["pulse"]["mv"].__setitem__(2, float("nan")),
    lambda v: v["oscillator"]["points"].__setitem__(0, [32, 128, 6.7]),
    lambda v: v["oscillator"]["points"].__setitem__(0, [0, 128]),
    lambda v: v["oscillator"]["points"].__setitem__(0, [True, 128, 6.7]),
    lambda v: v.update(bathtub=[[0.5, -0.6], [0.0, -30.0], [-0.5, -0.6]]),
    lambda v: v.update(bathtub=[[-0.5, 0.6], [0.0, -30.0], [0.5, -0.6]]),
])
def test_wrong_fields_fail(change):
    with pytest.raises(ModelError):
        params.check(broken(change))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ModelError):
        params.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(GOOD)[:-20])
    with pytest.raises(ModelError):
        params.load(garbled)
    empty = tmp_path / "list.json"
    empty.write_text("[]")
    with pytest.raises(ModelError):
        params.load(empty)
