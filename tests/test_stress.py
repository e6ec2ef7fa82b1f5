import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from teal import raw, stress

CASES = pathlib.Path(__file__).parent / "cases"

SOA_DECK = """hbt soa check
.lib cornerHBT.lib hbt_typ
.option warn=1 maxwarns=50
.subckt stage c b e vss
xq1 c b e vss npn13G2 Nx=1
.ends stage
* collector ramps past Vce_max inside a subcircuit
vc c1 0 pwl(0 0.5 1n 2.5)
vb b1 0 0.85
xs1 c1 b1 0 0 stage
* reverse base-emitter past Vbe_max
vr b2 0 pwl(0 0 1n -2)
xq2 0 b2 0 0 npn13G2 Nx=1
* within limits
vg c3 0 1.2
xq3 c3 b1 0 0 npn13G2 Nx=1
.tran 10p 1n
.end
"""

LV_DECK = """lv overstress check
.lib cornerMOSlv.lib mos_tt
.subckt pair d g s b
xm1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends pair
* drain to bulk peaks at 1.5 V + 0.2 V = 1.7 V at 1 ns
vd d 0 pwl(0 1.0 1n 1.5 2n 1.0)
vg g 0 0.3
vb b 0 -0.2
xn d g 0 b pair
* a second device that never passes 1.1 V
vp p 0 1.1
vq q 0 pwl(0 0.5 2n 0)
xm2 q q p p sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.tran 10p 2n
.control
run
listing expand > expanded.txt
listing > plain.txt
write lv.raw
write part.raw v(d) v(g)
.endc
.end
"""


def kit_run(folder, name, deck, *options):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit models cannot be loaded")
    spiceinit = pathlib.Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", *options, name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout}\n{done.stderr}")
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def soa_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("soa")
    log = kit_run(folder, "soa.cir", SOA_DECK, "-r", "soa.raw")
    (folder / "soa.log").write_text(log)
    return folder


@pytest.fixture(scope="module")
def lv_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lv")
    kit_run(folder, "lv.cir", LV_DECK)
    return folder


# SOA lines

def test_soa_lines_of_every_form():
    report = stress.soa_report((CASES / "soa_ngspice45.log").read_text())
    assert report.devices == ["q.xq1.qnpn13g2", "q.xq2.qnpn13g2", "q.xq3.qnpn13g2", "q1", "q4"]
    assert len(report.violations) == 13
    kinds = {violation.quantity for violation in report.violations}
    assert kinds == {"Vce", "Vbe", "Vbc", "Vcs", "Ic", "Ib", "Pd"}
    first = report.violations[0]
    assert (first.value, first.limit, first.time) == (1.6092, 1.6, 2.92582e-10)
    operating_point = [violation for violation in report.violations if np.isnan(violation.time)]
    assert [violation.value for violation in operating_point] == [2.5]
    current = [violation for violation in report.violations if violation.quantity == "Ic"][0]
    assert (current.value, current.limit) == (0.003667, 0.0035)


def test_soa_from_a_kit_run(soa_run):
    log = (soa_run / "soa.log").read_text()
    stress.check_soa_run(SOA_DECK, log)
    report = stress.soa_report(log)
    assert report.devices == ["q.xq2.qnpn13g2", "q.xs1.xq1.qnpn13g2"]
    assert report.other_devices == []
    assert stress.soa_devices(log) == 2
    quantities = {violation.instance: violation.quantity for violation in report.violations}
    assert quantities == {"q.xs1.xq1.qnpn13g2": "Vce", "q.xq2.qnpn13g2": "Vbe"}


def test_clean_log_counts_zero():
    log = "Circuit: clean\n\nNo. of Data Rows : 120\n"
    assert stress.soa_devices(log) == 0
    stress.check_soa_run(".option warn=1\n", log)


@pytest.mark.parametrize("line", [
    "Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic Time: 1e-9 |Vce|=2.5 has exceeded",
    "Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic Time: 1e-9 |Vce|=abc has exceeded Vce_max=1.6",
    "Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic Time: 1e-9 |Vce|=2.5 has exceedeInstance: q.x2",
    "Instance: q.x1.qnpn13g2 Time: 1e-9 |Vce|=2.5 has exceeded Vce_max=1.6",
    "|Vce|=2.5 has exceeded Vce_max=1.6",
])
def test_garbled_soa_line_fails(line):
    with pytest.raises(stress.StressError, match="not understood"):
        stress.soa_report(f"Circuit: x\n{line}\nNo. of Data Rows : 5\n")


def test_soa_line_spliced_by_stderr_fails():
    log = (CASES / "soa_spliced_stderr.log").read_text()
    with pytest.raises(stress.StressError, match="stderr"):
        stress.soa_report(log)


def test_soa_run_must_have_the_check_on_and_finish():
    with pytest.raises(stress.StressError, match="warn=1"):
        stress.check_soa_run("* deck\n.option reltol=1e-4\n", "No. of Data Rows : 5\n")
    with pytest.raises(stress.StressError, match="finished"):
        stress.check_soa_run(".options warn=1\n", "Circuit: x\n")
    with pytest.raises(stress.StressError, match="aborted"):
        stress.check_soa_run(".option warn=1\n",
                             "No. of Data Rows : 5\nError: Timestep too small\n")


def test_soa_command(soa_run, tmp_path):
    (tmp_path / "soa.cir").write_text(SOA_DECK)
    command = [sys.executable, "-m", "teal.cli", "soa", "--log", str(soa_run / "soa.log"),
               "--deck", str(tmp_path / "soa.cir")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "soa_devices = 2" in done.stdout.splitlines()

    (tmp_path / "soa.cir").write_text(SOA_DECK.replace(".option warn=1 ", ".option "))
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


# sg13_lv terminal voltages

def test_lv_devices_from_an_expanded_listing(lv_run):
    devices = stress.lv_devices((lv_run / "expanded.txt").read_text())
    found = {device.name: device.terminals for device in devices}
    assert found == {
        "n.xn.xm1.nsg13_lv_nmos": ("d", "g", "0", "b"),
        "n.xm2.nsg13_lv_pmos": ("q", "q", "p", "p"),
    }


def test_lv_max_from_a_kit_run(lv_run):
    plot = raw.read(lv_run / "lv.raw", "tran")
    devices = stress.lv_devices((lv_run / "expanded.txt").read_text())
    result = stress.lv_max_v(plot, devices)
    assert result.volts == pytest.approx(1.7, abs=1e-6)
    assert result.device == "n.xn.xm1.nsg13_lv_nmos"
    assert result.terminals == ("d", "b")
    assert result.time == pytest.approx(1e-9)
    assert result.devices == 2


def test_lv_max_refuses_unsaved_nets(lv_run):
    plot = raw.read(lv_run / "part.raw")
    devices = stress.lv_devices((lv_run / "expanded.txt").read_text())
    with pytest.raises(stress.StressError, match="not in the saved data"):
        stress.lv_max_v(plot, devices)


def test_lv_listing_must_be_expanded_and_hold_devices(lv_run):
    with pytest.raises(stress.StressError, match="not expanded"):
        stress.lv_devices((lv_run / "plain.txt").read_text())
    with pytest.raises(stress.StressError):
        stress.lv_devices("     1 : title\n   20 : vd d 0 1.0\n")
    with pytest.raises(stress.StressError):
        stress.lv_devices("")
    with pytest.raises(stress.StressError, match="no readable model"):
        stress.lv_devices("   212 : n.x1.xm1.nsg13_lv_nmos a b 0\n")


def synthetic(first, second):
    time = np.array([0.0, 1e-9, 2e-9])
    data = np.column_stack([time, first, second])
    return raw.Plot("t", "Transient Analysis", "real", ["time", "v(a)", "v(b)"],
                    ["time", "voltage", "voltage"], data)


@pytest.mark.parametrize("order", [1, -1])
def test_lv_max_picks_the_worst_device_in_either_order(order):
    plot = synthetic([0.2, 1.3, 0.4], [-0.1, 0.0, 1.0])
    devices = [
        stress.Device("n.x1.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", ("a", "a", "0", "0")),
        stress.Device("n.x2.nsg13_lv_pmos", "sg13g2_lv_pmos_psp", ("b", "b", "0", "0")),
    ][::order]
    result = stress.lv_max_v(plot, devices)
    assert result.volts == pytest.approx(1.3)
    assert result.device == "n.x1.nsg13_lv_nmos"
    assert result.terminals == ("a", "0")


def test_lv_max_sees_negative_terminals():
    plot = synthetic([-1.4, 0.0, 0.0], [0.1, 0.0, 0.0])
    device = stress.Device("n.x1.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", ("b", "a", "0", "0"))
    result = stress.lv_max_v(plot, [device])
    assert result.volts == pytest.approx(1.5)
    assert result.terminals == ("b", "a")


def test_lvmax_command(lv_run):
    command = [sys.executable, "-m", "teal.cli", "lvmax", "--raw", str(lv_run / "lv.raw"),
               "--listing", str(lv_run / "expanded.txt")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["lv_max_v"]) == pytest.approx(1.7, abs=1e-6)
    assert figures["lv_devices"] == "2"

    command[command.index("--raw") + 1] = str(lv_run / "part.raw")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


# npn13G2 emitter current

EMITTER_DECK = """emitter current check
.lib cornerHBT.lib hbt_typ
.option savecurrents
.subckt pair c b e vss
xq1 c b e vss npn13G2 Nx=2
.ends pair
vc c 0 1.5
vb b 0 1.0
* 5 mA through one emitter, 5 mA shared by two, 3 mA through one
xq1 c b e1 0 npn13G2 Nx=1
ie1 e1 0 pwl(0 0 1n 5m)
xp c b e2 0 pair
ie2 e2 0 pwl(0 0 1n 5m)
xq3 c b e3 0 npn13G2 Nx=1
ie3 e3 0 pwl(0 0 1n 3m)
.tran 10p 1.5n
.control
run
write emitter.raw
listing expand > emitter.listing
listing > plain.listing
.endc
.end
"""


@pytest.fixture(scope="module")
def emitter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("emitter")
    kit_run(folder, "emitter.cir", EMITTER_DECK)
    return folder


def test_emitter_count_from_the_listing(emitter_run):
    emitters = stress.hbt_emitters((emitter_run / "emitter.listing").read_text())
    assert emitters == {"q.xq1.qnpn13g2": 1, "q.xp.xq1.qnpn13g2": 2, "q.xq3.qnpn13g2": 1}
    with pytest.raises(stress.StressError, match="not expanded"):
        stress.hbt_emitters((emitter_run / "plain.listing").read_text())


def test_emitter_current_per_emitter(emitter_run):
    plot = raw.read(emitter_run / "emitter.raw")
    emitters = stress.hbt_emitters((emitter_run / "emitter.listing").read_text())
    result = stress.emitter_current(plot, emitters)
    assert result.amps_per_emitter == pytest.approx(5e-3, rel=1e-3)
    assert result.device == "q.xq1.qnpn13g2"
    assert result.over == ["q.xq1.qnpn13g2"]
    assert result.time == pytest.approx(1e-9, abs=20e-12)
    assert stress.emitter_current(plot, emitters, limit=2e-3).over == sorted(emitters)


@pytest.mark.parametrize("currents", [(-4e-3, -1e-3), (-1e-3, -4e-3)])
def test_emitter_current_picks_the_worst_in_either_order(currents):
    time = np.array([0.0, 1e-9])
    data = np.column_stack([time, [0.0, currents[0]], [0.0, currents[1]]])
    plot = raw.Plot("t", "Transient Analysis", "real",
                    ["time", "i(@q.xa.qnpn13g2[ie])", "i(@q.xb.qnpn13g2[ie])"],
                    ["time", "current", "current"], data)
    result = stress.emitter_current(plot, {"q.xa.qnpn13g2": 1, "q.xb.qnpn13g2": 1})
    assert result.amps_per_emitter == pytest.approx(4e-3)
    assert result.device == ("q.xa.qnpn13g2" if currents[0] < currents[1] else "q.xb.qnpn13g2")
    assert result.over == [result.device]


def test_emitter_refuses_missing_currents_or_odd_models(emitter_run):
    listing = (emitter_run / "emitter.listing").read_text()
    emitters = stress.hbt_emitters(listing)
    plot = raw.read(emitter_run / "emitter.raw")
    names = [name for name in plot.names if "[ie]" not in name]
    trimmed = raw.Plot("t", plot.plotname, "real", names, ["time"] + ["x"] * (len(names) - 1),
                       np.column_stack([plot.vector(name) for name in names]))
    with pytest.raises(stress.StressError, match="savecurrents"):
        stress.emitter_current(trimmed, emitters)
    with pytest.raises(stress.StressError, match="Nx"):
        stress.hbt_emitters(listing.replace("cbco=    5.900000000000000e-16",
                                            "cbco=    2.950000000000000e-16"))
    with pytest.raises(stress.StressError):
        stress.hbt_emitters("   12 : vb b 0 1.0\n")


def test_emitter_command(emitter_run):
    command = [sys.executable, "-m", "teal.cli", "emitter", "--raw", str(emitter_run / "emitter.raw"),
               "--listing", str(emitter_run / "emitter.listing")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["hbt_ie_max_ma"]) == pytest.approx(5.0, rel=1e-3)
    assert figures["hbt_ie_devices"] == "1"
    assert figures["hbts"] == "3"


# SOA lines counted from a time

def soa_line(instance, time, value=1.7):
    return (f"Instance: {instance} Model: x:npn13g2_nx_vbic Time: {time} "
            f"|Vce|={value} has exceeded Vce_max=1.6")


@pytest.mark.parametrize("order", [1, -1])
def test_soa_counts_from_start_in_either_order(order):
    lines = [soa_line("q.xa.qnpn13g2", 1e-9), soa_line("q.xb.qnpn13g2", 5e-9)][::order]
    operating_point = ("Instance: q.xc.qnpn13g2 Model: x:npn13g2_nx_vbic "
                       "|Vbe|=1.7 has exceeded Vbe_max=1.6")
    log = "\n".join(["Circuit: x", *lines, operating_point, "No. of Data Rows : 9"])
    assert stress.soa_report(log).devices == ["q.xa.qnpn13g2", "q.xb.qnpn13g2", "q.xc.qnpn13g2"]
    assert stress.soa_report(log, 3e-9).devices == ["q.xb.qnpn13g2", "q.xc.qnpn13g2"]
    assert stress.soa_report(log, 5e-9).devices == ["q.xb.qnpn13g2", "q.xc.qnpn13g2"]
    assert stress.soa_report(log, 6e-9).devices == ["q.xc.qnpn13g2"]


def test_soa_before_start_must_still_be_readable():
    log = "Circuit: x\n" + soa_line("q.xa.qnpn13g2", 1e-9).replace("1.7", "x1.7") + "\n"
    with pytest.raises(stress.StressError, match="not understood"):
        stress.soa_report(log, 3e-9)


def test_soa_from_start_command(tmp_path):
    log = "\n".join(["Circuit: x", soa_line("q.xa.qnpn13g2", 1e-9),
                     soa_line("q.xb.qnpn13g2", 5e-9), "No. of Data Rows : 9"])
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text("title\n.option warn=1\n.end\n")
    command = [sys.executable, "-m", "teal.stress", "--log", str(tmp_path / "run.log"),
               "--deck", str(tmp_path / "run.sp"), "--start", "3e-9"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["soa_devices"] == "1" and figures["soa_lines"] == "1"

    (tmp_path / "run.sp").write_text("title\n.option reltol=1e-4\n.end\n")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""

    command[command.index("--log") + 1] = str(tmp_path / "missing.log")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""
