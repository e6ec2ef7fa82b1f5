"""The committed xschem symbols and rx_slice schematic match the cells' port lists."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_schematic_is_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/xschem_gen.py"), "--out", str(tmp_path)],
                   check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").iterdir())
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_slice_netlist_holds_every_instance():
    netlist = (ROOT / "build/netlist/rx_slice.spice").read_text()
    instances = [line.split()[0] for line in netlist.splitlines() if line.startswith("x")]
    assert sorted(instances) == sorted(["xterm", "xbias", "xctle", "xclk", "xd0", "xd1", "xe0",
                                        "xe1", "xr0", "xr1", "xdes"])
