import numpy as np
import pytest

from teal import window


BIT = 200e-12


def pattern(count, seed=0x5A):
    state, bits = seed, [1]
    for _ in range(count - 1):
        oldest = (state >> 6) & 1
        state = ((state << 1) | (oldest ^ ((state >> 5) & 1))) & 127
        bits.append(oldest)
    return np.array(bits)


def offset_for(nominal, later, period=BIT):
    """Read offset after a clock edge of ideal_sweep that lands later than nominal."""
    return (nominal + later - 1.1e-9) % period


def ideal_sweep(sample_offset, blind, period=BIT, steps=20, first_start=1e-9):
    """Points of an ideal demux that reads its input sample_offset after each clock
    edge (second output) and one bit earlier (first output), and reads the wrong
    bit when a transition lies within blind / 2 of its instant."""
    return [ideal_point(first_start + k * period / steps, sample_offset, blind, period)
            for k in range(steps)]


def test_known_window_and_margins():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 120e-12), blind=20e-12, steps=100)
    width, early, late = window.scan(points, nominal, BIT, 2e-12)
    assert width == pytest.approx(180e-12, abs=2.5e-12)
    assert late == pytest.approx(110e-12, abs=2.5e-12)
    assert early == pytest.approx(70e-12, abs=2.5e-12)


def test_late_sampling_swaps_the_margins():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 80e-12), blind=20e-12, steps=100)
    width, early, late = window.scan(points, nominal, BIT, 2e-12)
    assert early == pytest.approx(110e-12, abs=2.5e-12)
    assert late == pytest.approx(70e-12, abs=2.5e-12)


def test_coarse_sweep_and_longer_bit():
    period = 2 * BIT
    nominal = 1.0e-9 + 90e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 200e-12, period), blind=40e-12, period=period, steps=20)
    width, early, late = window.scan(points, nominal, period, 20e-12)
    assert width == pytest.approx(360e-12, abs=20e-12)
    assert early == pytest.approx(180e-12, abs=10e-12)
    assert late == pytest.approx(180e-12, abs=10e-12)


def test_alignment_found_only_at_the_true_shift():
    bits = pattern(40)
    edges = 2 * BIT * np.arange(4, 14) + 10e-12
    shift = 3
    index = np.arange(4, 14)
    second = bits[2 * index + shift]
    first = bits[2 * index + shift - 1]
    errors = window.alignment_errors(0.0, bits, edges, first, second, BIT, 10e-12)
    clean = [key for key, count in errors.items() if count == 0]
    assert clean == [shift]


def test_worst_margin_taken_in_either_order():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 120e-12), blind=20e-12, steps=100)
    one = nominal
    two = nominal + 30e-12
    forward = window.worst_margins(points, [one, two], BIT, 2e-12)
    backward = window.worst_margins(points, [two, one], BIT, 2e-12)
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(70e-12, abs=2.5e-12)
    assert forward[2] == pytest.approx(80e-12, abs=2.5e-12)


def test_circular_phase_across_the_wrap():
    times = np.array([195e-12, 205e-12, 395e-12, 405e-12])
    phase = window.circular_phase(times, BIT)
    assert min(phase, BIT - phase) == pytest.approx(0, abs=1e-15)


def test_source_bits_read_at_centres():
    time = np.linspace(0, 3e-9, 3001)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1]
    start = 400e-12
    level = np.full_like(time, -0.3)
    for n, bit in enumerate(bits):
        level[(time >= start + n * BIT) & (time < start + (n + 1) * BIT)] = 0.3 if bit else -0.3
    found, read = window.source_bits(time, level, BIT)
    assert found == pytest.approx(start + BIT, abs=2e-12)
    assert list(read[: len(bits) - 1]) == bits[1:]


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(window.WindowError):
        window.read_table(tmp_path / "none")
    bad = tmp_path / "bad"
    bad.write_text("time v(a)\n0 1\n1e-12 oops\n")
    with pytest.raises(window.WindowError):
        window.read_table(bad)


def test_point_record_is_read_in_seconds(tmp_path):
    (tmp_path / window.RECORD).write_text("0 820 770\n1 932.196 971.898\n")
    record = window.read_record(str(tmp_path))
    assert record[1]["td1"] == pytest.approx(932.196e-12)
    assert record[0]["td3"] == pytest.approx(770e-12)


@pytest.mark.parametrize("text", ["", "0 820\n", "0 820 770\n2 830 790\n", "0 820 oops\n", "1 820 770\n"])
def test_garbled_point_record_fails(tmp_path, text):
    (tmp_path / window.RECORD).write_text(text)
    with pytest.raises(window.WindowError):
        window.read_record(str(tmp_path))


def test_missing_record_or_table_fails(tmp_path):
    with pytest.raises(window.WindowError):
        window.read_points(str(tmp_path))
    (tmp_path / window.RECORD).write_text("0 820 770\n1 830 790\n")
    (tmp_path / "deser_point_0").write_text("time v(a)\n0 1\n1e-12 1\n")
    with pytest.raises(window.WindowError):
        window.read_points(str(tmp_path))
    (tmp_path / "deser_point_1").write_text("time v(a)\n0 1\n1e-12 1\n")
    assert len(window.read_points(str(tmp_path))[1]) == 2
    (tmp_path / "deser_point_2").write_text("time v(a)\n0 1\n1e-12 1\n")
    with pytest.raises(window.WindowError):
        window.read_points(str(tmp_path))


def test_sweep_without_a_passing_step_fails():
    points = [(1e-9 + k * 10e-12, {0: 3, 1: 2}) for k in range(20)]
    with pytest.raises(window.WindowError):
        window.scan(points, 1.05e-9, BIT, 10e-12)


def test_short_sweep_fails():
    points = [(1e-9 + k * 10e-12, {0: 0}) for k in range(6)]
    with pytest.raises(window.WindowError):
        window.scan(points, 1.02e-9, BIT, 10e-12)


def test_coarse_bracket_fails():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 120e-12), blind=20e-12, steps=10)
    with pytest.raises(window.WindowError):
        window.scan(points, nominal, BIT, 10e-12)
    assert window.scan(points, nominal, BIT, 20e-12)[0] == pytest.approx(180e-12, abs=10e-12)


def test_repeated_phase_fails():
    points = [(1.0e-9, {0: 0}), (1.1e-9, {1: 0}), (1.0e-9, {0: 0})]
    with pytest.raises(window.WindowError):
        window.window_brackets(points, 1.0e-9, BIT)


# window search

FIRST = 1.0e-9 + 37e-12


def ideal_point(start, sample_offset, blind, period=BIT):
    """(start, errors) of the ideal demux of ideal_sweep for one source phase."""
    bits = pattern(60)
    edges = 1.1e-9 + 2 * period * np.arange(3, 14)

    def read(instant):
        position = (instant - start) / period
        index = int(np.floor(position))
        distance = min(position - index, index + 1 - position) * period
        value = bits[index]
        return 1 - value if distance < blind / 2 else value

    second = np.array([read(edge + sample_offset) for edge in edges])
    first = np.array([read(edge + sample_offset - period) for edge in edges])
    return start, window.alignment_errors(start, bits, edges, first, second, period, edges[0])


def search(late, blind, miss, period=BIT, resolution=10e-12, limit=12):
    """Run the window search on the ideal demux from FIRST, with the expected edge miss late.

    The ideal demux samples at late after the nominal instant FIRST, so its
    switch, the true late edge, lies at FIRST + late.
    """
    sample_offset = offset_for(FIRST, late, period)
    expected = FIRST + late + miss
    points = [ideal_point(FIRST, sample_offset, blind, period)]
    while len(points) < limit:
        phase, _, done = window.next_phase(points, [FIRST], period, resolution, expected)
        if done:
            return points
        start = window.delay_for(phase, [FIRST], [FIRST], period)
        points.append(ideal_point(start, sample_offset, blind, period))
    raise AssertionError(f"no result after {limit} points")


@pytest.mark.parametrize("late, miss", [(110e-12, -6e-12), (96e-12, 3e-12), (123e-12, 4e-12)])
def test_search_closes_near_the_expected_edge_in_three_points(late, miss):
    points = search(late, blind=4e-12, miss=miss)
    assert len(points) == 3
    width, early, late_found = window.scan(points, FIRST, BIT, 10e-12)
    assert late_found == pytest.approx(late, abs=5e-12)
    assert early == pytest.approx(BIT - late, abs=5e-12)


@pytest.mark.parametrize("late, miss", [(110e-12, 0.0), (123e-12, -8.9e-12)])
def test_search_through_the_aperture_takes_four_points(late, miss):
    points = search(late, blind=4e-12, miss=miss)
    assert len(points) == 4
    width, early, late_found = window.scan(points, FIRST, BIT, 10e-12)
    assert late_found == pytest.approx(late - 2e-12, abs=5e-12)
    assert early == pytest.approx(BIT - late - 2e-12, abs=5e-12)


@pytest.mark.parametrize("miss", [-60e-12, -25e-12, 25e-12, 60e-12])
def test_search_walks_to_a_missed_edge(miss):
    points = search(110e-12, blind=4e-12, miss=miss)
    assert len(points) <= 7
    width, early, late = window.scan(points, FIRST, BIT, 10e-12)
    assert late == pytest.approx(108e-12, abs=5e-12)
    assert early == pytest.approx(88e-12, abs=5e-12)


def test_search_with_a_wide_aperture_brackets_both_edges():
    points = search(110e-12, blind=30e-12, miss=0.0)
    width, early, late = window.scan(points, FIRST, BIT, 10e-12)
    assert width == pytest.approx(170e-12, abs=10e-12)
    assert late == pytest.approx(95e-12, abs=5e-12)
    assert early == pytest.approx(75e-12, abs=5e-12)


def test_search_on_the_longer_bit():
    points = search(230e-12, blind=8e-12, miss=-5e-12, period=2 * BIT, resolution=20e-12)
    assert len(points) == 3
    width, early, late = window.scan(points, FIRST, 2 * BIT, 20e-12)
    assert late == pytest.approx(226e-12, abs=10e-12)
    assert early == pytest.approx(166e-12, abs=10e-12)


def test_search_finds_a_window_when_the_first_point_fails():
    sample_offset = offset_for(FIRST, 0.0)
    points = [ideal_point(FIRST, sample_offset, 4e-12)]
    assert not any(count == 0 for count in points[0][1].values())
    phase, width, done = window.next_phase(points, [FIRST], BIT, 10e-12, FIRST)
    assert not done
    assert width == BIT
    assert (phase - FIRST) % BIT == pytest.approx(BIT / 2)


def test_cut_starts_at_the_expected_edge_and_walks_away():
    step = 9e-12
    assert window.cut(0.0, 200e-12, 110e-12, step) == pytest.approx(110e-12)
    assert window.cut(110e-12, 200e-12, 110e-12, step) == pytest.approx(119e-12)
    assert window.cut(0.0, 110e-12, 110e-12, step) == pytest.approx(101e-12)
    assert window.cut(119e-12, 200e-12, 110e-12, step) == pytest.approx(137e-12)
    assert window.cut(0.0, 101e-12, 110e-12, step) == pytest.approx(83e-12)
    assert window.cut(137e-12, 200e-12, 110e-12, step) == pytest.approx(168.5e-12)
    assert window.cut(119e-12, 137e-12, 110e-12, step) == pytest.approx(128e-12)
    assert window.cut(105e-12, 200e-12, 110e-12, step) == pytest.approx(114e-12)


def test_search_bound_for_any_expected_edge():
    counts = [len(search(110e-12, blind=4e-12, miss=miss * 1e-12, limit=16)) for miss in range(-100, 101, 10)]
    assert max(counts) <= 10
    assert counts[10] == 4


def test_open_phase_takes_the_widest_gap_across_the_wrap():
    points = [(30e-12, {}), (90e-12, {}), (170e-12, {})]
    assert window.open_phase(points, BIT) == pytest.approx(130e-12)
    points = [(60e-12, {}), (100e-12, {}), (1140e-12, {})]
    phase = window.open_phase(points, BIT) % BIT
    assert min(phase, BIT - phase) == pytest.approx(0.0, abs=1e-18)


def test_delay_for_removes_the_source_lag_and_wraps():
    starts = [1024.5e-12, 1137.0e-12]
    delays = [820e-12, 932.5e-12]
    assert window.delay_for(1130e-12, starts, delays, BIT) == pytest.approx(925.5e-12)
    assert window.delay_for(1330e-12, starts, delays, BIT) == pytest.approx(925.5e-12)
    assert window.delay_for(960e-12, starts, delays, BIT) == pytest.approx(955.5e-12)
    with pytest.raises(window.WindowError):
        window.delay_for(1e-9, [], [], BIT)


def test_widest_proposal_wins_in_either_order():
    one, two = (30e-12, 900e-12), (12e-12, 700e-12)
    assert window.widest({"td1": [one, two]})["td1"] == 900e-12
    assert window.widest({"td1": [two, one]})["td1"] == 900e-12
    with pytest.raises(window.WindowError):
        window.widest({"td3": []})


def chain_case(offsets):
    period = BIT
    time = np.linspace(0, 12e-9, 24001)
    edges = 1.0e-9 + 4 * period * np.arange(14)
    clock = np.sin(2 * np.pi * (time - edges[0]) / (4 * period))
    clock[time < edges[0] - period] = -1
    streams = []
    for seed in (0x5A, 0x33):
        bits = pattern(60, seed)
        start = 0.4e-9
        outputs = {}
        for key, offset in offsets.items():
            level = np.zeros_like(time)
            for j, edge in enumerate(edges):
                value = bits[4 * j + offset + 2]
                level[(time >= edge) & (time < edge + 4 * period)] = 0.3 if value else -0.3
            outputs[key] = level
        streams.append(((start, bits), outputs))
    return streams, time, clock


def test_chain_passes_only_with_the_right_offsets():
    streams, time, clock = chain_case(window.CHAIN_OFFSETS)
    errors, compared = window.chain_errors(streams, time, clock, BIT, 1.1e-9)
    assert errors == 0
    assert compared == 8 * 12
    swapped = {("a", "a"): 0, ("b", "a"): 2, ("a", "b"): 1, ("b", "b"): 3}
    streams, time, clock = chain_case(swapped)
    errors, _ = window.chain_errors(streams, time, clock, BIT, 1.1e-9)
    assert errors > 0


def test_chain_with_a_missing_output_fails():
    streams, time, clock = chain_case(window.CHAIN_OFFSETS)
    del streams[0][1][("b", "b")]
    with pytest.raises(window.WindowError):
        window.chain_errors(streams, time, clock, BIT, 1.1e-9)


def test_command_fails_without_a_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert window.main([]) == 2
    assert window.main(["--next", str(tmp_path)]) == 2
    assert window.main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "deser_points.txt" in captured.err
