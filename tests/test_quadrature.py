import numpy as np
import pytest

from teal import quadrature

PERIOD = 200e-12
STEP = 0.5e-12


def clocks(lag_deg, duty=0.5, periods=12, start=30e-12):
    """Differential I and Q with 20 ps ramps through exact crossings; Q has a 50 % duty cycle."""
    time = np.arange(0.0, periods * PERIOD, STEP)

    def square(delay, high):
        knots, levels = [], []
        for index in range(-1, periods + 1):
            rise = start + delay + index * PERIOD
            for edge, sign in ((rise, 1.0), (rise + high * PERIOD, -1.0)):
                knots += [edge - 10e-12, edge + 10e-12]
                levels += [-0.3 * sign, 0.3 * sign]
        return np.interp(time, knots, levels)

    return time, square(0.0, duty), square(lag_deg / 360.0 * PERIOD, 0.5)


def test_quadrature_clocks_read_90_deg_and_no_duty_error():
    figures = quadrature.measure(*clocks(90.0))
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["i_duty_error"] == pytest.approx(0.0, abs=1e-4)
    assert figures["clock_ghz"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("lag", [86.1, 45.0, 135.0])
def test_known_lag(lag):
    assert quadrature.measure(*clocks(lag))["iq_phase_deg"] == pytest.approx(lag, abs=0.05)


def test_leading_q_reads_negative():
    assert quadrature.measure(*clocks(-84.0))["iq_phase_deg"] == pytest.approx(-84.0, abs=0.05)


@pytest.mark.parametrize("duty", [0.55, 0.46])
def test_duty_error_is_the_high_fraction_less_one_half(duty):
    figures = quadrature.measure(*clocks(90.0, duty=duty))
    assert figures["i_duty_error"] == pytest.approx(duty - 0.5, abs=2e-4)
    # the Q lag is taken on rising edges, so the duty of I does not move it
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.05)


def test_settle_leaves_out_the_start():
    time, clock_i, clock_q = clocks(90.0)
    clock_q = np.where(time < 600e-12, -clock_q, clock_q)
    assert quadrature.measure(time, clock_i, clock_q, settle=700e-12)["iq_phase_deg"] == \
        pytest.approx(90.0, abs=0.05)


def test_too_few_periods_fail():
    time, clock_i, clock_q = clocks(90.0, periods=3)
    with pytest.raises(quadrature.QuadratureError):
        quadrature.measure(time, clock_i, clock_q)


def test_a_dead_q_fails():
    time, clock_i, _ = clocks(90.0)
    with pytest.raises(quadrature.QuadratureError):
        quadrature.measure(time, clock_i, np.full_like(time, 0.3))


def test_garbled_waveforms_fail():
    time, clock_i, clock_q = clocks(90.0)
    with pytest.raises(quadrature.QuadratureError):
        quadrature.measure(time[:-1], clock_i, clock_q)
    broken = clock_i.copy()
    broken[100] = np.nan
    with pytest.raises(quadrature.QuadratureError):
        quadrature.measure(time, broken, clock_q)


def write_table(path, time, clock_i, clock_q, header="time ckd ckq"):
    rows = np.column_stack([time, clock_i, clock_q])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "clock.txt"
    write_table(path, *clocks(88.0, duty=0.52))
    assert quadrature.main([str(path), "--settle-ns", "0.4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_phase_deg"]) == pytest.approx(88.0, abs=0.05)
    assert float(printed["i_duty_error"]) == pytest.approx(0.02, abs=2e-4)


def test_command_fails_on_a_missing_or_garbled_table(tmp_path):
    assert quadrature.main([str(tmp_path / "none.txt")]) == 2
    path = tmp_path / "clock.txt"
    write_table(path, *clocks(90.0), header="time ckd")
    assert quadrature.main([str(path)]) == 2
    path.write_text("time ckd ckq\n0 1 x\n1e-12 2 3\n")
    assert quadrature.main([str(path)]) == 2
