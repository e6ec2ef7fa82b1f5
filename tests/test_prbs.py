import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from teal import prbs


def parse_sources(text):
    """Points of each PWL source, after joining continuation lines."""
    sources = {}
    for line in text.replace("\n+", " ").splitlines():
        name, node, reference, body = line.split(None, 3)
        numbers = re.findall(r"([-+0-9.eE]+)(p?)", body.replace("pwl(", " ").replace(")", " "))
        values = [float(value) * (1e-12 if unit else 1.0) for value, unit in numbers]
        sources[name] = (np.array(values[0::2]), np.array(values[1::2]))
    return sources


def crossing(time, volts, level, after):
    for index in range(len(time) - 1):
        if time[index + 1] <= after:
            continue
        low, high = sorted((volts[index], volts[index + 1]))
        if low <= level <= high and volts[index] != volts[index + 1]:
            share = (level - volts[index]) / (volts[index + 1] - volts[index])
            return time[index] + share * (time[index + 1] - time[index])
    raise AssertionError(f"no crossing of {level} after {after}")


# Worked by hand from b[n] = b[n-6] xor b[n-7], starting from the all-ones register
FIRST_20_FROM_ALL_ONES = "11111110000001000001"


def test_first_bits_from_all_ones():
    assert "".join(map(str, prbs.prbs7(20, seed=0x7F))) == FIRST_20_FROM_ALL_ONES


def test_seed_leaves_first_msb_first():
    assert prbs.prbs7(7, seed=0b1000110) == [1, 0, 0, 0, 1, 1, 0]


def test_period_is_127():
    bits = prbs.prbs7(3 * 127, seed=0x15)
    assert bits[:127] == bits[127:254] == bits[254:]
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127]


def test_one_period_holds_64_ones():
    for seed in (1, 0x40, 0x7F):
        assert sum(prbs.prbs7(127, seed=seed)) == 64


def test_longest_runs():
    text = "".join(map(str, prbs.prbs7(254, seed=1)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


@pytest.mark.parametrize("seed", [0, 128, -3, 1.5, None, True])
def test_bad_seed_raises(seed):
    with pytest.raises(prbs.PrbsError):
        prbs.prbs7(10, seed=seed)


def test_edges_are_30ps_and_centred_on_boundaries():
    period, start = 100e-12, 1e-9
    sources = parse_sources(prbs.pwl_sources([1, 0, 0, 1, 0], period, start))
    time, volts = sources["vdp"]

    falling_20 = crossing(time, volts, 0.8, start + 50e-12)
    falling_80 = crossing(time, volts, 0.2, start + 50e-12)
    assert falling_80 - falling_20 == pytest.approx(30e-12, abs=1e-12)
    assert crossing(time, volts, 0.5, start + 50e-12) == pytest.approx(start + period, abs=0.1e-12)

    rising_20 = crossing(time, volts, 0.2, start + 250e-12)
    rising_80 = crossing(time, volts, 0.8, start + 250e-12)
    assert rising_80 - rising_20 == pytest.approx(30e-12, abs=1e-12)
    assert rising_20 < rising_80
    assert crossing(time, volts, 0.5, start + 250e-12) == pytest.approx(start + 3 * period, abs=0.1e-12)


def test_starts_at_zero_differential_and_stays_complementary():
    sources = parse_sources(prbs.pwl_sources(prbs.prbs7(40), 100e-12, 0.5e-9))
    true_time, true_volts = sources["vdp"]
    comp_time, comp_volts = sources["vdn"]
    assert true_time[0] == comp_time[0] == 0.0
    assert true_volts[0] == comp_volts[0] == 0.5
    assert np.array_equal(true_time, comp_time)
    assert np.allclose(true_volts + comp_volts, 1.0)

    # first bit of the all-ones seed is a one, reached by half a ramp
    assert true_volts[1] == 0.5 and true_time[1] == pytest.approx(0.5e-9)
    assert true_volts[2] == 1.0 and true_time[2] == pytest.approx(0.5e-9 + 25e-12)


def test_levels_at_bit_centres():
    bits = prbs.prbs7(60, seed=0x2A)
    period, start = 99.99e-12, 0.3e-9
    time, volts = parse_sources(prbs.pwl_sources(bits, period, start))["vdp"]
    centres = start + (np.arange(len(bits)) + 0.5) * period
    assert np.array_equal(np.interp(centres, time, volts), np.array(bits, dtype=float))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, None]])
def test_bad_bits_raise(bits):
    with pytest.raises(prbs.PrbsError):
        prbs.pwl_sources(bits, 100e-12, 0.0)


def test_edge_longer_than_bit_raises():
    with pytest.raises(prbs.PrbsError):
        prbs.pwl_sources([1, 0], 40e-12, 0.0, edge=30e-12)


def test_ngspice_reads_long_sources(tmp_path):
    bits = prbs.prbs7(127, seed=0x7F)
    period, start = 100e-12, 0.2e-9
    deck = ("prbs source check\n" + prbs.pwl_sources(bits, period, start)
            + "rdp dp 0 1meg\nrdn dn 0 1meg\n"
            + ".control\ntran 1p 13.2n\nwrdata source.txt v(dp)-v(dn)\n.endc\n.end\n")
    (tmp_path / "source.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", "source.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    time, differential = np.loadtxt(tmp_path / "source.txt", unpack=True)
    assert differential[0] == pytest.approx(0.0, abs=1e-9)
    centres = start + (np.arange(len(bits)) + 0.5) * period
    expected = 2.0 * np.array(bits) - 1.0
    assert np.allclose(np.interp(centres, time, differential), expected, atol=1e-6)


def run_module(*arguments):
    root = Path(prbs.__file__).resolve().parent.parent
    return subprocess.run([sys.executable, "-m", "teal.prbs", *arguments], cwd=root,
                          capture_output=True, text=True, timeout=60)


def test_command_line_writes_the_same_sources():
    result = run_module("--bits", "50", "--ui-ns", "0.1", "--start-ns", "1.5", "--seed", "0x5b")
    assert result.returncode == 0, result.stderr
    assert result.stdout == prbs.pwl_sources(prbs.prbs7(50, seed=0x5B), 0.1e-9, 1.5e-9)


@pytest.mark.parametrize("seed", ["0", "0x80", "seven"])
def test_command_line_refuses_a_bad_seed(seed):
    result = run_module("--bits", "10", "--ui-ns", "0.1", "--seed", seed)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_writes_the_sent_bits(tmp_path, capsys):
    sent = tmp_path / "sent.txt"
    prbs.main(["--bits", "20", "--ui-ns", "0.1", "--seed", "0x7f", "--sent", str(sent)])
    assert sent.read_text().strip() == "11111110000001000001"
    assert "vdp" in capsys.readouterr().out


def test_bits_of_their_own_lengths_cross_at_their_boundaries():
    bits = [1, 0, 1, 1, 0]
    boundaries = [1e-9, 1.1e-9, 1.25e-9, 1.33e-9, 1.5e-9, 1.6e-9]
    time, volts = (np.array(column) for column in zip(*prbs.pwl_points_at(bits, boundaries)))
    assert crossing(time, volts, 0.5, 1.05e-9) == pytest.approx(1.1e-9, abs=0.1e-12)
    assert crossing(time, volts, 0.5, 1.15e-9) == pytest.approx(1.25e-9, abs=0.1e-12)
    assert crossing(time, volts, 0.5, 1.3e-9) == pytest.approx(1.5e-9, abs=0.1e-12)
    centres = [(early + late) / 2 for early, late in zip(boundaries, boundaries[1:])]
    assert np.array_equal(np.interp(centres, time, volts), np.array(bits, dtype=float))


def test_equal_boundaries_give_the_fixed_period_points():
    bits = prbs.prbs7(30, seed=0x33)
    boundaries = [0.4e-9 + index * 100e-12 for index in range(31)]
    assert prbs.pwl_points_at(bits, boundaries) == prbs.pwl_points(bits, 100e-12, 0.4e-9)


@pytest.mark.parametrize("boundaries", [
    [0.0, 100e-12, 200e-12],                 # one too few
    [0.0, 100e-12, 110e-12, 300e-12],        # a bit shorter than its edge
    [-1e-12, 100e-12, 200e-12, 300e-12],     # before zero
])
def test_bad_boundaries_raise(boundaries):
    with pytest.raises(prbs.PrbsError):
        prbs.pwl_points_at([1, 0, 1], boundaries)


def runs_of(bits):
    lengths = []
    for index, bit in enumerate(bits):
        if index and bit == bits[index - 1]:
            lengths[-1] += 1
        else:
            lengths.append(1)
    return lengths


def test_inserted_run_is_exactly_its_length():
    bits, at = prbs.with_run(360, 254, 72)
    assert len(bits) == 360
    assert at >= 254
    assert bits[at:at + 72] == [bits[at]] * 72
    assert bits[at - 1] != bits[at] and bits[at + 72] != bits[at]
    assert max(runs_of(bits)) == 72
    assert sorted(runs_of(bits))[-2] == 7


def test_prbs_carries_on_after_the_run():
    bits, at = prbs.with_run(360, 254, 72)
    pattern = prbs.prbs7(360)
    assert bits[:at] == pattern[:at]
    assert bits[at + 72:] == pattern[at:360 - 72]


@pytest.mark.parametrize("count, after, length", [(100, 127, 72), (300, 0, 72), (300, 127, 0),
                                                  (300, 127, True)])
def test_run_that_does_not_fit_raises(count, after, length):
    with pytest.raises(prbs.PrbsError):
        prbs.with_run(count, after, length)


def test_command_line_inserts_the_run(tmp_path):
    sent = tmp_path / "sent.txt"
    run_module("--bits", "360", "--ui-ns", "0.1", "--run", "72", "--run-after", "254",
               "--sent", str(sent))
    assert "0" * 72 in sent.read_text() and "0" * 73 not in sent.read_text()
