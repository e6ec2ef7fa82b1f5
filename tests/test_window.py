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
    bits = pattern(60)
    edges = 1.1e-9 + 2 * period * np.arange(3, 14)
    points = []
    for k in range(steps):
        start = first_start + k * period / steps

        def read(instant):
            position = (instant - start) / period
            index = int(np.floor(position))
            distance = min(position - index, index + 1 - position) * period
            value = bits[index]
            return 1 - value if distance < blind / 2 else value

        second = np.array([read(edge + sample_offset) for edge in edges])
        first = np.array([read(edge + sample_offset - period) for edge in edges])
        points.append((start, window.alignment_errors(start, bits, edges, first, second, period, edges[0])))
    return points


def test_known_window_and_margins():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 120e-12), blind=20e-12, steps=100)
    width, early, late = window.scan(points, nominal, BIT)
    assert width == pytest.approx(180e-12, abs=2.5e-12)
    assert late == pytest.approx(110e-12, abs=2.5e-12)
    assert early == pytest.approx(70e-12, abs=2.5e-12)


def test_late_sampling_swaps_the_margins():
    nominal = 1.0e-9 + 37e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 80e-12), blind=20e-12, steps=100)
    width, early, late = window.scan(points, nominal, BIT)
    assert early == pytest.approx(110e-12, abs=2.5e-12)
    assert late == pytest.approx(70e-12, abs=2.5e-12)


def test_coarse_sweep_and_longer_bit():
    period = 2 * BIT
    nominal = 1.0e-9 + 90e-12
    points = ideal_sweep(sample_offset=offset_for(nominal, 200e-12, period), blind=40e-12, period=period, steps=20)
    width, early, late = window.scan(points, nominal, period)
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
    forward = window.worst_margins(points, [one, two], BIT)
    backward = window.worst_margins(points, [two, one], BIT)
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
    with pytest.raises(window.WindowError):
        window.step_files(str(tmp_path))
    for k in (0, 1, 2, 4):
        (tmp_path / f"deser_step_{k}").write_text("time v(a)\n0 1\n1e-12 1\n")
    with pytest.raises(window.WindowError):
        window.step_files(str(tmp_path))


def test_sweep_without_a_passing_step_fails():
    points = [(1e-9 + k * 10e-12, {0: 3, 1: 2}) for k in range(20)]
    with pytest.raises(window.WindowError):
        window.scan(points, 1.05e-9, BIT)


def test_short_sweep_fails():
    points = [(1e-9 + k * 10e-12, {0: 0}) for k in range(6)]
    with pytest.raises(window.WindowError):
        window.scan(points, 1.02e-9, BIT)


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
