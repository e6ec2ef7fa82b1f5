# Layout of vco_core from the kit's PCells, written to build/gds/vco_core.gds
import os

import pya

LIBRARY = "SG13_dev"
OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "vco_core.gds")

layout = pya.Layout()
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# every coordinate on the kit's 5 nm grid
def dbu(value):
    return int(round(value * 200)) * 5


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def hwire(cell, name, y, x1, x2, width):
    rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    rect(cell, name, x - width / 2, y1, x + width / 2, y2)


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, LIBRARY, parameters)
    return pcells[key]


class Device:
    """A placed PCell and its shapes in the parent's coordinates."""

    def __init__(self, cell, name, x, y, rotation=0, mirror=False, **parameters):
        self.master = pcell(name, **parameters)
        self.trans = pya.Trans(rotation, mirror, dbu(x), dbu(y))
        cell.insert(pya.CellInstArray(self.master.cell_index(), self.trans))

    def boxes(self, name, datatype=0):
        index = layout.find_layer(LAYERS[name][0], datatype)
        region = pya.Region(self.master.begin_shapes_rec(index)).merged().transformed(self.trans)
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))


def via(cell, x, y, bottom, top, columns=2, rows=2):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    cell.insert(pya.CellInstArray(stack.cell_index(), pya.Trans(dbu(x), dbu(y))))


def vias(cell, x1, x2, y, bottom, top, pitch=1.2):
    """A row of via stacks along a wide strap."""
    count = max(1, int((x2 - x1) / pitch))
    for index in range(count):
        via(cell, x1 + (x2 - x1) * (index + 0.5) / count, y, bottom, top)


def label(cell, name, text, x, y, width=1.0, height=1.0):
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, 2)).insert(
        pya.Box(dbu(x - width / 2), dbu(y - height / 2), dbu(x + width / 2), dbu(y + height / 2)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


# sizes from cells/vco_core.spice
UNIT = dict(w="2.76u", l="2.76u")
FIXED = dict(w="12u", l="12u")
PITCH = 4.3
BITS = 5


def terminals(device):
    """Collector, base and emitter strips of an npn13G2: collector on top, base below, emitter on Metal2."""
    metal1 = device.boxes("Metal1")
    strips = [box for box in metal1 if box.width() > 1.0]
    collector = max(strips, key=lambda box: box.center().y)
    base = min(strips, key=lambda box: box.center().y)
    emitter = max(device.boxes("Metal2"), key=lambda box: box.width())
    return collector, base, emitter


def mos_strips(device):
    """Source and drain strips of a MOS PCell, left to right."""
    return [box for box in device.boxes("Metal1")]


def gate_bar(cell, device, x_contact, y_bottom, height):
    """Poly bar across every gate end, with one contact at x_contact."""
    gates = [box for box in device.boxes("GatPoly")]
    right = max(box.right for box in gates)
    rect(cell, "GatPoly", x_contact - 0.15, y_bottom, right, y_bottom + height)
    rect(cell, "GatPoly", x_contact - 0.15, y_bottom - 0.01, x_contact + 0.15, y_bottom + height)
    y = y_bottom + height / 2
    rect(cell, "Cont", x_contact - 0.08, y - 0.08, x_contact + 0.08, y + 0.08)
    rect(cell, "Metal1", x_contact - 0.15, y - 0.15, x_contact + 0.15, y + 0.15)
    return y


def strip_bars(cell, strips, even_to, odd_to, bar_height=0.4):
    """Join even strips to a bar below the device and odd strips to a bar above it.
    even_to and odd_to are (bar y, x left, x right); a bar's y is its edge nearest the device."""
    even = strips[0::2]
    odd = strips[1::2]
    y, left, right = even_to
    for box in even:
        rect(cell, "Metal1", box.left, y, box.right, box.bottom + 0.1)
    rect(cell, "Metal1", min(left, even[0].left), y - bar_height, max(right, even[-1].right), y)
    y, left, right = odd_to
    for box in odd:
        rect(cell, "Metal1", box.left, box.top - 0.1, box.right, y)
    rect(cell, "Metal1", min(left, odd[0].left), y, max(right, odd[-1].right), y + bar_height)


def rotated_bleed(cell, x_left_contact, y):
    """A 10 kohm rppd bleed lying along x: returns (left contact, right contact)."""
    # R90 turns the PCell's lower contact to the right end
    device = Device(cell, "rppd", x_left_contact + 20.43, y, rotation=1, w="0.5u", l="20u")
    contacts = [box for box in device.boxes("Metal1")]
    return contacts[0], contacts[-1]


# floorplan of one stage, outer edge at x = 0 and the channel beyond x = STAGE_WIDTH
STAGE_WIDTH = 69.0
CHANNEL = 12.0
CENTRE = STAGE_WIDTH + CHANNEL / 2
SWITCH_X = 21.0
P_UNIT_X = 3.6
N_UNIT_X = 49.6
P_SPINE = (0.0, 1.64)
N_SPINE = (67.26, 68.9)
BAND_LINE = [-2.0 - 1.0 * bit for bit in range(BITS)]
VRING_LINE = -7.2
ITUNE_LINE = -8.2
BOTTOM_VSS = (-11.5, -9.2)


def band_rows(bit):
    return max(1, (2 ** bit + 3) // 4)


def band_heights():
    return [max(10.0, band_rows(bit) * PITCH + 1.0) for bit in range(BITS)]


def cap_block(cell):
    """Band units, switches, bleeds and fixed caps of one stage: returns the block's top and the fixed caps' y."""
    y = 0.0
    for bit, height in enumerate(band_heights()):
        band(cell, bit, y, height)
        y += height

    # fixed caps
    y_fixed = y + 0.9
    for x_origin, spine_edge in ((P_UNIT_X, P_SPINE[0]), (STAGE_WIDTH - 3.14 - 12.6, N_SPINE[1])):
        Device(cell, "cmim", x_origin, y_fixed, **FIXED)
        rect(cell, "TopMetal1", spine_edge, y_fixed + 4.5, x_origin + 6.0, y_fixed + 7.5)
    top = y_fixed + 12.6 + 0.3

    # switch column ground spine, down to the bottom strap
    rect(cell, "Metal1", SWITCH_X + 0.3, BOTTOM_VSS[0] + 0.5, SWITCH_X + 1.5, top + 3.0)
    rect(cell, "Metal2", SWITCH_X + 0.3, BOTTOM_VSS[0] + 0.5, SWITCH_X + 1.5, top + 3.0)
    for y_spine in (sum(band_heights()) * fraction for fraction in (0.1, 0.3, 0.5, 0.7, 0.9)):
        via(cell, SWITCH_X + 0.9, y_spine, "Metal1", "Metal2")
    via(cell, SWITCH_X + 0.9, (BOTTOM_VSS[0] + BOTTOM_VSS[1]) / 2, "Metal2", "Metal3")
    return top, y_fixed


def band(cell, bit, y_band, height):
    count = 2 ** bit
    sy = y_band + 3.2
    xs = SWITCH_X

    # unit caps, P side filled from its spine, N side from its own
    p_units, n_units = [], []
    for unit in range(count):
        row, column = divmod(unit, 4)
        oy = y_band + 0.9 + PITCH * row
        p_units.append((P_UNIT_X + PITCH * column, oy))
        n_units.append((N_UNIT_X + PITCH * (3 - column), oy))
    for (px, oy), (nx, _) in zip(p_units, n_units):
        Device(cell, "cmim", px, oy, **UNIT)
        Device(cell, "cmim", nx, oy, **UNIT)

    # top plates to the node spines
    for row in range(band_rows(bit)):
        oy = y_band + 0.9 + PITCH * row
        in_row = [x for x, y in p_units if y == oy]
        hwire(cell, "TopMetal1", oy + 1.38, P_SPINE[0], max(in_row) + 2.64, 1.64)
        in_row = [x for x, y in n_units if y == oy]
        hwire(cell, "TopMetal1", oy + 1.38, min(in_row) + 0.12, N_SPINE[1], 1.64)

    # bottom plates of the bit, joined and strapped to the switch
    p_right = max(x for x, _ in p_units) + 3.36
    top_plate = max(y for _, y in p_units) + 3.36
    rect(cell, "Metal5", P_UNIT_X - 0.6, y_band + 0.3, p_right, top_plate)
    rect(cell, "Metal5", p_right - 1.0, sy - 1.6, xs + 3.0, sy - 0.6)
    n_left = min(x for x, _ in n_units) - 0.6
    rect(cell, "Metal5", n_left, y_band + 0.3, N_UNIT_X + PITCH * 3 + 3.36, top_plate)
    rect(cell, "Metal5", xs + 25.45, sy + 4.4, n_left + 1.0, sy + 5.4)
    rect(cell, "Metal5", n_left, min(top_plate, sy + 4.4), n_left + 1.0, sy + 5.4)

    # band switch between the plates
    x_gate = xs + 4.0 + 0.9 * bit
    sx = x_gate + 0.6
    switch = Device(cell, "nmos", sx, sy, w=f"{7.4 * count:.1f}u", l="0.13u", ng=2 * count)
    strips = mos_strips(switch)
    strip_bars(cell, strips, (sy - 0.9, xs + 2.25, xs + 23.0), (sy + 4.7, xs + 22.4, xs + 26.2))
    via(cell, xs + 2.6, sy - 1.1, "Metal1", "Metal5")
    via(cell, xs + 25.8, sy + 4.9, "Metal1", "Metal5")
    y_gate = gate_bar(cell, switch, x_gate, sy + 3.88, 0.3)
    via(cell, x_gate, y_gate, "Metal1", "Metal4")
    vwire(cell, "Metal4", x_gate, BAND_LINE[bit] - 0.3, y_gate, 0.5)
    via(cell, x_gate, BAND_LINE[bit], "Metal3", "Metal4")

    # bleeds to the ground spine
    left, right = rotated_bleed(cell, xs + 2.0, sy - 2.5)
    rect(cell, "Metal1", xs + 1.4, left.bottom + 0.08, left.right, left.top - 0.08)
    rect(cell, "Metal1", right.left, right.bottom, right.right, sy - 1.1)
    left, right = rotated_bleed(cell, xs + 2.0, sy + 5.8)
    rect(cell, "Metal1", xs + 1.4, left.bottom + 0.08, left.right, left.top - 0.08)
    rect(cell, "Metal1", right.left, sy + 4.9, right.right, right.top)

    # substrate ties
    Device(cell, "ptap1", xs + 0.4, sy + 1.3, w="1u", l="1u")
    if bit == BITS - 1:
        Device(cell, "ptap1", xs + 15.0, sy + 7.5, w="1u", l="1u")
        rect(cell, "Metal1", xs + 1.4, sy + 7.8, xs + 15.5, sy + 8.2)


def core(cell, y_cap_top):
    """Loads, ring pairs, tails and the fine-tune copy of one stage: returns the y of its lines and straps."""
    rows = {}
    y_vss = y_cap_top + 1.0
    rows["vss"] = y_vss + 1.5
    rect(cell, "Metal3", -2.0, y_vss, CENTRE, y_vss + 3.0)
    via(cell, SWITCH_X + 0.9, y_vss + 0.5, "Metal2", "Metal3")

    # tail row: cross tail, main tail, fine-tune copy
    y_t = y_vss + 4.0
    y_q = y_t + 2.84 + 0.61 + 0.4 + 3.33
    r12 = Device(cell, "rppd", 22.0, y_t, w="12u", l="2.73u")
    r6 = Device(cell, "rppd", 43.6, y_t, w="12.6u", l="2.84u")
    q12 = Device(cell, "npn13G2", 20.5, y_q, Nx=10)
    q9 = Device(cell, "npn13G2", 44.35, y_q, Nx=6)
    y_r = y_q + 3.78 + 0.61 + 0.5
    r11 = Device(cell, "rppd", 27.6, y_r, w="4u", l="1.41u")
    r5 = Device(cell, "rppd", 47.5, y_r, w="4u", l="1.41u")

    # tail resistors to ground
    for resistor in (r12, r6):
        bottom, top = resistor.boxes("Metal1")
        rect(cell, "Metal1", bottom.left, y_vss + 1.0, bottom.right, bottom.top)
        vias(cell, bottom.left, bottom.right, y_vss + 1.5, "Metal1", "Metal3")

    # emitter resistors up to the tail emitters
    for resistor, transistor, (x1, x2) in ((r12, q12, (23.0, 33.0)), (r6, q9, (45.0, 53.0))):
        bottom, top = resistor.boxes("Metal1")
        vias(cell, top.left + 0.5, top.right - 0.5, top.center().y, "Metal1", "Metal2")
        collector, base, emitter = terminals(transistor)
        rect(cell, "Metal2", x1, top.bottom, x2, emitter.center().y)

    # tail collectors through the Vce relief resistors
    for resistor, transistor in ((r11, q12), (r5, q9)):
        bottom, top = resistor.boxes("Metal1")
        collector, base, emitter = terminals(transistor)
        rect(cell, "Metal1", bottom.left + 0.5, collector.top - 0.1, bottom.right - 0.5, bottom.top)

    # tail bases on the ring bias line
    rows["vring"] = y_q - 2.0
    hwire(cell, "Metal3", rows["vring"], 17.0, CENTRE, 0.8)
    for transistor, x in ((q12, 37.4), (q9, 44.0)):
        collector, base, emitter = terminals(transistor)
        rect(cell, "Metal1", x - 0.3, rows["vring"] - 0.3, x + 0.3, base.top)
        via(cell, x, rows["vring"], "Metal1", "Metal3")

    # fine-tune copy into the cross tail's emitter
    y_pm = y_q - 6.1
    xm2 = Device(cell, "pmosHV", 2.5, y_pm, w="75u", l="0.5u", ng=15)
    rect(cell, "NWell", -0.3, y_pm - 0.62, 2.2, y_pm + 5.62)
    Device(cell, "ntap1", 0.0, y_pm + 1.0, w="1u", l="1u")
    strips = mos_strips(xm2)
    strip_bars(cell, strips, (y_pm - 0.9, 0.0, 14.0), (y_pm + 5.9, 3.0, 17.0))
    rect(cell, "Metal1", 0.08, y_pm - 1.1, 0.92, y_pm + 1.5)
    via(cell, 16.7, y_q, "Metal1", "Metal2")
    collector, base, emitter = terminals(q12)
    hwire(cell, "Metal2", y_q, 16.3, emitter.left + 0.5, 1.0)
    rows["itune"] = gate_bar(cell, xm2, 2.0, y_pm + 5.18, 0.3)
    via(cell, 2.0, rows["itune"], "Metal1", "Metal3")
    hwire(cell, "Metal3", rows["itune"], 1.6, CENTRE, 0.6)
    rows["pmos_vcc"] = y_pm - 1.1

    # ring pairs: cross pair outside, main pair by the channel
    y_h = y_r + 1.41 + 0.61 + 0.4 + 3.0 + 3.33
    q3 = Device(cell, "npn13G2", 20.5, y_h, Nx=4)
    q4 = Device(cell, "npn13G2", 33.25, y_h, Nx=4)
    q1 = Device(cell, "npn13G2", 46.0, y_h, Nx=4)
    q2 = Device(cell, "npn13G2", 58.75, y_h, Nx=4)
    rows["pairs"] = y_h
    rows["b1"] = y_h - 4.3
    rows["b2"] = y_h - 5.5
    rows["n"] = y_h + 4.6
    rows["p"] = y_h + 7.5

    # emitters of each pair joined and taken down to their tail
    for left, right, resistor in ((q3, q4, r11), (q1, q2, r5)):
        emitter_left = terminals(left)[2]
        emitter_right = terminals(right)[2]
        rect(cell, "Metal2", emitter_left.right - 0.5, emitter_left.bottom, emitter_right.left + 0.5, emitter_left.top)
        bottom, top = resistor.boxes("Metal1")
        vias(cell, top.left + 0.5, top.right - 0.5, top.center().y, "Metal1", "Metal2")
        rect(cell, "Metal2", top.left + 0.5, top.bottom, top.right - 0.5, emitter_left.center().y)

    # collectors up to the node lines
    for transistor, x, node in ((q3, 23.0, "n"), (q4, 36.0, "p"), (q1, 48.5, "n"), (q2, 61.5, "p")):
        collector = terminals(transistor)[0]
        rect(cell, "Metal1", x - 0.5, collector.bottom, x + 0.5, rows[node] + 0.3)
        via(cell, x, rows[node], "Metal1", "Metal3")

    # cross pair bases on the node lines, main pair bases from the other stage
    for transistor, x, node in ((q3, 20.0, "p"), (q4, 39.4, "n")):
        base = terminals(transistor)[1]
        rect(cell, "Metal1", x - 0.3, y_h - 2.3, x + 0.3, base.top)
        via(cell, x, y_h - 2.0, "Metal1", "Metal4")
        vwire(cell, "Metal4", x, y_h - 2.3, rows[node] + 0.3, 0.6)
        via(cell, x, rows[node], "Metal3", "Metal4")
    for transistor, x, line in ((q1, 45.4, "b1"), (q2, 64.9, "b2")):
        base = terminals(transistor)[1]
        rect(cell, "Metal1", x - 0.3, rows[line] - 0.3, x + 0.3, base.top)
        via(cell, x, rows[line], "Metal1", "Metal3")

    # loads
    y_l = rows["p"] + 1.5
    r2 = Device(cell, "rppd", 19.0, y_l, w="8u", l="1.39u")
    r1 = Device(cell, "rppd", 32.0, y_l, w="8u", l="1.39u")
    y_vcc = y_l + 1.39 + 1.0
    rows["vcc"] = y_vcc + 1.5
    rect(cell, "Metal3", -2.0, y_vcc, CENTRE, y_vcc + 3.0)
    for resistor, x, node in ((r2, 23.0, "n"), (r1, 36.0, "p")):
        bottom, top = resistor.boxes("Metal1")
        rect(cell, "Metal1", x - 0.5, rows[node] - 0.3, x + 0.5, bottom.top)
        rect(cell, "Metal1", top.left, top.bottom, top.right, rows["vcc"] + 0.4)
        vias(cell, top.left, top.right, rows["vcc"], "Metal1", "Metal3")

    # node lines, spines and the stubs into the channel
    hwire(cell, "Metal3", rows["p"], P_SPINE[0] + 0.3, STAGE_WIDTH + 1.3, 0.5)
    hwire(cell, "Metal3", rows["n"], 22.5, STAGE_WIDTH + 2.3, 0.5)
    hwire(cell, "Metal3", rows["b1"], 45.0, STAGE_WIDTH + 3.3, 0.8)
    hwire(cell, "Metal3", rows["b2"], 64.5, STAGE_WIDTH + 4.3, 0.8)
    for offset, line in ((1.0, "p"), (2.0, "n"), (3.0, "b1"), (4.0, "b2")):
        via(cell, STAGE_WIDTH + offset, rows[line], "Metal3", "Metal4")
    rect(cell, "TopMetal1", P_SPINE[0], 0.9, P_SPINE[1], rows["p"] + 0.82)
    via(cell, sum(P_SPINE) / 2, rows["p"], "Metal3", "TopMetal1")
    rect(cell, "TopMetal1", N_SPINE[0], 0.9, N_SPINE[1], rows["n"] + 0.82)
    via(cell, sum(N_SPINE) / 2, rows["n"], "Metal3", "TopMetal1")

    # supply to the fine-tune copy
    for x in (6.0, 10.0):
        via(cell, x, rows["pmos_vcc"], "Metal1", "Metal4")
        vwire(cell, "Metal4", x, rows["pmos_vcc"] - 0.3, rows["vcc"] + 0.3, 1.0)
        via(cell, x, rows["vcc"], "Metal3", "Metal4")
    return rows


def stage():
    """One delay stage with its band caps, drawn as stage I; stage Q is its mirror image."""
    cell = layout.create_cell("vco_stage")
    cap_top, y_fixed = cap_block(cell)
    rows = core(cell, cap_top)

    # fixed cap bottom plates to the ground strap
    for x1, x2 in ((P_UNIT_X + 0.4, P_UNIT_X + 11.6), (STAGE_WIDTH - 3.14 - 12.2, STAGE_WIDTH - 3.14 - 1.0)):
        rect(cell, "Metal5", x1, y_fixed + 11.0, x2, rows["vss"] + 1.0)
        vias(cell, x1, x2, rows["vss"], "Metal3", "Metal5")

    # band lines under the block, each joined to its switch gates
    for y in BAND_LINE:
        hwire(cell, "Metal3", y, -2.0, CENTRE, 0.5)
    rect(cell, "Metal3", -2.0, BOTTOM_VSS[0], CENTRE, BOTTOM_VSS[1])
    return cell, rows


def mirror(x):
    return 2 * CENTRE - x


top = layout.create_cell("vco_core")
stage_cell, rows = stage()
top.insert(pya.CellInstArray(stage_cell.cell_index(), pya.Trans(0, False, 0, 0)))
top.insert(pya.CellInstArray(stage_cell.cell_index(), pya.Trans(2, True, dbu(2 * CENTRE), 0)))

# ring nodes across the channel
# Each node leaves its stage on its own line and drops onto the other stage's base line
# through one crossing track, so every node carries one crossing of equal length.
tracks = {"ip": rows["pairs"] + 3.0, "qp": rows["pairs"] + 1.6, "in": rows["pairs"] + 0.2, "qn": rows["pairs"] - 1.2}
routes = (
    ("ip", STAGE_WIDTH + 1.0, rows["p"], mirror(STAGE_WIDTH + 3.0), rows["b1"]),
    ("in", STAGE_WIDTH + 2.0, rows["n"], mirror(STAGE_WIDTH + 4.0), rows["b2"]),
    ("qp", mirror(STAGE_WIDTH + 1.0), rows["p"], STAGE_WIDTH + 4.0, rows["b2"]),
    ("qn", mirror(STAGE_WIDTH + 2.0), rows["n"], STAGE_WIDTH + 3.0, rows["b1"]),
)
for node, x_from, y_from, x_to, y_to in routes:
    y = tracks[node]
    vwire(top, "Metal4", x_from, y - 0.3, y_from + 0.3, 0.5)
    vwire(top, "Metal4", x_to, y_to - 0.3, y + 0.3, 0.5)
    hwire(top, "Metal3", y, min(x_from, x_to) - 0.35, max(x_from, x_to) + 0.35, 0.6)
    via(top, x_from, y, "Metal3", "Metal4")
    via(top, x_to, y, "Metal3", "Metal4")

# ring bias and fine-tune lines down the channel
X_VRING = CENTRE - 0.7
X_ITUNE = CENTRE + 0.7
for x, y_line, y_bottom in ((X_VRING, rows["vring"], VRING_LINE), (X_ITUNE, rows["itune"], ITUNE_LINE)):
    via(top, x, y_line, "Metal3", "Metal4")
    via(top, x, y_bottom, "Metal3", "Metal4")
    vwire(top, "Metal4", x, y_bottom - 0.3, y_line + 0.3, 0.6)
vwire(top, "Metal4", X_ITUNE, rows["itune"], rows["vcc"] + 1.5, 0.6)

# ring bias filter cap under the block, its plate taken out beside the cap
cap_x = CENTRE - 17.5
cap_y = BOTTOM_VSS[0] - 0.5 - 0.6 - 35.0
Device(top, "cmim", cap_x, cap_y, w="35u", l="35u")
rect(top, "Metal5", cap_x + 2.5, BOTTOM_VSS[0] - 1.0, cap_x + 32.5, BOTTOM_VSS[1] - 0.6)
vias(top, cap_x + 2.5, cap_x + 32.5, (BOTTOM_VSS[0] + BOTTOM_VSS[1]) / 2, "Metal3", "Metal5")
X_PLATE = cap_x + 38.7
Y_PLATE = cap_y + 17.5
rect(top, "TopMetal1", cap_x + 30.0, Y_PLATE - 1.5, X_PLATE + 1.3, Y_PLATE + 1.5)
via(top, X_PLATE, Y_PLATE, "Metal3", "TopMetal1")
vwire(top, "Metal4", X_PLATE, Y_PLATE - 0.3, VRING_LINE + 0.3, 0.6)
via(top, X_PLATE, VRING_LINE, "Metal3", "Metal4")

# vbias through the 270 ohm into vring
r9 = Device(top, "rppd", X_PLATE + 2.8, Y_PLATE + 6.0, w="4u", l="3.9u")
bottom, upper = r9.boxes("Metal1")
rect(top, "Metal1", upper.left + 1.0, upper.bottom, upper.left + 2.0, Y_PLATE + 12.0)
via(top, upper.left + 1.5, Y_PLATE + 11.7, "Metal1", "Metal4")
hwire(top, "Metal4", Y_PLATE + 11.7, X_PLATE - 0.3, upper.left + 1.85, 0.6)
rect(top, "Metal1", bottom.left, bottom.top, bottom.right, bottom.bottom - 1.5)
label(top, "Metal1", "vbias", bottom.center().x, bottom.bottom - 1.0)

# hold current: itune through 10 kohm into one unit, 10 kohm to ground
X_HOLD = cap_x - 7.0
r15 = Device(top, "rppd", X_HOLD - 0.5, cap_y - 3.4, w="1u", l="38u")
r10 = Device(top, "rppd", X_HOLD + 3.5, cap_y - 3.4, w="1u", l="38u")
q11 = Device(top, "npn13G2", X_HOLD, cap_y - 3.4 - 0.61 - 0.5 - 3.78, Nx=1)
collector, base, emitter = terminals(q11)
bottom, upper = r15.boxes("Metal1")
rect(top, "Metal1", X_HOLD - 0.4, collector.top - 0.1, X_HOLD + 0.4, bottom.top)
rect(top, "Metal1", X_HOLD - 0.4, upper.bottom, X_HOLD + 0.4, upper.top + 0.6)
via(top, X_HOLD, upper.top + 0.4, "Metal1", "Metal4")
vwire(top, "Metal4", X_HOLD, upper.top + 0.1, ITUNE_LINE + 0.3, 0.6)
via(top, X_HOLD, ITUNE_LINE, "Metal3", "Metal4")
hwire(top, "Metal3", ITUNE_LINE, X_HOLD - 0.4, X_ITUNE + 0.4, 0.6)
bottom, upper = r10.boxes("Metal1")
rect(top, "Metal1", upper.left + 0.1, upper.bottom, upper.right - 0.1, BOTTOM_VSS[1] - 0.3)
via(top, upper.center().x, (BOTTOM_VSS[0] + BOTTOM_VSS[1]) / 2, "Metal1", "Metal3")
via(top, bottom.center().x, bottom.center().y, "Metal1", "Metal2")
rect(top, "Metal2", bottom.center().x - 0.35, emitter.center().y - 0.4, bottom.center().x + 0.35, bottom.center().y)
rect(top, "Metal2", emitter.right - 0.3, emitter.center().y - 0.4, bottom.center().x + 0.35, emitter.center().y + 0.4)
X_HOLD_BASE = X_HOLD - 3.5
rect(top, "Metal1", X_HOLD - 0.3, base.top, X_HOLD + 0.3, base.bottom - 0.8)
hwire(top, "Metal1", base.bottom - 0.8, X_HOLD_BASE - 0.35, X_HOLD + 0.3, 0.6)
via(top, X_HOLD_BASE, base.bottom - 0.8, "Metal1", "Metal4")
vwire(top, "Metal4", X_HOLD_BASE, base.bottom - 1.1, VRING_LINE + 0.3, 0.6)
via(top, X_HOLD_BASE, VRING_LINE, "Metal3", "Metal4")
hwire(top, "Metal3", VRING_LINE, X_HOLD_BASE - 0.4, X_PLATE + 0.4, 0.6)

# fine-tune diode over the supply strap
x0 = X_ITUNE - 3.3
y0 = rows["vcc"] + 1.5 + 2.0
xm1 = Device(top, "pmosHV", x0, y0, w="15u", l="0.5u", ng=3)
strip_bars(top, mos_strips(xm1), (y0 - 0.9, x0 - 2.4, x0 + 2.6), (y0 + 5.9, x0 - 0.5, X_ITUNE + 0.35))
rect(top, "Metal1", x0, rows["vcc"] + 0.6, x0 + 2.6, y0 - 1.0)
for x in (x0 + 0.6, x0 + 2.0):
    via(top, x, rows["vcc"] + 0.9, "Metal1", "Metal3")
rect(top, "NWell", x0 - 2.7, y0 - 0.62, x0, y0 + 5.62)
Device(top, "ntap1", x0 - 2.4, y0 + 1.0, w="1u", l="1u")
rect(top, "Metal1", x0 - 2.32, y0 - 1.1, x0 - 1.48, y0 + 1.5)
y_gate = gate_bar(top, xm1, x0 - 0.35, y0 + 5.18, 0.3)
rect(top, "Metal1", x0 - 0.5, y_gate - 0.15, x0 - 0.2, y0 + 6.0)
via(top, X_ITUNE, y0 + 6.25, "Metal1", "Metal4")
rect(top, "Metal4", X_ITUNE - 0.3, rows["vcc"] + 1.2, X_ITUNE + 0.3, y0 + 6.4)
label(top, "Metal1", "itune", x0 + 1.5, y0 + 6.1, 0.6, 0.3)

# ports
for name, x in (("ip", sum(P_SPINE) / 2), ("in", sum(N_SPINE) / 2), ("qp", mirror(sum(P_SPINE) / 2)),
                ("qn", mirror(sum(N_SPINE) / 2))):
    label(top, "TopMetal1", name, x, rows["vss"], 1.6, 1.6)
for bit, y in enumerate(BAND_LINE):
    label(top, "Metal3", f"band{bit}", -1.5, y, 0.8, 0.4)
label(top, "Metal3", "vcc", -1.0, rows["vcc"], 1.6, 1.6)
label(top, "Metal3", "vss", -1.0, rows["vss"], 1.6, 1.6)
rect(top, "Metal3", -2.0, BOTTOM_VSS[0] - 3.0, 0.0, BOTTOM_VSS[0] - 1.0)
label(top, "Metal3", "vdd", -1.0, BOTTOM_VSS[0] - 2.0, 1.6, 1.6)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
