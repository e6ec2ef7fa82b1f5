import shutil
import subprocess
import sys

import numpy as np
import pytest

from teal import lane

VDD = 1.2
LANE_PERIOD = 3.2e-9
FIRST_RISE = 0.8e-9
SETTLE = 0.2e-9
EDGE = 50e-12


def prbs7(count, state=0x7F):
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def step_wave(time, change_times, levels, initial):
    """Levels that switch with EDGE ramps at the change times."""
    points_t = [time[0]]
    points_v = [initial]
    for moment, level in zip(change_times, levels):
        points_t += [moment, moment + EDGE]
        points_v += [points_v[-1], level]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def lane_run(words, initial, lanes=32):
    """lane_clk and lanes that take word n SETTLE after the n-th rising edge."""
    time = np.arange(0, (len(words) + 1) * LANE_PERIOD, 5e-12)
    rises = FIRST_RISE + LANE_PERIOD * np.arange(len(words) + 1)
    falls = rises + LANE_PERIOD / 2
    moments = np.sort(np.concatenate([rises, falls]))
    clock = step_wave(time, moments, [VDD, 0.0] * (len(words) + 1), 0.0)
    waves = [step_wave(time, rises[:len(words)] + SETTLE, words[:, k] * VDD, initial[k] * VDD)
             for k in range(lanes)]
    return time, clock, waves


# sampling

def test_lanes_read_at_the_chosen_edge():
    generator = np.random.default_rng(7)
    words = generator.integers(0, 2, size=(6, 32))
    initial = generator.integers(0, 2, size=32)
    time, clock, waves = lane_run(words, initial)

    falling = lane.sample_lanes(time, waves, clock, VDD, "falling")
    assert len(falling.instants) == len(words) + 1
    assert np.array_equal(falling.bits[:words.size], words.reshape(-1))
    assert falling.unsettled == 0

    # a rising edge comes before the word it launches
    rising = lane.sample_lanes(time, waves, clock, VDD, "rising")
    expected = np.concatenate([initial, words[:-1].reshape(-1)])
    assert np.array_equal(rising.bits[:len(expected)], expected)

    delayed = lane.sample_lanes(time, waves, clock, VDD, "rising", delay=1.0e-9)
    assert np.array_equal(delayed.bits[:words.size], words.reshape(-1))


def test_lane_order_within_a_word():
    words = np.zeros((3, 32), dtype=int)
    words[1, 5] = 1
    time, clock, waves = lane_run(words, np.zeros(32, dtype=int))
    bits = lane.sample_lanes(time, waves, clock, VDD, "falling").bits
    assert np.flatnonzero(bits).tolist() == [32 + 5]


def test_threshold_is_half_of_vdd():
    words = np.ones((4, 2), dtype=int)
    words[:, 1] = 0
    time, clock, waves = lane_run(words, np.array([1, 0]), lanes=2)
    weak = [waves[0] * 0.7 / VDD, waves[1] + 0.5]
    bits = lane.sample_lanes(time, weak, clock, VDD, "falling")
    assert bits.bits.tolist() == [1, 0] * 5
    assert bits.unsettled == 10
    supply = np.full_like(time, VDD)
    assert np.array_equal(lane.sample_lanes(time, weak, clock, supply, "falling").bits, bits.bits)


def test_sampling_refuses_a_dead_clock_or_bad_edge():
    words = np.ones((2, 2), dtype=int)
    time, clock, waves = lane_run(words, np.array([0, 0]), lanes=2)
    with pytest.raises(lane.LaneError):
        lane.sample_lanes(time, waves, np.zeros_like(time), VDD)
    with pytest.raises(lane.LaneError):
        lane.sample_lanes(time, waves, clock, VDD, "both")
    with pytest.raises(lane.LaneError):
        lane.sample_lanes(time, [], clock, VDD)


# comparison

def received_from(sent, offset, count, junk, flips=()):
    generator = np.random.default_rng(3)
    received = np.concatenate([generator.integers(0, 2, junk), sent[offset:offset + count]])
    for position in flips:
        received[junk + position] ^= 1
    return received.astype(np.uint8)


@pytest.mark.parametrize("offset", [5, 37, 120])
def test_compare_finds_offset_and_errors(offset):
    sent = prbs7(600)
    received = received_from(sent, offset, 400, 64, flips=(3, 100, 399))
    result = lane.compare(received, sent, skip=64, max_offset=127, min_bits=254)
    assert (result.errors, result.bits, result.offset) == (3, 400, offset)


def test_compare_takes_the_first_of_equal_offsets():
    sent = np.array([0, 1] * 20)
    assert lane.compare([0, 1, 0, 1], sent, max_offset=5).offset == 0
    assert lane.compare([1, 0, 1, 0], sent, max_offset=5).offset == 1


def test_compare_never_inverts():
    sent = prbs7(600)
    inverted = 1 - received_from(sent, 37, 400, 0)
    result = lane.compare(inverted, sent, max_offset=127, min_bits=254)
    assert result.errors > result.bits // 4


def test_compare_searches_only_its_window():
    sent = prbs7(600)
    received = received_from(sent, 37, 300, 32)
    inside = lane.compare(received, sent, skip=32, max_offset=50, min_bits=254, min_offset=20)
    assert (inside.errors, inside.offset) == (0, 37)
    outside = lane.compare(received, sent, skip=32, max_offset=80, min_bits=254, min_offset=49)
    assert outside.offset != 37 and outside.errors > 50
    with pytest.raises(lane.LaneError):
        lane.compare(received, sent, skip=32, max_offset=10, min_offset=20)


def test_search_window_centres_on_the_latency():
    # a word read at 10 ns holds the bit sampled 4 ns before, bit 50 after a lock at 1 ns
    assert lane.search_window(10e-9, 1e-9, 0.1e-9, 4e-9, 32) == (34, 65)
    assert lane.search_window(10e-9, 1e-9, 0.1e-9, 6e-9, 32) == (14, 45)
    assert lane.search_window(10e-9, 1e-9, 0.1e-9, 8.5e-9, 32) == (0, 31)
    with pytest.raises(lane.LaneError):
        lane.search_window(10e-9, 1e-9, 0.0, 4e-9, 32)
    with pytest.raises(lane.LaneError):
        lane.search_window(10e-9, 1e-9, 0.1e-9, 4e-9, 0)


def test_compare_refuses_short_or_garbled_input():
    sent = prbs7(300)
    received = received_from(sent, 10, 200, 64)
    with pytest.raises(lane.LaneError, match="only"):
        lane.compare(received, sent, skip=64, max_offset=127, min_bits=254)
    with pytest.raises(lane.LaneError):
        lane.compare([0, 1, 2], sent)
    with pytest.raises(lane.LaneError):
        lane.compare([], sent)


# edge lanes

def test_edge_errors_alignment():
    data = [0, 0, 1, 1, 0, 0, 1, 1]
    # transitions given the earlier bit, then the later one, so a shift either way shows
    assert lane.edge_errors(data, [0, 0, 1, 1, 0, 0, 1]) == (0, 4)
    assert lane.edge_errors(data, [0, 1, 1, 0, 0, 1, 1]) == (0, 4)
    assert lane.edge_errors(data, [0, 0, 0, 0, 0, 0, 0]) == (2, 4)
    assert lane.edge_errors(data, [1, 0, 1, 1, 0, 0, 1]) == (1, 4)


def test_serial_edges_take_the_last_lane_from_the_next_word():
    lanes = np.zeros(96, dtype=np.uint8)
    lanes[31] = 1          # word 0's last lane: an edge of the word before it
    lanes[63] = 1          # word 1's last lane: the edge after word 0's data lane 31
    lanes[5] = 1
    serial = lane.serial_edges(lanes)
    assert len(serial) == 64
    assert serial[31] == 1 and serial[5] == 1
    assert serial[63] == 0  # word 2's last lane, read as the edge after word 1
    assert np.count_nonzero(serial) == 2
    with pytest.raises(lane.LaneError):
        lane.serial_edges(lanes[:32])


def test_edge_errors_refuse_bad_input():
    with pytest.raises(lane.LaneError):
        lane.edge_errors([0, 0, 1, 1], [0, 0])
    with pytest.raises(lane.LaneError, match="no two equal"):
        lane.edge_errors([0, 1, 0, 1], [0, 1, 0])
    with pytest.raises(lane.LaneError):
        lane.edge_errors([0, 0, 3], [0, 0])


# eye

def eye_case(values, bits):
    instants = 50e-12 + 100e-12 * np.arange(len(values))
    time = np.concatenate([[0.0], instants, [instants[-1] + 50e-12]])
    wave = np.concatenate([[0.0], values, [0.0]])
    return time, wave, instants, np.array(bits)


def test_eye_height_from_worst_one_and_zero():
    time, wave, instants, bits = eye_case([0.20, -0.10, 0.15, -0.12, 0.30], [1, 0, 1, 0, 1])
    assert lane.eye_height_mv(time, wave, instants, bits) == pytest.approx(250.0)
    time, wave, instants, bits = eye_case([0.15, -0.12, 0.30, -0.10, 0.20], [1, 0, 1, 0, 1])
    assert lane.eye_height_mv(time, wave, instants, bits) == pytest.approx(250.0)


def test_closed_eye_is_negative():
    time, wave, instants, bits = eye_case([0.05, 0.08, 0.20, -0.10], [1, 0, 1, 0])
    assert lane.eye_height_mv(time, wave, instants, bits) == pytest.approx(-30.0)


def test_eye_refuses_one_sided_or_mismatched_input():
    time, wave, instants, bits = eye_case([0.2, 0.3], [1, 1])
    with pytest.raises(lane.LaneError):
        lane.eye_height_mv(time, wave, instants, bits)
    time, wave, instants, bits = eye_case([0.2, -0.3], [1, 0])
    with pytest.raises(lane.LaneError):
        lane.eye_height_mv(time, wave, instants, bits[:1])


# energy

def test_energy_of_two_supplies():
    time = np.linspace(0, 20e-9, 201)
    vcc = (np.full_like(time, 2.5), np.full_like(time, -10e-3))
    vdd = (np.full_like(time, 1.2), np.full_like(time, -5e-3))
    energy = lane.energy_pj_per_bit(time, [vcc, vdd], 2e-9, 12e-9, 100)
    assert energy == pytest.approx(3.1)


def test_energy_window_edges_interpolate():
    time = np.arange(0, 4) * 1e-9
    current = -1e-3 * time / 1e-9
    energy = lane.energy_pj_per_bit(time, [(np.ones(4), current)], 0.5e-9, 2.5e-9, 1)
    assert energy == pytest.approx(3.0)


def test_energy_refuses_wrong_sign_or_window():
    time = np.linspace(0, 20e-9, 201)
    supply = (np.full_like(time, 2.5), np.full_like(time, 10e-3))
    with pytest.raises(lane.LaneError, match="sign"):
        lane.energy_pj_per_bit(time, [supply], 2e-9, 12e-9, 100)
    good = (np.full_like(time, 2.5), np.full_like(time, -10e-3))
    with pytest.raises(lane.LaneError):
        lane.energy_pj_per_bit(time, [good], 2e-9, 30e-9, 100)
    with pytest.raises(lane.LaneError):
        lane.energy_pj_per_bit(time, [good], 12e-9, 2e-9, 100)
    with pytest.raises(lane.LaneError):
        lane.energy_pj_per_bit(time, [], 2e-9, 12e-9, 100)


# sampling offset

UI = 100e-12
LOCKS = 1e-9 + UI * np.arange(200)


def test_offset_constant_and_signed():
    result = lane.sampling_offset(LOCKS[10:150] + 0.1 * UI, LOCKS, UI)
    assert result.mean_ui == pytest.approx(0.1)
    assert result.drift_ui == pytest.approx(0.0, abs=1e-9)
    assert result.edges == 140
    late = lane.sampling_offset(LOCKS[10:150:2] - 0.2 * UI, LOCKS, UI)
    assert late.mean_ui == pytest.approx(-0.2)


@pytest.mark.parametrize("direction", [1, -1])
def test_offset_drift_unwraps_through_half_a_ui(direction):
    shift = np.linspace(0.05, 0.15, 100)[::direction]
    result = lane.sampling_offset(LOCKS[50:150] + shift * UI, LOCKS, UI)
    assert result.mean_ui == pytest.approx(0.1)
    assert result.drift_ui == pytest.approx(0.1)
    shift = np.linspace(0.42, 0.62, 100)[::direction]
    result = lane.sampling_offset(LOCKS[50:150] + shift * UI, LOCKS, UI)
    assert result.drift_ui == pytest.approx(0.2)
    assert result.mean_ui == pytest.approx(-0.48)


def test_offset_refuses_too_few_edges():
    with pytest.raises(lane.LaneError):
        lane.sampling_offset([0.1e-9], LOCKS, UI)
    with pytest.raises(lane.LaneError):
        lane.sampling_offset(LOCKS[10:20], LOCKS[::-1], UI)


# bit files

def test_read_bits(tmp_path):
    path = tmp_path / "sent.txt"
    path.write_text("0101\n11 0\n")
    assert lane.read_bits(path).tolist() == [0, 1, 0, 1, 1, 1, 0]
    path.write_text("01x1")
    with pytest.raises(lane.LaneError):
        lane.read_bits(path)
    path.write_text("\n")
    with pytest.raises(lane.LaneError):
        lane.read_bits(path)
    with pytest.raises(lane.LaneError):
        lane.read_bits(tmp_path / "absent.txt")


# command line on an ngspice run

def pwl(name, node, time, wave):
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, wave))
    return f"{name} {node} 0 pwl({points})"


def test_compare_command(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    sent = prbs7(500)
    words_count = 12
    data = np.concatenate([np.zeros(64, dtype=np.uint8), sent[20:20 + 32 * (words_count - 2)]])
    data[64 + 10] ^= 1
    data[64 + 200] ^= 1
    edge = data.copy()
    equal = np.flatnonzero(data[:-1] == data[1:])
    planted = equal[equal > 100][0]
    edge[planted] ^= 1
    # and one between data lane 31 and the next word's lane 0, inside the compared words
    last_lane = equal[(equal % 32 == 31) & (equal > 100) & (equal < 32 * (words_count - 1))][0]
    edge[last_lane] ^= 1
    # the deserialiser's edge lane 31 carries the edge of the word before
    lanes = edge.copy()
    lanes[63::32] = edge[31:-32:32]
    words = data.reshape(words_count, 32)
    edges = lanes.reshape(words_count, 32)

    # sparse breakpoints keep the deck small
    rises = FIRST_RISE + LANE_PERIOD * np.arange(words_count + 1)
    lines = ["lane compare check"]
    clock_t, clock_v = [0.0], [0.0]
    for rise in rises:
        clock_t += [rise, rise + EDGE, rise + LANE_PERIOD / 2, rise + LANE_PERIOD / 2 + EDGE]
        clock_v += [0.0, VDD, VDD, 0.0]
    lines.append(pwl("vclk", "lane_clk", clock_t, clock_v))
    for prefix, table in (("d", words), ("e", edges)):
        for k in range(32):
            times, values = [0.0], [0.0]
            for n in range(words_count):
                moment = rises[n] + SETTLE
                times += [moment, moment + EDGE]
                values += [values[-1], table[n, k] * VDD]
            lines.append(pwl(f"v{prefix}{k}", f"{prefix}{k}", times, values))
    lines += [f".tran 10p {rises[-1] + 1e-9:.6g}", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "lanes.cir").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "-r", "lanes.raw", "lanes.cir"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    (tmp_path / "sent.txt").write_text("".join(map(str, sent)))

    command = [sys.executable, "-m", "teal.cli", "compare", "--raw", str(tmp_path / "lanes.raw"),
               "--data", "d{k}", "--edges", "e{k}", "--clock", "lane_clk", "--vdd", "1.2",
               "--clock-edge", "falling", "--sent", str(tmp_path / "sent.txt"),
               "--skip-before", "7e-9", "--lock-start", "0", "--ui", "1e-10",
               "--min-bits", "254"]

    # word 2 is read mid-way down the clock's 50 ps fall after 8.8 ns, and holds sent bit 20
    # onwards, sampled at 2 ns
    done = subprocess.run(command + ["--latency", "6e-9"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["errors"] == "2"
    assert figures["bits"] == "320"
    assert figures["offset"] == "20"
    assert float(figures["latency_ns"]) == pytest.approx(6.825)
    assert figures["edge_errors"] == "2"
    assert figures["unsettled"] == "0"

    # a latency two words off puts the true alignment outside the search
    done = subprocess.run(command + ["--latency", "2e-9"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["errors"]) > 50 and figures["offset"] != "20"

    command += ["--latency", "6e-9"]

    (tmp_path / "sent.txt").write_text("0120")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_eye_offset_and_energy_commands(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    start = 1e-9
    ui = 100e-12
    shift = 12e-12
    sent = prbs7(200)
    level = np.where(sent == 1, 0.2, -0.15)
    weak_one = np.flatnonzero(sent[30:] == 1)[0] + 30
    weak_zero = np.flatnonzero(sent[50:] == 0)[0] + 50
    level[weak_one] = 0.05
    level[weak_zero] = -0.1

    # data with 30 ps edges at the bit boundaries, clock crossing mid-bit plus shift
    times, values = [0.0], [0.0]
    for index, value in enumerate(level):
        times += [start + index * ui, start + index * ui + 30e-12]
        values += [values[-1], value]
    lines = [
        "eye, offset and energy check",
        pwl("vdata", "data", times, values),
        f"vclk clk 0 sin(0 0.3 5e9 0 0 {-360 * 5e9 * (start + ui / 2 + shift) % 360:.6f})",
        "vvcc vcc 0 2.5",
        "rvcc vcc 0 250",
        "vvdd vdd 0 1.2",
        "rvdd vdd 0 240",
        f".tran 1p {start + len(sent) * ui:.6g}",
        ".end",
        "",
    ]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "eye.cir").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "-r", "eye.raw", "eye.cir"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    (tmp_path / "sent.txt").write_text("".join(map(str, sent)))
    raw_file = str(tmp_path / "eye.raw")

    def figures(*arguments):
        done = subprocess.run([sys.executable, "-m", "teal.cli", *arguments],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        return {name: float(value) for name, value in
                (line.split(" = ") for line in done.stdout.splitlines())}

    eye = figures("eye", "--raw", raw_file, "--vector", "data", "--clock", "clk",
                  "--start", f"{start:g}", "--sent", str(tmp_path / "sent.txt"),
                  "--lock-start", f"{start + ui / 2:g}", "--ui", f"{ui:g}", "--min-bits", "150")
    assert eye["eye_height_mv"] == pytest.approx(150.0, abs=0.5)
    assert (eye["eye_errors"], eye["eye_offset"]) == (0, 0)

    offset = figures("offset", "--raw", raw_file, "--vector", "clk",
                     "--lock-start", f"{start + ui / 2:g}", "--ui", f"{ui:g}",
                     "--start", f"{start:g}")
    assert offset["offset_ui"] == pytest.approx(0.12, abs=0.002)
    assert offset["drift_ui"] < 0.005

    energy = figures("energy", "--raw", raw_file, "--supply", "vcc,i(vvcc)",
                     "--supply", "vdd,i(vvdd)", "--start", "2e-9", "--stop", "12e-9",
                     "--ui", f"{ui:g}")
    assert energy["energy_pj"] == pytest.approx(3.1, rel=1e-6)
    assert energy["power_mw"] == pytest.approx(31.0, rel=1e-6)

    for command in (["energy", "--supply", "vcc,i(vvcc)", "--start", "2e-9", "--stop", "12e-9"],
                    ["offset", "--vector", "clk", "--lock-start", "1e-9"]):
        done = subprocess.run([sys.executable, "-m", "teal.cli", *command, "--raw", raw_file,
                               "--ui", "0"], capture_output=True, text=True)
        assert done.returncode == 2 and done.stdout == ""


# transmitter launched from the I clock

UI = 100e-12
RAMP = 50e-12


def launched_wave(bits, starts, idle_until=None):
    """Differential transmitter output, +-1, with RAMP edges centred on the starts."""
    times = [0.0]
    levels = [0.0]
    level = 0.0
    for bit, start in zip(bits, starts):
        target = 1.0 if bit else -1.0
        if target != level:
            times += [start - RAMP / 2, start + RAMP / 2]
            levels += [level, target]
            level = target
    times.append(starts[-1] + 2 * UI)
    levels.append(level)
    time = np.arange(0.0, starts[-1] + 2 * UI, 1e-12)
    return time, np.interp(time, times, levels)


def test_transmitted_bits_and_boundaries():
    edges = 1e-9 + UI * np.arange(300)
    bits = prbs7(250)
    starts = edges[20:270] + 30e-12
    time, wave_values = launched_wave(bits, starts)
    launch = lane.transmitted(time, wave_values, edges, 30e-12)
    assert np.array_equal(launch.bits[:250], bits)
    assert np.abs(launch.boundaries[:250] - starts).max() < 0.1e-12
    assert launch.ui == pytest.approx(UI, rel=1e-9)
    assert abs(launch.offset) < 0.05e-12 and launch.jitter < 0.05e-12


def test_transmitted_offset_sign_and_jitter():
    edges = 1e-9 + UI * np.arange(300)
    bits = prbs7(250)
    # launched 3 ps late, with every other start 2 ps further out
    wobble = np.where(np.arange(250) % 2 == 0, 2e-12, -2e-12)
    starts = edges[20:270] + 30e-12 + 3e-12 + wobble
    time, wave_values = launched_wave(bits, starts)
    launch = lane.transmitted(time, wave_values, edges, 30e-12)
    changes = np.flatnonzero(np.diff(bits)) + 1
    assert launch.offset == pytest.approx(3e-12 + wobble[changes].mean(), abs=0.05e-12)
    assert launch.jitter == pytest.approx(np.std(wobble[changes]), rel=0.05)
    assert launch.spread == pytest.approx(4e-12, abs=0.05e-12)
    # a delay given twice too long reads the next bit's middle, 30 ps early
    doubled = lane.transmitted(time, wave_values, edges, 60e-12)
    assert doubled.offset == pytest.approx(launch.offset - 30e-12, abs=0.1e-12)


def test_transmitted_rejects_bad_input():
    edges = 1e-9 + UI * np.arange(300)
    bits = prbs7(250)
    starts = edges[20:270] + 30e-12
    time, wave_values = launched_wave(bits, starts)
    with pytest.raises(lane.LaneError):
        lane.transmitted(time, np.zeros_like(time), edges, 30e-12)
    # back at the idle level half way
    gapped = wave_values.copy()
    gapped[(time > 15e-9) & (time < 15.5e-9)] = 0.0
    with pytest.raises(lane.LaneError):
        lane.transmitted(time, gapped, edges, 30e-12)
    # no bit change
    time, flat = launched_wave(np.ones(250, dtype=np.uint8), starts)
    with pytest.raises(lane.LaneError):
        lane.transmitted(time, flat, edges, 30e-12)
    with pytest.raises(lane.LaneError):
        lane.transmitted(time, wave_values, edges[::-1], 30e-12)
    with pytest.raises(lane.LaneError):
        lane.transmitted(time, wave_values, edges[:2], 30e-12)


def test_transmitted_and_offset_commands(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    from teal import prbs
    period = 200e-12
    bits = prbs.prbs7(300)
    # each bit starts 150 ps after a clock crossing, the first after the one at 6 ns
    points = prbs.pwl_points(bits, period / 2, 6e-9 + 150e-12, low=-1.0, high=1.0)
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    lines = ["transmitted check", f"vclk clk 0 sin(0 0.3 {1 / period:.9g} 0)",
             "rload clk 0 1k", f"vtx tx 0 pwl(0 0 {pwl})", "rtx tx 0 1k",
             ".tran 1p 35n 0 1p", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "clk.cir").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "-r", "clk.raw", "clk.cir"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    raw_file = str(tmp_path / "clk.raw")
    sent, boundaries, locks = (tmp_path / name for name in ("sent.txt", "boundaries.txt", "locks.txt"))

    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "teal.cli", *arguments],
                              capture_output=True, text=True)

    common = ["--raw", raw_file, "--vector", "tx", "--clock", "clk", "--start", "5e-9",
              "--sent", str(sent), "--boundaries", str(boundaries), "--locks", str(locks)]
    done = run("transmitted", *common, "--delay", "150e-12", "--lock-delay", "250e-12",
               "--min-bits", "250")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["ui_s"] == pytest.approx(100e-12, rel=1e-4)
    assert abs(figures["launch_offset_ps"]) < 0.2 and figures["launch_jitter_ps"] < 0.2
    received = sent.read_text().strip()
    assert received == "".join(map(str, bits))[:len(received)] and len(received) >= 250
    edges = np.array([float(line) for line in boundaries.read_text().split()])
    lock = np.array([float(line) for line in locks.read_text().split()])
    assert edges[0] == pytest.approx(6.15e-9, abs=0.2e-12)
    assert np.allclose(lock - edges, 250e-12)
    # the lock points sit 400 ps after a crossing, on the crossings
    assert np.allclose(lock / 100e-12, np.round(lock / 100e-12), atol=0.01)

    # a transmitter that never starts, or a missing raw file, fails
    assert run("transmitted", *common[:3], "clk", *common[4:], "--delay", "150e-12",
               "--lock-delay", "250e-12").returncode == 2
    assert run("transmitted", "--raw", str(tmp_path / "none.raw"), *common[2:], "--delay",
               "150e-12", "--lock-delay", "250e-12").returncode == 2
    assert run("transmitted", *common, "--delay", "150e-12", "--lock-delay", "250e-12",
               "--min-bits", "400").returncode == 2

    done = run("offset", "--raw", raw_file, "--vector", "clk", "--locks", str(locks),
               "--ui", "100e-12", "--start", "8e-9", "--stop", "40e-9")
    assert done.returncode == 0, done.stderr
    assert "offset_ui = 0" in done.stdout or abs(float(done.stdout.split()[2])) < 0.01

    # lock points a quarter UI early read as a quarter UI late sampling
    early = tmp_path / "early.txt"
    early.write_text("".join(f"{float(time) - 25e-12!r}\n" for time in lock))
    done = run("offset", "--raw", raw_file, "--vector", "clk", "--locks", str(early),
               "--ui", "100e-12", "--start", "8e-9", "--stop", "40e-9")
    offset = float(done.stdout.splitlines()[0].split(" = ")[1])
    assert offset == pytest.approx(0.25, abs=0.01)

    # too short a run, a garbled lock file, or both lock forms fail
    early.write_text("1e-9\nsoon\n")
    assert run("offset", "--raw", raw_file, "--vector", "clk", "--locks", str(early),
               "--ui", "100e-12").returncode == 2
    assert run("offset", "--raw", raw_file, "--vector", "clk", "--locks", str(locks),
               "--lock-start", "1e-9", "--ui", "100e-12").returncode == 2
