"""Overstress figures from ngspice logs, listings and raw files."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from teal.raw import GROUND


class StressError(ValueError):
    pass


# ngspice 45 prints, with `.option warn=1`, lines such as
#   Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic Time: 2.9e-10 |Vce|=1.6092 has exceeded Vce_max=1.6
# with no Time field during an operating point. VBIC reports |Vbe|, |Vbc|,
# |Vce| and |Vcs| but takes no ic_max, so no npn13G2 emitter current is
# checked this way. The gummel-poon BJT adds current forms such as
#   Ic=0.004 A at Vce=1.2 V has exceeded Ic_max=0.0035 A
SOA_LINE = re.compile(
    r"^Instance:\s+(?P<instance>\S+)\s+Model:\s+(?P<model>\S+)"
    r"(?:\s+Time:\s+(?P<time>\S+))?\s+"
    r"(?P<quantity>\|?[A-Za-z]\w*\|?)=(?P<value>[-+0-9.eE]+)(?:\s*[AVW])?"
    r"(?:\s+at\s+\w+=[-+0-9.eE]+(?:\s*[AVW])?)?"
    r"\s+has exceeded\s+(?P<limit_name>\w+_max)=(?P<limit>[-+0-9.eE]+)(?:\s*[AVW])?\s*$"
)
SOA_MENTION = re.compile(r"exceeded|^\s*Instance:", re.IGNORECASE)


@dataclass
class SoaViolation:
    instance: str
    model: str
    time: float
    quantity: str
    value: float
    limit: float


@dataclass
class SoaReport:
    violations: list
    devices: list
    other_devices: list


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise StressError(f"unreadable number '{text}' in SOA line: {line}") from None


def soa_report(log_text, start=None):
    """Every SOA line of an ngspice log, and the distinct devices named.

    ngspice counts each kind of message (Vce, Vbe, ...) over all devices
    and stops printing it after `maxwarns` lines (5 by default), so with
    more offenders than that the device count is a lower bound. A log with
    no SOA line at all is exact. With start, lines of a transient before
    that time are read but not counted. Operating-point lines always count.
    """
    violations = []
    for line in log_text.splitlines():
        if not SOA_MENTION.search(line):
            continue
        match = SOA_LINE.match(line.strip())
        if not match:
            # ngspice buffers stdout but not stderr, so a log holding both can
            # have a warning spliced into the middle of an SOA line
            raise StressError(f"SOA line not understood: {line.strip()} "
                              "(if it is cut, write ngspice's stderr to its own file)")
        time = _number(match["time"], line) if match["time"] is not None else float("nan")
        if start is not None and not math.isnan(time) and time < start:
            continue
        violations.append(SoaViolation(
            instance=match["instance"].lower(),
            model=match["model"].lower(),
            time=time,
            quantity=match["quantity"].strip("|"),
            value=_number(match["value"], line),
            limit=_number(match["limit"], line),
        ))
    names = sorted({violation.instance for violation in violations})
    hbts = [name for name in names if name.startswith("q")]
    others = [name for name in names if not name.startswith("q")]
    return SoaReport(violations, hbts, others)


def soa_devices(log_text):
    return len(soa_report(log_text).devices)


SOA_OPTION = re.compile(r"^\s*\.?options?\b.*\bwarn\s*=\s*1\b", re.IGNORECASE)
FINISHED = re.compile(r"No\. of Data Rows\s*:\s*[1-9]")
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small|doAnalyses:", re.IGNORECASE)


def check_soa_run(deck_text, log_text):
    """Refuse a log whose SOA check was off or whose analysis did not finish."""
    if not any(SOA_OPTION.match(line) for line in deck_text.splitlines()):
        raise StressError("the deck does not set warn=1, so ngspice ran no SOA check")
    if not FINISHED.search(log_text):
        raise StressError("the log shows no finished analysis")
    aborted = ABORTED.search(log_text)
    if aborted:
        raise StressError(f"the log shows an aborted analysis ('{aborted.group(0)}')")


# sg13_lv devices after `listing expand`, for example
#   212 : n.xc.x1.xmn.nsg13_lv_nmos xc.mid in 0 0 xc.x1.xmn:sg13g2_lv_nmos_psp w= ...
LISTING_LINE = re.compile(r"^\s*\d+\s+:\s+(?P<card>\S.*)$")
LV_MODEL = re.compile(r"^(?:.*:)?(?:sg13g2_lv_(?:nmos|pmos)|nmoscl)_psp(?:_rf)?$", re.IGNORECASE)
LV_INSTANCE = re.compile(r"(?:^|\.)nsg13_lv_(?:nmos|pmos)$", re.IGNORECASE)


@dataclass
class Device:
    name: str
    model: str
    terminals: tuple


def lv_devices(listing_text):
    """The sg13_lv devices of an expanded ngspice listing, with their nets."""
    cards = []
    for line in listing_text.splitlines():
        match = LISTING_LINE.match(line)
        if match:
            cards.append(match["card"].split())
    if not cards:
        raise StressError("no listing lines found")

    devices = []
    for fields in cards:
        name = fields[0].lower()
        if name.startswith("x"):
            raise StressError(f"listing is not expanded (subcircuit call {fields[0]})")
        if name[0] not in "nm":
            continue
        model = fields[5].lower() if len(fields) > 5 else ""
        if LV_MODEL.match(model):
            terminals = tuple(field.lower() for field in fields[1:5])
            devices.append(Device(name, model.split(":")[-1], terminals))
        elif LV_INSTANCE.search(name):
            raise StressError(f"sg13_lv device {fields[0]} has no readable model in the listing")
    if not devices:
        raise StressError("the listing holds no sg13_lv device")
    return devices


@dataclass
class LvStress:
    volts: float
    device: str
    terminals: tuple
    time: float
    devices: int


def lv_max_v(plot, devices):
    """Largest voltage between two terminals of any device over the run."""
    if not devices:
        raise StressError("no device given")
    nets = sorted({net for device in devices for net in device.terminals} - set(GROUND))
    columns = plot.columns(nets)
    missing = [net for net, column in zip(nets, columns) if column is None]
    if missing:
        shown = ", ".join(missing[:5])
        raise StressError(f"{len(missing)} device nets are not in the saved data ({shown})")

    # ground is the extra last column
    slot = {net: index for index, net in enumerate(nets)}
    terminals = np.array([[slot.get(net, len(nets)) for net in device.terminals]
                          for device in devices])

    # time in blocks, so a whole slice needs no copy of every node at once
    rows = max(1, 4_000_000 // terminals.size)
    worst = (-np.inf, 0, 0)
    for first in range(0, len(plot), rows):
        block = np.real(plot.data[first:first + rows, columns])
        block = np.column_stack([block, np.zeros(len(block))])
        volts = block[:, terminals]
        spread = volts.max(axis=2) - volts.min(axis=2)
        row, device = np.unravel_index(int(np.argmax(spread)), spread.shape)
        if spread[row, device] > worst[0]:
            worst = (float(spread[row, device]), first + row, device)

    volts, point, index = worst
    device = devices[index]
    values = [float(np.real(plot.voltage(net)[point])) for net in device.terminals]
    pair = (device.terminals[int(np.argmax(values))], device.terminals[int(np.argmin(values))])
    return LvStress(volts, device.name, pair, float(plot.axis[point]), len(devices))


# npn13G2 emitter current, from `.option savecurrents` vectors such as
# i(@q.x1.xq1.qnpn13g2[ie]). The listing gives no Nx on the instance, so it
# is read back from the instance's own model card, where the kit scales cbco
# by Nx alone (2.36e-15 * Nx * 0.25) at every corner.
HBT_MODEL = "npn13g2_nx_vbic"
CBCO_PER_EMITTER = 2.36e-15 * 0.25
MODEL_CARD = re.compile(r"^\.model\s+(?P<name>\S+)\s.*?\bcbco\s*=\s*(?P<cbco>[-+0-9.eE]+)",
                        re.IGNORECASE)


def hbt_emitters(listing_text):
    """Every npn13G2 of an expanded listing with its emitter count Nx."""
    cbco = {}
    instances = []
    for line in listing_text.splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        card = match["card"]
        fields = card.split()
        if fields[0].lower() == ".model":
            model = MODEL_CARD.match(card)
            if model and model["name"].lower().endswith(":" + HBT_MODEL):
                cbco[model["name"].lower()] = float(model["cbco"])
        elif fields[0].lower().startswith("x"):
            raise StressError(f"listing is not expanded (subcircuit call {fields[0]})")
        elif fields[0].lower().startswith("q"):
            if len(fields) < 7 or not fields[6].lower().endswith(HBT_MODEL):
                raise StressError(f"HBT {fields[0]} is not an npn13G2 with a readable model")
            instances.append((fields[0].lower(), fields[6].lower()))
    if not instances:
        raise StressError("the listing holds no npn13G2")

    emitters = {}
    for name, model in instances:
        if model not in cbco:
            raise StressError(f"no model card with cbco for {name} ({model})")
        count = cbco[model] / CBCO_PER_EMITTER
        if abs(count - round(count)) > 1e-6 or not 1 <= round(count) <= 10:
            raise StressError(f"{name} comes out at Nx = {count:g}, not a whole 1 to 10")
        emitters[name] = int(round(count))
    return emitters


@dataclass
class EmitterStress:
    amps_per_emitter: float
    device: str
    time: float
    over: list
    devices: int


def emitter_current(plot, emitters, limit=3.5e-3):
    """Largest emitter current per emitter, and the HBTs above limit."""
    worst = (-1.0, "", 0.0)
    over = []
    for name, count in sorted(emitters.items()):
        vector = f"i(@{name}[ie])"
        if vector not in plot:
            raise StressError(f"no {vector} in the saved data (run with .option savecurrents)")
        per_emitter = np.abs(np.real(plot.vector(vector))) / count
        point = int(np.argmax(per_emitter))
        if per_emitter[point] > limit:
            over.append(name)
        if per_emitter[point] > worst[0]:
            worst = (float(per_emitter[point]), name, float(plot.axis[point]))
    return EmitterStress(worst[0], worst[1], worst[2], over, len(emitters))


# SOA figures counted from a given time, for a run whose start is held by bench switches
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m teal.stress",
                                     description="HBTs named by the ngspice SOA check from a time on")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    parser.add_argument("--deck", required=True, help="the deck that made it")
    parser.add_argument("--start", type=float, required=True, help="count lines from this time (s)")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.log, args.deck):
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
        log, deck = texts
        check_soa_run(deck, log)
        report = soa_report(log, args.start)
    except (OSError, StressError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 2
    for name in report.devices + report.other_devices:
        print(f"SOA: {name}", file=sys.stderr)
    print(f"soa_devices = {len(report.devices)}")
    print(f"soa_other_devices = {len(report.other_devices)}")
    print(f"soa_lines = {len(report.violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
