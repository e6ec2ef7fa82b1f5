"""The drawn rx_slice schematic, netlisted by `make netlist`, against its reference connections."""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests/cases/rx_slice_connections.txt"
NETLIST = ROOT / "build/netlist/rx_slice.spice"
BUS = re.compile(r"^(\w+)\[(\d+)\.\.(\d+)\]$")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_connections(text):
    """Ports of rx_slice and {instance: (cell, nets)} from a netlist or the reference."""
    ports = None
    instances = {}
    ended = False
    for line in joined_lines(text):
        if not line or line.startswith(("*", "#")):
            continue
        words = line.split()
        if words[0] == ".subckt":
            if ports is not None or len(words) < 3 or words[1] != "rx_slice":
                raise ValueError(f"unexpected .subckt line: {line[:80]!r}")
            ports = words[2:]
        elif words[0] == ".ends":
            ended = True
        elif words[0].startswith("x") and len(words) >= 3:
            if words[0] in instances:
                raise ValueError(f"{words[0]} appears twice")
            instances[words[0]] = (words[-1], words[1:-1])
        else:
            raise ValueError(f"line not understood: {line[:80]!r}")
    if ports is None:
        raise ValueError("no .subckt rx_slice line")
    return ports, instances, ended


def differences(drawn, reference):
    found = []
    for name in sorted(reference.keys() - drawn.keys()):
        found.append(f"{name} is missing")
    for name in sorted(drawn.keys() - reference.keys()):
        found.append(f"{name} is not in the reference")
    for name in sorted(drawn.keys() & reference.keys()):
        if drawn[name] != reference[name]:
            found.append(f"{name}: drawn {drawn[name]}, reference {reference[name]}")
    return found


def expand(pin):
    match = BUS.match(pin)
    if not match:
        return [pin]
    stem, first, last = match.group(1), int(match.group(2)), int(match.group(3))
    step = 1 if last >= first else -1
    return [f"{stem}{index}" for index in range(first, last + step, step)]


def symbol_ports(path):
    ports = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            match = re.search(r"\bname=(\S+)", line)
            if not match:
                raise ValueError(f"{path.name}: pin without a name: {line!r}")
            ports += expand(match.group(1))
    return ports


def subckt_ports(name):
    for folder in ("cells", "top"):
        path = ROOT / folder / f"{name}.spice"
        if path.exists():
            for line in joined_lines(path.read_text()):
                words = line.split()
                if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
                    return [word for word in words[2:] if "=" not in word]
            raise ValueError(f"{path}: no .subckt {name}")
    raise FileNotFoundError(f"no {name}.spice in cells/ or top/")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # CI runs with an empty HOME, where xschem needs its own folder
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    environment = dict(os.environ, HOME=str(home))
    run = subprocess.run(["make", "-s", "-B", "netlist"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    ports, instances, ended = read_connections(NETLIST.read_text())
    assert ended, "netlist has no .ends"
    return ports, instances


@pytest.fixture(scope="module")
def reference():
    ports, instances, _ = read_connections(REFERENCE.read_text())
    return ports, instances


def test_ports_in_order(drawn, reference):
    assert drawn[0] == reference[0]


def test_every_instance_connects_as_reference(drawn, reference):
    assert differences(drawn[1], reference[1]) == []


def test_swapped_clock_is_caught(reference):
    changed = dict(reference[1])
    cell, nets = changed["xd1"]
    nets = list(nets)
    nets[2], nets[3] = nets[3], nets[2]
    changed["xd1"] = (cell, nets)
    found = differences(changed, reference[1])
    assert len(found) == 1 and found[0].startswith("xd1:")

    missing = dict(reference[1])
    del missing["xr0"]
    assert differences(missing, reference[1]) == ["xr0 is missing"]
    assert differences(reference[1], missing) == ["xr0 is not in the reference"]


def test_garbled_netlist_fails():
    good = ".subckt rx_slice a b\nxone a b cell\n.ends\n"
    assert read_connections(good)[2]
    assert not read_connections(".subckt rx_slice a b\nxone a b cell\n")[2]
    with pytest.raises(ValueError):
        read_connections(good.replace("xone", "rone"))
    with pytest.raises(ValueError):
        read_connections("xone a b cell\n.ends\n")
    with pytest.raises(ValueError):
        read_connections(good + "xone a b cell\n")


def test_bus_pins_expand_in_order():
    assert expand("band[4..0]") == ["band4", "band3", "band2", "band1", "band0"]
    assert expand("data[0..2]") == ["data0", "data1", "data2"]
    assert expand("vss") == ["vss"]


@pytest.mark.parametrize("symbol", sorted(path.stem for path in (ROOT / "xschem").glob("*.sym")))
def test_symbol_matches_subckt(symbol):
    assert symbol_ports(ROOT / "xschem" / f"{symbol}.sym") == subckt_ports(symbol)
