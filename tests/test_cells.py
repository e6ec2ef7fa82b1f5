"""Every npn13G2 of the cells and benches is simulated without self-heating."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted(ROOT.glob("cells/*.spice")) + sorted(ROOT.glob("benches/*.sp"))
INSTANCE = re.compile(r"^\s*x\S*\s.*\bnpn13G2\b", re.IGNORECASE)


def hbt_instances(text):
    """Instance lines of npn13G2 devices, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0]
        if INSTANCE.match(line):
            lines.append(line)
    return lines


def heated(text):
    return [line for line in hbt_instances(text) if not re.search(r"\bselft\s*=\s*0\b", line, re.I)]


def test_instances_are_found_and_judged():
    text = "xq1 c b e 0 npn13G2 Nx=1 selft=0 ; cool\n* xq9 c b e 0 npn13G2 Nx=1\n" \
           "xq2 c b e 0 npn13G2 Nx=2   ; warm\nxm1 d g s b sg13_lv_nmos w=1u l=0.13u\n"
    assert len(hbt_instances(text)) == 2
    assert heated(text) == ["xq2 c b e 0 npn13G2 Nx=2   "]


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.name)
def test_no_hbt_has_self_heating(path):
    # ngspice 45 gives an npn13G2 with selft=0 the temperature rise of the self-heated one it
    # evaluated before it, so one deck must not mix the two
    assert heated(path.read_text()) == []


def test_the_slice_has_hbts():
    assert sum(len(hbt_instances(path.read_text())) for path in SOURCES) > 100
