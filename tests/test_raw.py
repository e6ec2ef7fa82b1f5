import math
import shutil
import subprocess

import numpy as np
import pytest

from teal import raw

RC_DECK = """rc reader check
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
b1 double 0 v = 2 * v(out)
.tran 5p 4n
.ac dec 10 1e6 1e11
.op
.end
"""

ASCII_DECK = """rc reader check, ascii
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
b1 double 0 v = 2 * v(out)
.control
set filetype=ascii
tran 5p 4n
write tran.txt
ac dec 10 1e6 1e11
write ac.txt
set filetype=binary
write ac.raw
setplot tran1
write tran.raw
write part.raw v(out) i(v1)
.endc
.end
"""

TAU = 1e3 * 1e-12


def ngspice(folder, name, deck, *options):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", *options, name], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout}\n{done.stderr}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice(folder, "rc.cir", RC_DECK, "-r", "rc.raw")
    ngspice(folder, "ascii.cir", ASCII_DECK)
    return folder


def step_response(time):
    settled = np.clip(time - 1e-9, 0, None)
    return 1 - np.exp(-settled / TAU)


# transient

def test_binary_transient_follows_rc(runs):
    plot = raw.read(runs / "rc.raw", "tran")
    assert plot.axis_name == "time"
    time = plot.axis
    assert time[0] == 0 and time[-1] == pytest.approx(4e-9)
    out = plot.vector("out")
    late = time > 1.2e-9
    assert np.max(np.abs(out[late] - step_response(time[late]))) < 0.01
    assert np.allclose(plot.vector("v(double)"), 2 * out, atol=1e-9)
    assert plot.vector("V(IN)")[-1] == pytest.approx(1.0)


def test_source_current_sign_and_branch_name(runs):
    plot = raw.read(runs / "rc.raw", "tran")
    current = plot.vector("i(v1)")
    assert np.array_equal(current, plot.vector("v1#branch"))
    # the source delivers current into the RC, so ngspice reports it negative
    charging = (plot.axis > 1.1e-9) & (plot.axis < 2e-9)
    assert np.all(current[charging] < 0)


def test_ascii_matches_binary(runs):
    ascii_plot = raw.read(runs / "tran.txt")
    binary_plot = raw.read(runs / "tran.raw")
    assert ascii_plot.names == binary_plot.names
    assert np.allclose(ascii_plot.data, binary_plot.data, rtol=1e-12, atol=1e-15)


def test_saved_subset(runs):
    plot = raw.read(runs / "part.raw")
    assert plot.names == ["time", "v(out)", "i(v1)"]
    with pytest.raises(raw.RawError):
        plot.vector("in")


# ac and operating point

@pytest.mark.parametrize("name", ["rc.raw", "ac.raw", "ac.txt"])
def test_ac_corner_frequency(runs, name):
    plot = raw.read(runs / name, "ac")
    assert plot.complex
    frequency = plot.axis
    response = plot.vector("out")
    corner = 1 / (2 * math.pi * TAU)
    gain = np.interp(corner, frequency, np.abs(response))
    phase = np.interp(corner, frequency, np.degrees(np.angle(response)))
    assert gain == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert phase == pytest.approx(-45, abs=1)
    assert abs(response[0]) == pytest.approx(1, rel=1e-3)


def test_several_plots_need_a_name(runs):
    plots = raw.read_plots(runs / "rc.raw")
    assert sorted(plot.plotname for plot in plots) == [
        "AC Analysis", "Operating Point", "Transient Analysis"]
    with pytest.raises(raw.RawError, match="name the analysis"):
        raw.read(runs / "rc.raw")
    operating = raw.read(runs / "rc.raw", "op")
    assert operating.vector("out")[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(raw.RawError):
        raw.read(runs / "rc.raw", "noise")


# damaged files

def damaged(runs, tmp_path, source, change):
    content = (runs / source).read_bytes()
    target = tmp_path / ("damaged_" + source)
    target.write_bytes(change(content))
    return target


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", [1, 8, 5000])
def test_truncated_binary(runs, tmp_path, cut):
    target = damaged(runs, tmp_path, "tran.raw", lambda content: content[:-cut])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(target)


def test_truncated_header(runs, tmp_path):
    def cut_header(content):
        return content[:content.index(b"Variables:")]
    with pytest.raises(raw.RawError):
        raw.read(damaged(runs, tmp_path, "tran.raw", cut_header))


def test_garbled_point_count(runs, tmp_path):
    def garble(content):
        start = content.index(b"No. Points:")
        end = content.index(b"\n", start)
        return content[:start] + b"No. Points: many" + content[end:]
    with pytest.raises(raw.RawError, match="no. points"):
        raw.read(damaged(runs, tmp_path, "tran.raw", garble))


def test_trailing_garbage(runs, tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(damaged(runs, tmp_path, "tran.raw", lambda content: content + b"\x00\x01junk"))


def test_binary_not_a_number(runs, tmp_path):
    def poison(content):
        start = content.index(b"Binary:\n") + len(b"Binary:\n")
        nan = np.array([np.nan]).tobytes()
        return content[:start + 800] + nan + content[start + 808:]
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.read(damaged(runs, tmp_path, "tran.raw", poison))


def test_ascii_missing_line(runs, tmp_path):
    def drop(content):
        lines = content.split(b"\n")
        del lines[40]
        return b"\n".join(lines)
    with pytest.raises(raw.RawError):
        raw.read(damaged(runs, tmp_path, "tran.txt", drop))


def test_ascii_bad_number(runs, tmp_path):
    def spoil(content):
        start = content.index(b"Values:")
        return content[:start] + content[start:].replace(b"e-", b"x-", 1)
    with pytest.raises(raw.RawError):
        raw.read(damaged(runs, tmp_path, "tran.txt", spoil))


def test_not_a_raw_file(tmp_path):
    target = tmp_path / "deck.raw"
    target.write_text(RC_DECK)
    with pytest.raises(raw.RawError):
        raw.read(target)
