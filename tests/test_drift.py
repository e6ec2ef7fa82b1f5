import math

import numpy as np
import pytest

from teal import cli, drift, prbs

UI = 100e-12
PERIOD = 2 * UI * (1 + 3e-4)
DELAY = 0.43e-9
RUN = 72
FIT = 127


def traffic(settle=40, after=20, run=RUN):
    bits, at = prbs.with_run(settle + FIT + run + after, settle + FIT, run)
    return bits, at


def data_edges(bits):
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return DELAY + np.array(changes) * UI


def clock_edges(shift, count=160, first=0.11e-9):
    """Rising crossings of a ring whose edges come early by shift(t) seconds."""
    nominal = first + np.arange(count) * PERIOD
    return nominal - shift(nominal)


def run_window(at, run=RUN):
    return DELAY + at * UI, DELAY + (at + run) * UI


def steady_offset(ppm, at, run=RUN):
    """Edges early by the time a ring ppm fast gains inside the run, and held after it."""
    start, stop = run_window(at, run)
    return lambda time: ppm * 1e-6 * (np.clip(time, start, stop) - start)


def test_fast_ring_drifts_by_its_ppm_over_the_run():
    # 278 ppm over 72 UI gains 2.0 ps, 0.02 UI
    bits, at = traffic()
    result = drift.phase_drift(clock_edges(steady_offset(278, at)), data_edges(bits), UI, RUN, FIT)
    assert result.drift_ui == pytest.approx(0.0200, abs=2e-4)
    assert result.run_ui == pytest.approx(72)
    assert result.period == pytest.approx(PERIOD, rel=1e-9)
    assert abs(result.wander_ui) < 1e-6
    assert result.fit_edges in (63, 64)


def test_slow_ring_drifts_negative():
    bits, at = traffic()
    result = drift.phase_drift(clock_edges(steady_offset(-139, at)), data_edges(bits), UI, RUN, FIT)
    assert result.drift_ui == pytest.approx(-0.0100, abs=2e-4)


def two_rates(first_ui, last_ui, at):
    """Phase reaches first_ui at mid-run and last_ui at its end, in UI of half a period."""
    start, stop = run_window(at)
    middle = (start + stop) / 2
    unit = PERIOD / 2

    def shift(time):
        rising = np.clip(time - start, 0, middle - start) / (middle - start) * first_ui
        falling = np.clip(time - middle, 0, stop - middle) / (stop - middle) * (last_ui - first_ui)
        return (rising + falling) * unit
    return shift


@pytest.mark.parametrize("first, last, worst", [(0.03, -0.01, 0.03), (-0.03, 0.01, -0.03),
                                                (0.01, -0.03, -0.03), (-0.01, 0.03, 0.03)])
def test_drift_is_the_largest_magnitude_with_its_sign(first, last, worst):
    bits, at = traffic()
    result = drift.phase_drift(clock_edges(two_rates(first, last, at)), data_edges(bits), UI, RUN,
                               FIT)
    assert result.drift_ui == pytest.approx(worst, abs=2e-3)


def test_wander_over_the_fit_window():
    # a late wobble of 0.5 ps at the window's centre, even about it, leaves the line as it was
    bits, at = traffic()
    start, _ = run_window(at)
    begin = start - FIT * UI
    centre = (begin + start) / 2

    def shift(time):
        inside = (time >= begin) & (time < start)
        return np.where(inside, -0.5e-12 * np.cos(2 * math.pi * 3 * (time - centre) / (FIT * UI)), 0)
    result = drift.phase_drift(clock_edges(shift), data_edges(bits), UI, RUN, FIT)
    assert result.wander_ui == pytest.approx(-0.005, abs=5e-4)
    assert abs(result.drift_ui) < 1e-3


def test_no_run_fails():
    bits = prbs.prbs7(300)
    with pytest.raises(drift.DriftError, match="longest run"):
        drift.phase_drift(clock_edges(lambda time: 0 * time), data_edges(bits), UI, RUN, FIT)


def test_run_of_another_length_fails():
    bits, at = traffic(run=60)
    with pytest.raises(drift.DriftError, match="60.00 UI, not 72"):
        drift.phase_drift(clock_edges(steady_offset(0, at)), data_edges(bits), UI, RUN, FIT)


def test_second_long_run_fails():
    bits, at = traffic()
    bits[10:50] = [1] * 40
    with pytest.raises(drift.DriftError, match="second run"):
        drift.phase_drift(clock_edges(steady_offset(0, at)), data_edges(bits), UI, RUN, FIT)


def test_short_traffic_before_the_run_fails():
    bits, at = traffic(settle=0)
    edges = data_edges(bits)
    with pytest.raises(drift.DriftError, match="fewer than 127"):
        drift.phase_drift(clock_edges(steady_offset(0, at)), edges[edges > DELAY + 20 * UI], UI,
                          RUN, FIT)


def test_missing_clock_crossing_fails():
    bits, at = traffic()
    edges = np.delete(clock_edges(steady_offset(0, at)), 80)
    with pytest.raises(drift.DriftError, match="missing or doubled"):
        drift.phase_drift(edges, data_edges(bits), UI, RUN, FIT)


def test_start_up_before_the_fit_window_is_ignored():
    bits, at = traffic()
    edges = clock_edges(steady_offset(278, at))
    edges = np.concatenate([[0.01e-9, 0.05e-9], edges[3:]])
    result = drift.phase_drift(edges, data_edges(bits), UI, RUN, FIT)
    assert result.drift_ui == pytest.approx(0.0200, abs=2e-4)


def test_clock_that_stops_before_the_run_ends_fails():
    bits, at = traffic()
    with pytest.raises(drift.DriftError, match="do not cover"):
        drift.phase_drift(clock_edges(steady_offset(0, at), count=120), data_edges(bits), UI, RUN,
                          FIT)


def test_no_clock_fails():
    bits, _ = traffic()
    with pytest.raises(drift.DriftError, match="too few"):
        drift.phase_drift([1e-9, 2e-9], data_edges(bits), UI, RUN, FIT)


# waveforms and the command line

def waveforms(ppm=278.0, step=1e-12):
    bits, at = traffic()
    edges = clock_edges(steady_offset(ppm, at))
    time = np.arange(0, edges[-1] + PERIOD / 4, step)
    cycles = np.interp(time, edges, np.arange(len(edges)), left=np.nan, right=np.nan)
    cycles = np.where(np.isnan(cycles), (time - edges[0]) / PERIOD, cycles)
    clock = 0.3 * np.sin(2 * math.pi * cycles)
    corners = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        level = 0.25 if bit else -0.25
        corners += [(DELAY + index * UI + 10e-12, level), (DELAY + (index + 1) * UI - 10e-12, level)]
    corner_times, corner_levels = zip(*corners)
    data = np.interp(time, corner_times, corner_levels)
    return time, clock, data


def write_raw(path, columns, names):
    header = ["Title: drift check", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {len(columns[0])}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(columns) - 1)
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    data = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode("ascii") + data.tobytes())


def test_waveforms_give_the_drift():
    time, clock, data = waveforms()
    result = drift.from_waves(time, clock, data, UI, RUN, FIT)
    assert result.drift_ui == pytest.approx(0.0200, abs=3e-4)


def test_command_line_prints_the_figures(tmp_path, capsys):
    time, clock, data = waveforms(ppm=-278.0)
    path = tmp_path / "run.raw"
    write_raw(path, [time, clock / 2, -clock / 2, data / 2, -data / 2],
              ["time", "v(cki_p)", "v(cki_n)", "v(ctp)", "v(ctn)"])
    status = cli.main(["drift", "--raw", str(path), "--vector", "cki_p", "--minus", "cki_n",
                       "--data", "ctp", "--data-minus", "ctn", "--ui", "1e-10", "--run-bits", "72",
                       "--fit-bits", "127"])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["drift_ui"]) == pytest.approx(-0.0200, abs=3e-4)
    assert float(printed["ring_ghz"]) == pytest.approx(1e-9 / PERIOD, rel=1e-6)


def test_command_line_fails_on_a_missing_vector(tmp_path, capsys):
    time, clock, data = waveforms()
    path = tmp_path / "run.raw"
    write_raw(path, [time, clock, data], ["time", "v(cki_p)", "v(ctp)"])
    status = cli.main(["drift", "--raw", str(path), "--vector", "cki_p", "--data", "ctp",
                       "--data-minus", "ctn", "--ui", "1e-10", "--run-bits", "72", "--fit-bits", "127"])
    assert status == 2
    assert capsys.readouterr().out == ""


def test_command_line_fails_on_a_garbled_raw_file(tmp_path, capsys):
    time, clock, data = waveforms()
    path = tmp_path / "run.raw"
    write_raw(path, [time, clock, data], ["time", "v(cki_p)", "v(ctp)"])
    path.write_bytes(path.read_bytes()[:-4000])
    status = cli.main(["drift", "--raw", str(path), "--vector", "cki_p", "--data", "ctp",
                       "--ui", "1e-10", "--run-bits", "72", "--fit-bits", "127"])
    assert status == 2
    assert capsys.readouterr().out == ""


# bias line moves through the run

def test_line_move_ignores_ripple_at_the_clock_rate():
    time = np.arange(0, 20e-9, 0.7e-12)
    period = 200e-12
    line = 1.0 + 5e-3 * np.sin(2 * math.pi * time / period) + 2e-3 * np.sin(4 * math.pi * time / period)
    level, move = drift.line_move(time, line, 5e-9, 12.2e-9, period)
    assert level == pytest.approx(1.0, abs=2e-6)
    assert abs(move) < 5e-6


def test_line_move_takes_the_furthest_period_with_its_sign():
    time = np.arange(0, 20e-9, 1e-12)
    period = 200e-12
    # a dip of 0.3 mV that builds over the run and recovers, under clock ripple
    dip = -0.3e-3 * np.clip(np.sin(math.pi * (time - 5e-9) / 7.2e-9), 0, None) * (time > 5e-9) * (time < 12.2e-9)
    line = 0.48 + dip + 1e-3 * np.sin(2 * math.pi * time / period)
    level, move = drift.line_move(time, line, 5e-9, 12.2e-9, period)
    assert level == pytest.approx(0.48, abs=2e-6)
    assert move == pytest.approx(-0.3e-3, rel=0.02)


def test_line_move_needs_the_line_before_the_run():
    time = np.arange(4.5e-9, 20e-9, 1e-12)
    with pytest.raises(drift.DriftError, match="saved from"):
        drift.line_move(time, np.ones_like(time), 5e-9, 12.2e-9, 200e-12)


def test_command_line_prints_line_moves(tmp_path, capsys):
    time, clock, data = waveforms()
    bits, at = traffic()
    start, stop = run_window(at)
    sag = -0.2e-3 * np.clip((time - start) / (stop - start), 0, 1) * (time < stop)
    path = tmp_path / "run.raw"
    write_raw(path, [time, clock, data, 1.02 + sag],
              ["time", "v(cki_p)", "v(ctp)", "v(vbn)"])
    status = cli.main(["drift", "--raw", str(path), "--vector", "cki_p", "--data", "ctp",
                       "--ui", "1e-10", "--run-bits", "72", "--fit-bits", "127",
                       "--line", "vbn=vbn"])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vbn_before_v"]) == pytest.approx(1.02, abs=1e-6)
    # the last whole period of the ramp ends up to a period short of the run's end
    assert float(printed["vbn_move_mv"]) == pytest.approx(-0.2, rel=0.05)


def test_command_line_rejects_a_line_without_a_name(tmp_path, capsys):
    time, clock, data = waveforms()
    path = tmp_path / "run.raw"
    write_raw(path, [time, clock, data], ["time", "v(cki_p)", "v(ctp)"])
    status = cli.main(["drift", "--raw", str(path), "--vector", "cki_p", "--data", "ctp",
                       "--ui", "1e-10", "--run-bits", "72", "--fit-bits", "127", "--line", "ctp"])
    assert status == 2
