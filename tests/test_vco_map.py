import math

import numpy as np
import pytest

from teal import vco_map

HEADER = "band fine f_ghz start_ns iq_deg icc_ma\n"


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write(HEADER)
        for band, fine, f_ghz in rows:
            handle.write(f"{band} {fine} {f_ghz} 0.6 88.5 8.9\n")
    return path


def band_rows(edges):
    """Rows for bands given as (band, fine 0 frequency, fine 255 frequency)."""
    rows = []
    for band, low, high in edges:
        rows += [(band, 0, low), (band, 255, high)]
    return rows


# overlapping bands from 4.6 to 5.4 GHz
COVERED = [(10, 5.20, 5.45), (11, 5.00, 5.25), (12, 4.85, 5.05), (13, 4.60, 4.90)]
# band 12 moved up, leaving 5.000 to 5.030 GHz unreached
HOLE = [(10, 5.20, 5.45), (11, 5.03, 5.25), (12, 4.80, 5.00), (13, 4.60, 4.90)]


def test_covered_window_has_no_gap(tmp_path):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", band_rows(COVERED)))
    assert vco_map.gap_mhz(vco_map.band_ranges(rows)) == 0


def test_hole_is_measured(tmp_path):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", band_rows(HOLE)))
    assert vco_map.gap_mhz(vco_map.band_ranges(rows)) == pytest.approx(30, abs=1e-6)


def test_band_order_does_not_matter(tmp_path):
    forward = vco_map.read_table(write_table(tmp_path / "a.txt", band_rows(HOLE)))
    backward = vco_map.read_table(write_table(tmp_path / "b.txt", band_rows(HOLE[::-1])))
    assert vco_map.gap_mhz(vco_map.band_ranges(forward)) == vco_map.gap_mhz(vco_map.band_ranges(backward))


def test_window_ends_count_as_gaps():
    assert vco_map.gap_mhz({0: (4.80, 5.30)}) == pytest.approx(50)
    assert vco_map.gap_mhz({0: (4.70, 5.10)}) == pytest.approx(150)
    assert vco_map.gap_mhz({0: (3.0, 4.0)}) == pytest.approx(500)


def test_fine_code_order_within_a_band(tmp_path):
    # a band whose fine 255 end is the lower one still spans both ends
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", [(3, 0, 5.3), (3, 255, 4.7)]))
    assert vco_map.band_ranges(rows)[3] == (4.7, 5.3)


def test_missing_table_raises(tmp_path):
    with pytest.raises(vco_map.MapError):
        vco_map.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "band fine f_ghz\n0 0 5.0\n",
    HEADER,
    HEADER + "0 0 5.0 0.6 88\n",
    HEADER + "0 0 five 0.6 88 8.9\n",
    HEADER + "0 0 nan 0.6 88 8.9\n",
    HEADER + "0 0 -5.0 0.6 88 8.9\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "map.txt"
    path.write_text(text)
    with pytest.raises(vco_map.MapError):
        vco_map.read_table(path)


def sine(f_hz, phase_deg=0.0, cycles=8, seed=1):
    # uneven time steps, as a simulator writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 4e-12, size=int(cycles / f_hz / 2.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time, 0.3 * np.sin(2 * np.pi * f_hz * time - np.radians(phase_deg))


@pytest.mark.parametrize("f_hz", [3.7e9, 5.0e9, 6.6e9])
def test_frequency_of_known_sine(f_hz):
    time, signal = sine(f_hz)
    assert vco_map.frequency(time, signal) == pytest.approx(f_hz, rel=1e-3)


def test_frequency_needs_cycles():
    time, signal = sine(5e9, cycles=1.5)
    with pytest.raises(vco_map.MapError):
        vco_map.frequency(time, signal)


def test_iq_phase_sign():
    time, clock_i = sine(5e9)
    _, lagging = sine(5e9, phase_deg=90)
    _, leading = sine(5e9, phase_deg=-90)
    assert vco_map.iq_phase_deg(time, clock_i, lagging) == pytest.approx(90, abs=0.5)
    assert vco_map.iq_phase_deg(time, clock_i, leading) == pytest.approx(-90, abs=0.5)


def mid_rows(mid):
    """Fine 0, 128 and 255 rows for bands given as (band, low, mid, high)."""
    rows = []
    for band, low, centre, high in mid:
        rows += [(band, 0, low), (band, 128, centre), (band, 255, high)]
    return rows


# band 14 reaches 3 % up and 2 % down, band 15 reaches 2.5 % up and 3.5 % down;
# the steps at mid code are 2 % and 1 %
MID = [(14, 5.0 * 0.98, 5.0, 5.0 * 1.03), (15, 4.9 * 0.965, 4.9, 4.9 * 1.025),
       (16, 4.851 * 0.97, 4.851, 4.851 * 1.03)]


@pytest.mark.parametrize("order", [1, -1])
def test_fine_reach_takes_worst_in_either_order(tmp_path, order):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", mid_rows(MID[::order])))
    up, down, step = vco_map.fine_reach(rows)
    assert up == pytest.approx(2.5)
    assert down == pytest.approx(2.0)
    assert step == pytest.approx(100 * (5.0 / 4.9 - 1))


def test_fine_reach_needs_mid_rows(tmp_path):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", band_rows(COVERED)))
    with pytest.raises(vco_map.MapError):
        vco_map.fine_reach(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_extremes_in_either_order(tmp_path, order):
    path = tmp_path / "map.txt"
    rows = mid_rows(MID)[::order]
    starts = {14: 0.4, 15: 1.3, 16: 0.7}
    with open(path, "w") as handle:
        handle.write(HEADER)
        for band, fine, f_ghz in rows:
            handle.write(f"{band} {fine} {f_ghz} {starts[band]} 88 8.9\n")
    wave = tmp_path / "wave.txt"
    time, clock_i = sine(5e9)
    _, clock_q = sine(5e9, phase_deg=88)
    np.savetxt(wave, np.column_stack((time, clock_i, clock_q)), header="time ckd ckq", comments="")
    result = vco_map.figures(path, wave)
    assert result["low_ghz"] == pytest.approx(4.851 * 0.97)
    assert result["high_ghz"] == pytest.approx(5.0 * 1.03)
    assert result["start_ns"] == pytest.approx(1.3)
    assert result["iq_phase_deg"] == pytest.approx(88, abs=0.5)
    assert result["wave_ghz"] == pytest.approx(5.0, rel=1e-3)


def test_missing_waveform_raises(tmp_path):
    path = write_table(tmp_path / "map.txt", mid_rows(MID))
    with pytest.raises(vco_map.MapError):
        vco_map.figures(path, tmp_path / "absent.txt")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = write_table(tmp_path / "map.txt", mid_rows(MID))
    time, clock_i = sine(5e9)
    _, clock_q = sine(5e9, phase_deg=90)
    np.savetxt(tmp_path / "vco_wave.txt", np.column_stack((time, clock_i, clock_q)),
               header="time ckd ckq", comments="")
    assert vco_map.main(["vco_map", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["iq_phase_deg"]), 90, abs_tol=0.5)
    assert float(printed["gap_mhz"]) == pytest.approx(100)


def test_start_of_waveform_is_ignored(tmp_path):
    # microvolt chatter before the ring starts would add crossings
    time, clock_i = sine(5e9, cycles=16)
    _, clock_q = sine(5e9, phase_deg=90, cycles=16)
    early = time < time[-1] / 2
    rng = np.random.default_rng(2)
    clock_i[early] = 1e-6 * rng.standard_normal(early.sum())
    clock_q[early] = 1e-6 * rng.standard_normal(early.sum())
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack((time, clock_i, clock_q)), header="time ckd ckq", comments="")
    time, clock_i, clock_q = vco_map.read_wave(wave)
    assert vco_map.frequency(time, clock_i) == pytest.approx(5e9, rel=1e-3)
    assert vco_map.iq_phase_deg(time, clock_i, clock_q) == pytest.approx(90, abs=0.5)
