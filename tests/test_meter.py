"""Supply meters of the lane's block groups (scripts/meter.tcl)."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """\
.subckt cell a b vcc vss
r1 a b 1k
.ends cell
.subckt amp a y vbias vcc vdd vss
r1 a y 1k
.ends amp
.subckt top in out vcc vdd vss
xa in mid vcc vss cell
xb mid out vb vcc vdd vss
+ amp
xc out out2 vcc vss cell
.ends top
"""


def metered(table, netlist=NETLIST):
    script = f"""
source {ROOT / 'scripts' / 'benchlib.tcl'}
source {ROOT / 'scripts' / 'meter.tcl'}
set text {{{netlist}}}
puts [meter::metered $text top {{{table}}} [meter::ports [list $text]]]
"""
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True)


def test_grouped_pins_move_to_their_meter():
    done = metered("xa first xb second")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "xa in mid vcc_first vss cell" in lines
    # the continuation is joined and only the vcc pin moves, not vdd
    assert "xb mid out vb vcc_second vdd vss amp" in lines
    assert "xc out out2 vcc vss cell" in lines
    assert lines.index("vmeter_first vcc_first vcc 0") < lines.index(".ends top")
    assert "vmeter_second vcc_second vcc 0" in lines
    assert len([line for line in lines if line.startswith("vmeter_")]) == 2


def test_patterns_share_one_meter():
    done = metered("x* all")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line for line in lines if line.startswith("vmeter_")] == ["vmeter_all vcc_all vcc 0"]
    assert "xc out out2 vcc_all vss cell" in lines


def test_wrong_pin_count_and_missing_instances_fail():
    broken = NETLIST.replace("xa in mid vcc vss cell", "xa in mid vss cell")
    done = metered("xa first", broken)
    assert done.returncode != 0 and "nets" in done.stderr
    done = metered("xq first")
    assert done.returncode != 0 and "no grouped instance" in done.stderr
    unknown = NETLIST.replace("xc out out2 vcc vss cell", "xc out vcc vss nocell")
    done = metered("xc first", unknown)
    assert done.returncode != 0 and "no ports known" in done.stderr
