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


# two holes, 5.000 to 5.030 and 5.200 to 5.220 GHz
TWO_HOLES = [(10, 5.22, 5.45), (11, 5.03, 5.20), (12, 4.80, 5.00), (13, 4.60, 4.90)]


@pytest.mark.parametrize("order", [1, -1])
def test_uncovered_sums_every_hole(tmp_path, order):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", band_rows(TWO_HOLES[::order])))
    ranges = vco_map.band_ranges(rows)
    assert vco_map.uncovered_mhz(ranges) == pytest.approx(50, abs=1e-6)
    assert vco_map.gap_mhz(ranges) == pytest.approx(30, abs=1e-6)


def test_uncovered_of_a_covered_window_is_zero(tmp_path):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", band_rows(COVERED)))
    assert vco_map.uncovered_mhz(vco_map.band_ranges(rows)) == 0


def test_uncovered_counts_window_ends():
    assert vco_map.uncovered_mhz({0: (4.80, 5.30)}) == pytest.approx(50)
    assert vco_map.uncovered_mhz({0: (4.70, 5.10)}) == pytest.approx(150)
    assert vco_map.uncovered_mhz({0: (4.80, 4.90), 1: (5.00, 5.20)}) == pytest.approx(200)
    assert vco_map.uncovered_mhz({0: (3.0, 4.0)}) == pytest.approx(500)
    assert vco_map.uncovered_mhz({0: (5.5, 6.0)}) == pytest.approx(500)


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
    HEADER + "0 0 5.0 0.6 88 8.9\n0 0 5.0 0.6 88 8.9\n",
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


# the two ends of the map and the slowest start, as the bench runs them
ENDS = [(31, 0, 3.61), (31, 255, 3.88), (0, 255, 6.98)]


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
    rows = (ENDS + mid_rows(MID))[::order]
    starts = {0: 0.3, 14: 0.4, 15: 1.3, 16: 0.7, 31: 0.5}
    with open(path, "w") as handle:
        handle.write(HEADER)
        for band, fine, f_ghz in rows:
            handle.write(f"{band} {fine} {f_ghz} {starts[band]} 88 8.9\n")
    wave = tmp_path / "wave.txt"
    time, clock_i = sine(5e9)
    _, clock_q = sine(5e9, phase_deg=88)
    np.savetxt(wave, np.column_stack((time, clock_i, clock_q)), header="time ckd ckq", comments="")
    result = vco_map.figures(path, wave)
    assert result["low_ghz"] == pytest.approx(3.61)
    assert result["high_ghz"] == pytest.approx(6.98)
    assert result["start_ns"] == pytest.approx(1.3)
    assert result["iq_phase_deg"] == pytest.approx(88, abs=0.5)
    assert result["wave_ghz"] == pytest.approx(5.0, rel=1e-3)


def test_missing_waveform_raises(tmp_path):
    path = write_table(tmp_path / "map.txt", ENDS + mid_rows(MID))
    with pytest.raises(vco_map.MapError, match="no waveform"):
        vco_map.figures(path, tmp_path / "absent.txt")


def write_waveform(folder):
    """A 5 GHz I/Q pair, Q lagging by 90 degrees, as the bench writes it."""
    time, clock_i = sine(5e9)
    _, clock_q = sine(5e9, phase_deg=90)
    np.savetxt(folder / "vco_wave.txt", np.column_stack((time, clock_i, clock_q)),
               header="time ckd ckq", comments="")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = write_table(tmp_path / "map.txt", ENDS + mid_rows(MID))
    write_waveform(tmp_path)
    write_pushing(tmp_path / "vco_push.txt", ALL_INPUTS)
    assert vco_map.main(["vco_map", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["iq_phase_deg"]), 90, abs_tol=0.5)
    assert float(printed["gap_mhz"]) == pytest.approx(100)
    assert float(printed["uncovered_mhz"]) == pytest.approx(100)
    assert float(printed["low_ghz"]) == pytest.approx(3.61)
    assert float(printed["high_ghz"]) == pytest.approx(6.98)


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


def test_failed_point_names_its_codes(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text(HEADER + "31 0 3.61 0.6 88 8.9\n12 255 failed failed failed failed\n")
    with pytest.raises(vco_map.MapError, match="measure failed at band 12 fine 255"):
        vco_map.read_table(path)


# bands 10 to 13 reach the window, band 9 and band 14 are the neighbours outside
# it, and bands 7 and 15 are bisection points at fine 0
WALK = ENDS + [(7, 0, 5.60), (15, 0, 4.45), (9, 0, 5.30), (10, 0, 5.20), (10, 255, 5.56),
               (11, 0, 5.05), (11, 255, 5.40), (12, 0, 4.90), (12, 255, 5.25),
               (13, 0, 4.75), (13, 255, 5.09), (14, 255, 4.70)]


@pytest.mark.parametrize("order", [1, -1])
def test_reduced_map_figures(tmp_path, order):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", WALK[::order]))
    vco_map.check_order(rows)
    assert vco_map.map_ends(rows) == (3.61, 6.98)
    assert vco_map.gap_mhz(vco_map.band_ranges(rows)) == 0


# band 10 stops 30 MHz short of the window top, with band 9 above it at fine 0
TOP_GAP = ENDS + [(9, 0, 5.30), (10, 0, 4.95), (10, 255, 5.22), (11, 0, 4.80), (11, 255, 5.10),
                  (12, 0, 4.65), (12, 255, 4.95), (13, 255, 4.70)]
# band 12 stops 40 MHz short of the window bottom, with band 13 below it at fine 255
BOTTOM_GAP = ENDS + [(9, 0, 5.30), (10, 0, 5.05), (10, 255, 5.40), (11, 0, 4.90), (11, 255, 5.25),
                     (12, 0, 4.79), (12, 255, 5.10), (13, 255, 4.72)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("table, gap", [(TOP_GAP, 30), (BOTTOM_GAP, 40)])
def test_reduced_map_sees_edge_gaps(tmp_path, order, table, gap):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", table[::order]))
    vco_map.check_order(rows)
    assert vco_map.gap_mhz(vco_map.band_ranges(rows)) == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [((11, 0), (12, 0)), ((12, 0), (12, 255)), ((10, 255), (11, 0))])
def test_map_out_of_order_raises(tmp_path, order, swap):
    frequencies = {(band, fine): f_ghz for band, fine, f_ghz in WALK}
    first, second = swap
    frequencies[first], frequencies[second] = frequencies[second], frequencies[first]
    table = [(band, fine, f_ghz) for (band, fine), f_ghz in frequencies.items()]
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", table[::order]))
    with pytest.raises(vco_map.MapError, match="out of order"):
        vco_map.check_order(rows)


@pytest.mark.parametrize("missing", [(31, 0), (0, 255)])
def test_map_ends_are_required(tmp_path, missing):
    table = [row for row in WALK if row[:2] != missing]
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", table))
    with pytest.raises(vco_map.MapError, match=f"band {missing[0]} fine {missing[1]}"):
        vco_map.map_ends(rows)


def test_map_ends_are_not_table_extremes(tmp_path):
    # a band 5 faster than band 0 is caught by the order check, not hidden in the ends
    table = [(31, 0, 3.61), (0, 255, 6.98), (5, 0, 7.50)]
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", table))
    assert vco_map.map_ends(rows) == (3.61, 6.98)
    with pytest.raises(vco_map.MapError, match="out of order"):
        vco_map.check_order(rows)


PUSH_HEADER = "band fine input level_mv f_ghz\n"


def write_pushing(path, rows):
    with open(path, "w") as handle:
        handle.write(PUSH_HEADER)
        for band, fine, source, level_mv, f_ghz in rows:
            handle.write(f"{band} {fine} {source} {level_mv} {f_ghz}\n")
    return path


# VCC: 1 MHz less at 20 mV more, -10.001 ppm/mV of the 4.9995 GHz mean.
# vbn: 2 MHz less at 2 mV more, -200.04 ppm/mV.
# DAC reference: 5 MHz more at 3.5 mV more, +285.7 ppm/mV.
# These move each input both ways. The bench itself runs one point with every input
# at its level and one move of each input, as in BENCH_TABLE.
FALLING = [(14, 128, "vcc", 2490, 5.000), (14, 128, "vcc", 2510, 4.999)]
VBN = [(14, 128, "vbn", 1019.2, 5.0005), (14, 128, "vbn", 1021.2, 4.9985)]
REFERENCE = [(14, 128, "dacref", 473.3, 4.9975), (14, 128, "dacref", 476.8, 5.0025)]
ALL_INPUTS = FALLING + VBN + REFERENCE
BENCH_TABLE = [(14, 128, "vcc", 2500, 5.0), (14, 128, "vbn", 1020, 5.0),
               (14, 128, "dacref", 475, 5.0), (14, 128, "vcc", 2510, 4.9995),
               (14, 128, "vbn", 1021, 4.9965), (14, 128, "dacref", 476.5, 5.0021)]


@pytest.mark.parametrize("order", [1, -1])
def test_pushing_known_slope_in_either_order(tmp_path, order):
    rows = vco_map.read_pushing(write_pushing(tmp_path / "push.txt", ALL_INPUTS[::order]))
    pushing, point, mean = vco_map.pushing_ppm_mv(rows, "vcc")
    assert pushing == pytest.approx(-0.001 / 20 / 4.9995 * 1e6, rel=1e-9)
    assert point == (14, 128)
    assert mean == pytest.approx(4.9995)
    assert vco_map.pushing_ppm_mv(rows, "vbn")[0] == pytest.approx(-0.002 / 2 / 4.9995 * 1e6, rel=1e-9)
    assert vco_map.pushing_ppm_mv(rows, "dacref")[0] == pytest.approx(0.005 / 3.5 / 5.0 * 1e6, rel=1e-9)


def test_pushing_sign_and_step_size(tmp_path):
    rising = [(14, 128, "vcc", 2490, 4.999), (14, 128, "vcc", 2510, 5.000)]
    half_step = [(14, 128, "vcc", 2495, 5.000), (14, 128, "vcc", 2505, 4.999)]
    up = vco_map.pushing_ppm_mv(vco_map.read_pushing(write_pushing(tmp_path / "a.txt", rising)))[0]
    steep = vco_map.pushing_ppm_mv(vco_map.read_pushing(write_pushing(tmp_path / "b.txt", half_step)))[0]
    assert up == pytest.approx(10.001, rel=1e-3)
    assert steep == pytest.approx(-20.002, rel=1e-3)


def test_pushing_keeps_inputs_apart(tmp_path):
    rows = vco_map.read_pushing(write_pushing(tmp_path / "push.txt", FALLING + REFERENCE))
    assert vco_map.pushing_ppm_mv(rows, "vcc")[0] < 0 < vco_map.pushing_ppm_mv(rows, "dacref")[0]
    with pytest.raises(vco_map.MapError, match="vbn needs two levels"):
        vco_map.pushing_ppm_mv(rows, "vbn")


def test_missing_pushing_table_raises(tmp_path):
    with pytest.raises(vco_map.MapError, match="no pushing table"):
        vco_map.read_pushing(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("band fine dvcc_mv f_ghz\n14 128 -10 5.0\n", "header"),
    (PUSH_HEADER + "14 128 step2 failed\n", "measure failed at band 14 fine 128, pushing point step2"),
    (PUSH_HEADER + "14 128 vcc 2490\n", "expected 5 fields"),
    (PUSH_HEADER + "14 128 vbm 600 5.0\n", "unknown input vbm"),
    (PUSH_HEADER + "14 128 vcc 2490 five\n", "not a number"),
    (PUSH_HEADER + "14 128 vcc 2490 inf\n", "non-finite"),
    (PUSH_HEADER + "14 128 vcc 2490 -5.0\n", "positive"),
])
def test_garbled_pushing_table_raises(tmp_path, text, message):
    path = tmp_path / "push.txt"
    path.write_text(text)
    with pytest.raises(vco_map.MapError, match=message):
        vco_map.read_pushing(path)


@pytest.mark.parametrize("rows", [
    [],
    [(14, 128, "vcc", 2490, 5.0)],
    [(14, 128, "vcc", 2510, 5.0), (14, 128, "vcc", 2510, 4.999)],
    [(14, 128, "vcc", 2490, 5.0), (15, 128, "vcc", 2510, 4.9)],
    [(14, 128, "vbn", 1019, 5.0), (14, 128, "dacref", 476, 4.9)],
])
def test_pushing_needs_two_levels_at_one_point(tmp_path, rows):
    parsed = vco_map.read_pushing(write_pushing(tmp_path / "push.txt", rows))
    with pytest.raises(vco_map.MapError):
        vco_map.pushing_ppm_mv(parsed, "vcc")


def test_pushing_point_must_match_the_map(tmp_path):
    rows = vco_map.read_table(write_table(tmp_path / "map.txt", ENDS + mid_rows(MID)))
    vco_map.check_pushing_point(rows, (14, 128), 4.9995)
    with pytest.raises(vco_map.MapError, match="not in the map"):
        vco_map.check_pushing_point(rows, (20, 128), 4.9995)
    with pytest.raises(vco_map.MapError, match="against"):
        vco_map.check_pushing_point(rows, (15, 128), 4.9995)


def test_main_prints_pushing_and_needs_its_table(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = write_table(tmp_path / "map.txt", ENDS + mid_rows(MID))
    write_waveform(tmp_path)
    with pytest.raises(vco_map.MapError, match="no pushing table"):
        vco_map.main(["vco_map", str(path)])
    write_pushing(tmp_path / "vco_push.txt", FALLING)
    with pytest.raises(vco_map.MapError, match="vbn needs two levels"):
        vco_map.main(["vco_map", str(path)])
    write_pushing(tmp_path / "vco_push.txt", ALL_INPUTS)
    assert vco_map.main(["vco_map", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vcc_pushing_ppm_mv"]) == pytest.approx(-10.001, rel=1e-3)
    assert float(printed["vbn_pushing_ppm_mv"]) == pytest.approx(-200.04, rel=1e-3)
    assert float(printed["dac_ref_pushing_ppm_mv"]) == pytest.approx(285.71, rel=1e-3)


def test_pushing_inputs_must_share_their_codes(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = write_table(tmp_path / "map.txt", ENDS + mid_rows(MID))
    write_waveform(tmp_path)
    moved = [(13, 128, source, level, f_ghz) for _, _, source, level, f_ghz in VBN]
    write_pushing(tmp_path / "vco_push.txt", FALLING + moved + REFERENCE)
    with pytest.raises(vco_map.MapError):
        vco_map.main(["vco_map", str(path)])


def test_pushing_from_the_bench_table(tmp_path):
    rows = vco_map.read_pushing(write_pushing(tmp_path / "push.txt", BENCH_TABLE))
    assert vco_map.pushing_ppm_mv(rows, "vcc")[0] == pytest.approx(-0.0005 / 10 / 4.99975 * 1e6)
    assert vco_map.pushing_ppm_mv(rows, "vbn")[0] == pytest.approx(-0.0035 / 1 / 4.99825 * 1e6)
    assert vco_map.pushing_ppm_mv(rows, "dacref")[0] == pytest.approx(0.0021 / 1.5 / 5.00105 * 1e6)
