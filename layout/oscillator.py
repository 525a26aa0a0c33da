# Oscillator layout
#
# Run with: klayout -zz -r layout/oscillator.py, with KLAYOUT_PATH set to the kit's
# libs.tech/klayout and KLAYOUT_HOME set to an empty folder, so that SG13_dev loads.
# It writes build/layout/oscillator.gds and the picture doc/oscillator_layout.png.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
GDS = os.path.join(ROOT, "build/layout/oscillator.gds")
PICTURE = os.path.join(ROOT, "doc/oscillator_layout.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("oscillator")
cache = {}


def layer(spec):
    return layout.layer(*spec)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(LAYERS[name])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vwire(name, x, y0, y1, width):
    box(name, x - width / 2, y0, x + width / 2, y1)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
    return cache[key]


def place(cell, x, y, mirror=False):
    trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via(x, y, bottom, upper, columns=1, rows=1):
    """Via stack from one metal up to another, centred on (x, y)."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high):
        place(pcell("via_stack", b_layer=METALS[level], t_layer=METALS[level + 1],
                    vn_columns=columns, vn_rows=rows), x, y)
    # pad the metals in between to their minimum area
    half_x = max(0.2, 0.205 * columns + 0.05)
    half_y = max(0.2, 0.205 * rows + 0.05)
    for level in range(low + 1, min(high, 4) + 1):
        if level < high:
            box(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)


def port(name, metal, x0, y0, x1, y1):
    box(metal, x0, y0, x1, y1)
    top.shapes(layer(PIN[metal])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    top.shapes(layer(TEXT[metal])).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))


# kit's fixed single-emitter HBT
def load_hbt():
    library = pya.Layout()
    library.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(library.cell("npn13G2"))
    return cell


HBT = load_hbt()
HBT_PITCH_X = 6.7
HBT_PITCH_Y = 7.11
HBT_BASE_Y = -1.14
HBT_COLLECTOR_Y = 1.13


def hbt_row(x_inner, y, count, side):
    """A row of HBTs away from the axis on one side, mirrored on the left; returns their centres."""
    centres = [side * (abs(x_inner) + k * HBT_PITCH_X) for k in range(count)]
    for x in centres:
        place(HBT, x, y, mirror=side < 0)
    return centres


# MOS with its gates joined on a poly bar below the channel
class Mos:
    def __init__(self, kind, x, y, w, l, ng):
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(self.cell, x, y)
        self.x, self.y, self.height = x, y, w / ng
        self.strips = sorted({
            round(x + (shape.bbox().left + shape.bbox().right) / 2000, 3)
            for shape in self.cell.shapes(layer(LAYERS["Metal1"])).each()})
        gates = sorted(shape.bbox() for shape in self.cell.shapes(layer(LAYERS["GatPoly"])).each())
        self.gates = [(x + g.left / 1000, x + g.right / 1000) for g in gates]
        self.gate_y = y - 0.38

    def gate_bar(self, first=0, last=None):
        gates = self.gates[first:last]
        box("GatPoly", min(gates[0][0], sum(gates[0]) / 2 - 0.15), self.y - 0.58,
            max(gates[-1][1], sum(gates[-1]) / 2 + 0.15), self.y - 0.18)
        for x0, x1 in gates:
            centre = (x0 + x1) / 2
            box("Cont", centre - 0.08, self.y - 0.46, centre + 0.08, self.y - 0.30)
        left = (gates[0][0] + gates[0][1]) / 2 - 0.13
        right = (gates[-1][0] + gates[-1][1]) / 2 + 0.13
        box("Metal1", left, self.y - 0.51, right, self.y - 0.25)

    def bus(self, strips, fraction, metal="Metal2", width=0.6, extend=(0, 0)):
        """Metal bus across the given strips at a height fraction of the channel."""
        y = self.y + fraction * self.height
        xs = [self.strips[k] for k in strips]
        for x in xs:
            via(x, y, "Metal1", metal, 1, 2)
        hwire(metal, min(xs) - 0.15 - extend[0], max(xs) + 0.15 + extend[1], y, width)
        return y


def cmim(x, y, size):
    """MIM capacitor centred on (x, y); returns its half-width over Metal5."""
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x - size / 2, y - size / 2)
    return size / 2 + 0.6


def top_plate(x, y, size, to_x, to_y):
    """Strap a MIM top plate on TopMetal1 to a landing at (to_x, to_y) down to Metal5."""
    inner = size / 2 - 1.0
    if abs(to_x - x) > abs(to_y - y):
        hwire("TopMetal1", x + (inner if to_x > x else -inner), to_x + (0.82 if to_x > x else -0.82),
              to_y, 1.64)
    else:
        vwire("TopMetal1", to_x, y + (inner if to_y > y else -inner), to_y + (0.82 if to_y > y else -0.82),
              1.64)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), to_x, to_y)


def resistor(kind, x, y, w, l):
    """Poly resistor with its body upright from (x, y); returns the two terminal centres."""
    place(pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


# cell edges
EDGE_X = 67.0
TOP = 18.0
BOTTOM = -134.0

# core pair
for side in (-1, 1):
    hbt_row(10.35, 0, 4, side)
    hwire("Metal1", side * 5.7, side * 34.8, HBT_COLLECTOR_Y, 0.24)
    hwire("Metal1", side * 9.375, side * 35.0, HBT_BASE_Y, 0.24)
    box("Metal2", side * 8.2, -0.78, side * 31.2, 0.77)

# tank lines
for side, name in ((-1, "ta"), (1, "tb")):
    via(side * 6.0, HBT_COLLECTOR_Y, "Metal1", "Metal3", 2, 1)
    vwire("Metal3", side * 6.0, HBT_COLLECTOR_Y - 0.3, TOP - 1.0, 1.0)
    port(name, "Metal3", side * 6.5, TOP - 1.0, side * 5.5, TOP)

# tank capacitor, top plate on ta
TANK_CAP = 6.8
half = cmim(0, 9.5, TANK_CAP)
top_plate(0, 9.5, TANK_CAP, -6.0, 9.5)
via(-6.0, 9.5, "Metal3", "Metal5", 2, 2)
hwire("Metal5", half - 0.1, 6.35, 9.5, 1.0)
via(6.0, 9.5, "Metal3", "Metal5", 2, 2)

# emitter switches on a shared tail
for side, clock in ((-1, "clka"), (1, "clkb")):
    switch = Mos("nmos", -6.19 if side < 0 else 1.81, -12.0, 40, 0.13, 8)
    switch.gate_bar()
    switch.bus(range(0, 9, 2), 0.2, width=0.6)
    switch.bus(range(1, 9, 2), 0.8, width=0.6, extend=(3.1, 0) if side < 0 else (0, 3.1))
    via(side * 4.0, switch.gate_y, "Metal1", "Metal4", 2, 1)
    hwire("Metal4", side * 3.5, side * (EDGE_X - 1.0), switch.gate_y, 0.6)
    port(clock, "Metal4", side * (EDGE_X - 1.0), switch.gate_y - 0.3, side * EDGE_X, switch.gate_y + 0.3)
hwire("Metal2", -6.2, 6.2, -11.0, 0.6)

# emitter lines down to the switches and the emitter capacitors
HOLD_Y = -15.0
for side in (-1, 1):
    vwire("Metal2", side * 8.6, HOLD_Y + 0.15, 0.77, 0.8)
    cmim(side * 15.0, -10.0, 9)
    top_plate(side * 15.0, -10.0, 9, side * 8.6, -10.0)
    via(side * 8.6, -10.0, "Metal2", "Metal5", 1, 1)

# coupling capacitors, top plate on the collectors at the row end
for side in (-1, 1):
    cmim(side * 27.0, -10.0, 8)
    box("TopMetal1", side * 28.0, -10.82, side * 34.82, -9.18)
    box("TopMetal1", side * 34.82, -10.82, side * 33.18, HBT_COLLECTOR_Y + 0.82)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1),
          side * 34.0, HBT_COLLECTOR_Y)
    via(side * 34.0, HBT_COLLECTOR_Y, "Metal1", "Metal5", 2, 1)

# base crossing: b1 on Metal3, b2 on Metal4
B1_Y, B2_Y = -18.0, -19.5
for side, line_y, metal in ((-1, B1_Y, "Metal3"), (1, B2_Y, "Metal4")):
    hwire("Metal1", side * 35.0, side * 36.3, HBT_BASE_Y, 0.24)
    via(side * 36.0, HBT_BASE_Y, "Metal1", "Metal3", 1, 2)
    vwire("Metal3", side * 36.0, line_y - 0.3, HBT_BASE_Y, 0.6)
    if metal == "Metal4":
        via(side * 36.0, line_y, "Metal3", "Metal4", 2, 1)
    hwire(metal, side * 36.3, -side * 27.3, line_y, 0.6)
    vwire("Metal5", -side * 27.0, -14.6, line_y - 0.3, 1.0)
    via(-side * 27.0, line_y, metal, "Metal5", 2, 1)

# base resistors from nbias
NBIAS_Y = -21.5
for side in (-1, 1):
    low, high = resistor("rppd", side * 38.0 - 0.25, -14.0, 0.5, 7.5)
    hwire("Metal1", side * 38.23, side * 35.8, high[1], 0.3)
    via(side * 36.0, high[1], "Metal1", "Metal3", 1, 2)
    vwire("Metal1", side * 38.0, NBIAS_Y - 0.3, low[1] + 0.15, 0.3)
    via(side * 38.0, NBIAS_Y, "Metal1", "Metal3", 1, 2)
hwire("Metal3", -47.45, 38.3, NBIAS_Y, 0.6)

# emitter holds below the switches, drains on the emitter lines, sources on the tail, gates on ibias
# The 0.15 um channel ends short of the poly bar that Mos draws, so each gate gets its own contact.
HOLD_LENGTH = 7.0
HOLD_GATE_Y = HOLD_Y - 0.75
hold = pcell("nmos", w="0.15u", l=f"{HOLD_LENGTH}u", ng="1")
for side in (-1, 1):
    place(hold, side * 8.75, HOLD_Y, mirror=side > 0)
    gate_x = side * (8.75 - 0.37 - HOLD_LENGTH / 2)
    box("GatPoly", gate_x - 0.2, HOLD_Y - 0.6, gate_x + 0.2, HOLD_Y - 0.05)
    box("Cont", gate_x - 0.08, HOLD_Y - 0.53, gate_x + 0.08, HOLD_Y - 0.37)
    box("Metal1", gate_x - 0.13, HOLD_GATE_Y - 0.15, gate_x + 0.13, HOLD_Y - 0.3)
    box("Metal1", side * 8.45, HOLD_Y - 0.02, side * 8.75, HOLD_Y + 0.32)
    via(side * 8.6, HOLD_Y + 0.15, "Metal1", "Metal2", 1, 1)
hwire("Metal1", -1.24, 1.24, HOLD_Y + 0.15, 0.26)
via(0, HOLD_Y + 0.15, "Metal1", "Metal2", 1, 1)
hwire("Metal1", -gate_x - 0.13, gate_x + 0.13, HOLD_GATE_Y, 0.3)

# ground line on Metal5 under the emitter capacitors
VSS_Y = -24.5
hwire("Metal5", -22.0, 22.0, VSS_Y, 1.0)
for side in (-1, 1):
    vwire("Metal5", side * 15.0, VSS_Y, -14.0, 1.0)

# tail capacitor on the axis, the tail line passing under it
cmim(0, -37.0, 16)
top_plate(0, -37.0, 16, 0, -27.0)
via(0, -27.0, "Metal2", "Metal5", 1, 1)
for x in (-7.0, 7.0):
    vwire("Metal5", x, VSS_Y, -29.0, 1.0)
MIRROR_Y = -52.0
vwire("Metal2", 0, MIRROR_Y + 7.2, -11.0, 0.6)

# tail mirror: dummy, tail, reference, buffer reference, tail, dummy
# Every unit is one 10 um finger on its own diffusion, so that the tail, both references
# and the dummies see the same edges. Two single fingers cannot share a drain strip.
UNIT_PITCH = 2.76
ORDER = "DTTTTTTTRPTTTTTTTD"
left = -((len(ORDER) - 1) * UNIT_PITCH + 1.68) / 2
units = [Mos("nmos", left + k * UNIT_PITCH, MIRROR_Y, 10, 1, 1) for k in range(len(ORDER))]
strips = [x for unit in units for x in unit.strips]
gates = [gate for unit in units for gate in unit.gates]
mirror = units[0]
mirror.strips, mirror.gates = strips, gates
for first, last in ((0, 1), (1, len(gates) - 1), (len(gates) - 1, len(gates))):
    mirror.gate_bar(first, last)
for end, x in ((0, strips[0]), (1, strips[-1])):
    edge = (sum(gates[0]) / 2 + 0.13) if end == 0 else (sum(gates[-1]) / 2 - 0.13)
    box("Metal1", x - 0.08, MIRROR_Y - 0.51, edge, MIRROR_Y - 0.25)
    box("Metal1", x - 0.08, MIRROR_Y - 0.51, x + 0.08, MIRROR_Y + 0.2)
mirror.bus(range(0, len(strips), 2), 0.25)
drains = {name: [] for name in "DTRP"}
for k, name in enumerate(ORDER):
    drains[name].append(2 * k + 1)
for k in drains["D"]:
    mirror.bus([k - 1, k], 0.25)
mirror.bus(drains["T"], 0.75, metal="Metal3")
via(0, MIRROR_Y + 7.5, "Metal2", "Metal3", 1, 1)
reference_x = strips[drains["R"][0]]
buffer_reference_x = strips[drains["P"][0]]
via(reference_x, MIRROR_Y + 5.0, "Metal1", "Metal4", 1, 2)
via(reference_x, mirror.gate_y, "Metal1", "Metal4", 2, 1)
vwire("Metal4", reference_x, mirror.gate_y, MIRROR_Y + 5.0, 0.6)
hwire("Metal4", reference_x, 1.0 - EDGE_X, mirror.gate_y, 0.6)
port("ibias", "Metal4", -EDGE_X, mirror.gate_y - 0.3, 1.0 - EDGE_X, mirror.gate_y + 0.3)
via(buffer_reference_x, MIRROR_Y + 5.0, "Metal1", "Metal4", 1, 2)

# ibias up to the emitter hold gates beside the tail line, with a matching stub on the right
RISER_X = 1.6
hwire("Metal2", reference_x, -RISER_X, MIRROR_Y + 5.3, 0.6)
for x, bottom in ((-RISER_X, MIRROR_Y + 5.3), (RISER_X, MIRROR_Y + 8.0)):
    vwire("Metal2", x, bottom, HOLD_GATE_Y, 0.6)
    via(x, HOLD_GATE_Y, "Metal1", "Metal2", 1, 1)
PBIAS_Y = -46.2
vwire("Metal4", buffer_reference_x, MIRROR_Y + 5.0, PBIAS_Y, 0.6)

# substrate ties at the mirror's ends, and the ground straps up to the tail capacitor
for x, edge in ((strips[0] - 2.5, strips[0]), (strips[-1] + 1.5, strips[-1])):
    place(pcell("ptap1", w="1u", l="1u"), x, MIRROR_Y + 2.0)
    hwire("Metal1", min(x + 0.5, edge), max(x + 0.5, edge), MIRROR_Y + 2.5, 0.4)
for x in (-7.0, 7.0):
    vwire("Metal5", x, MIRROR_Y + 2.5, -44.0, 1.0)
    via(x, MIRROR_Y + 2.5, "Metal2", "Metal5", 2, 1)

# buffer input capacitors under the collector straps
for side in (-1, 1):
    cmim(side * 34.0, -30.0, 6.4)
    box("TopMetal1", side * 34.82, -30.0, side * 33.18, -10.0)

# buffer pair, two rows a side on a shared emitter strap
BUFFER_ROWS = (-60.0, -60.0 - HBT_PITCH_Y)
COLLECTOR_X, BASE_X = 33.0, 35.5
for y in BUFFER_ROWS:
    box("Metal2", -31.2, y - 0.78, 31.2, y + 0.77)
    for side in (-1, 1):
        hbt_row(10.35, y, 4, side)
        hwire("Metal1", side * 9.375, side * (COLLECTOR_X + 0.3), y + HBT_COLLECTOR_Y, 0.24)
        hwire("Metal1", side * 9.375, side * (BASE_X + 0.3), y + HBT_BASE_Y, 0.24)
        via(side * COLLECTOR_X, y + HBT_COLLECTOR_Y, "Metal1", "Metal3", 1, 1)
        via(side * BASE_X, y + HBT_BASE_Y, "Metal1", "Metal3", 1, 1)

# buffer bases up to the input capacitors
for side in (-1, 1):
    vwire("Metal3", side * BASE_X, BUFFER_ROWS[1] + HBT_BASE_Y - 0.3, -34.5, 0.6)
    vwire("Metal5", side * BASE_X, -34.8, -32.0, 1.0)
    via(side * BASE_X, -34.5, "Metal3", "Metal5", 1, 1)

# collector loads and output capacitors
OUTPUT_Y = -92.0
LOAD_Y = -63.1
for side in (-1, 1):
    vwire("Metal3", side * COLLECTOR_X, -71.5, BUFFER_ROWS[0] + HBT_COLLECTOR_Y + 0.3, 0.6)
    low, high = resistor("rppd", side * 44.0 - 4.0, LOAD_Y, 8, 3.4)
    via(side * COLLECTOR_X, low[1], "Metal3", "Metal4", 1, 1)
    hwire("Metal4", side * COLLECTOR_X, side * 44.0, low[1], 0.6)
    via(side * 44.0, low[1], "Metal1", "Metal4", 2, 1)
    via(side * 44.0, high[1], "Metal1", "Metal4", 2, 1)
    cmim(side * 21.5, OUTPUT_Y, 26)
    top_plate(side * 21.5, OUTPUT_Y, 26, side * COLLECTOR_X, -71.5)
    via(side * COLLECTOR_X, -71.5, "Metal3", "Metal5", 1, 1)
    vwire("Metal5", side * 26.0, BOTTOM + 1.0, OUTPUT_Y - 13.0, 2.0)
    port("bufn" if side < 0 else "bufp", "Metal5", side * 25.0, BOTTOM, side * 27.0, BOTTOM + 1.0)

# buffer tail switch and current source
switch = Mos("nmos", -2.19, -83.0, 80, 0.13, 8)
switch.gate_bar()
switch.bus(range(1, 9, 2), 0.85)
etail_y = switch.bus(range(0, 9, 2), 0.15)
vwire("Metal2", 0, -74.8, BUFFER_ROWS[0] + 0.5, 1.3)
box("Metal1", sum(switch.gates[-1]) / 2, switch.y - 0.51, 3.3, switch.y - 0.25)
via(3.0, switch.gate_y, "Metal1", "Metal3", 2, 1)
vwire("Metal3", 3.0, BOTTOM, switch.gate_y + 0.3, 0.6)
port("clk_int", "Metal3", 2.7, BOTTOM, 3.3, BOTTOM + 1.0)
SOURCE_Y = -126.0
sources = []
# An even finger count keeps sources at both ends, so the halves differ by two fingers.
# Their 10 um fingers match the diode on nbuf, whose finger width sets the mirror ratio.
for x, fingers in ((-1.5 - 24 * 0.78 - 0.3, 24), (1.5, 26)):
    source = Mos("nmos", x, SOURCE_Y, 10 * fingers, 0.4, fingers)
    sources.append(source)
    source.gate_bar()
    source.bus(range(1, fingers, 2), 0.75, extend=(0, 2.4) if x < 0 else (2.4, 0))
    source.bus(range(0, fingers + 1, 2), 0.25)
    outer = source.strips[0] - 1.65 if x < 0 else source.strips[-1] + 0.65
    place(pcell("ptap1", w="1u", l="1u"), outer, SOURCE_Y + 2.0)
    hwire("Metal1", outer + 0.5, source.strips[0 if x < 0 else -1], SOURCE_Y + 2.5, 0.4)
place(pcell("ptap1", w="1u", l="1u"), -0.5, SOURCE_Y + 2.0)
hwire("Metal1", sources[0].strips[-1], sources[1].strips[0], SOURCE_Y + 2.5, 0.4)
vwire("Metal2", 0, SOURCE_Y + 7.2, etail_y, 0.6)

# base bias: feed resistor, diode on its clamp, bleed and decoupling, one block a side
BIAS_Y = -4.5
NBB_Y = -43.5
for side in (-1, 1):
    centre = side * 52.0
    node_x = side * 39.5 if side > 0 else -47.15
    cmim(centre, NBIAS_Y, 20)
    top_plate(centre, NBIAS_Y, 20, side * 39.5, NBIAS_Y)
    via(side * 39.5, NBIAS_Y, "Metal3", "Metal5", 1, 1)
    via(side * 62.0, -31.0, "Metal3", "Metal5", 1, 1)
    hwire("Metal3", side * 62.0, side * 63.3, -31.0, 0.6)

    # diode, collector and base shorted on the node
    place(HBT, centre, BIAS_Y, mirror=side < 0)
    hwire("Metal1", centre, side * 47.45, BIAS_Y + HBT_COLLECTOR_Y, 0.24)
    hwire("Metal1", centre, side * 47.45, BIAS_Y + HBT_BASE_Y, 0.24)
    vwire("Metal1", side * 47.3, BIAS_Y + HBT_BASE_Y - 0.12, BIAS_Y + HBT_COLLECTOR_Y + 0.12, 0.3)
    via(side * 47.3, BIAS_Y, "Metal1", "Metal3", 1, 2)
    vwire("Metal3", side * 47.3, NBIAS_Y if side < 0 else BIAS_Y, BIAS_Y, 0.6)
    box("Metal2", centre - side * 0.745, BIAS_Y - 0.78, side * 59.5, BIAS_Y + 0.77)

    # feed resistor from the supply
    feed_length = 5.7 if side < 0 else 3.7
    low, high = resistor("rppd", side * 45.0 - 0.25, BIAS_Y + 2.7 - feed_length, 0.5, feed_length)
    vwire("Metal1", side * 45.0, low[1], BIAS_Y + HBT_COLLECTOR_Y + 0.12, 0.3)
    hwire("Metal1", side * 45.0, side * 47.3, BIAS_Y + HBT_COLLECTOR_Y, 0.24)
    via(side * 45.0, high[1] + 0.2, "Metal1", "Metal5", 1, 1)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1),
          side * 45.0, high[1] + 0.2)
    vwire("TopMetal1", side * 45.0, high[1] - 0.6, TOP - 2.0, 1.64)

    # clamp diode under the emitter
    clamp_width, clamp_fingers = (20, 4) if side < 0 else (10, 2)
    clamp_x = -62.0 if side < 0 else 62.0 - (3.06 if clamp_fingers == 2 else 5.82)
    clamp = Mos("nmos", clamp_x, BIAS_Y - 11.0, clamp_width, 1, clamp_fingers)
    clamp.gate_bar()
    drain_y = clamp.bus(range(1, len(clamp.strips), 2), 0.75)
    source_y = clamp.bus(range(0, len(clamp.strips), 2), 0.25, extend=(1.5, 0) if side < 0 else (0, 1.5))
    riser = side * 59.0
    vwire("Metal2", riser, drain_y, BIAS_Y, 0.6)
    via(clamp.strips[1], clamp.gate_y, "Metal1", "Metal3", 1, 1)
    vwire("Metal3", clamp.strips[1], clamp.gate_y, drain_y, 0.6)
    via(clamp.strips[1], drain_y, "Metal2", "Metal3", 1, 1)
    hwire("Metal2", riser, clamp.strips[1], drain_y, 0.6)
    via(side * 63.0, source_y, "Metal2", "Metal3", 1, 1)

    # bleed to ground
    low, high = resistor("rhigh", side * 42.0 - 0.25, BIAS_Y - 7.0, 0.5, 20)
    via(side * 42.0, high[1], "Metal1", "Metal2", 1, 1)
    hwire("Metal2", side * 42.0, side * 58.5, high[1], 0.6)
    vwire("Metal2", side * 58.5, BIAS_Y, high[1], 0.6)
    vwire("Metal1", side * 42.0, BIAS_Y - 12.5, low[1], 0.3)
    hwire("Metal1", side * 42.0, clamp.strips[0 if side > 0 else -1], BIAS_Y - 12.5, 0.3)
    vwire("Metal1", clamp.strips[0 if side > 0 else -1], BIAS_Y - 12.65, clamp.y + 0.2, 0.16)

hwire("Metal3", 39.5, 47.3, BIAS_Y, 0.6)

# buffer base resistors from nbb
vwire("Metal3", 39.5, NBB_Y, BIAS_Y, 0.6)
via(39.5, NBB_Y, "Metal3", "Metal4", 1, 1)
hwire("Metal4", -38.8, 39.8, NBB_Y, 0.6)
for side in (-1, 1):
    low, high = resistor("rppd", side * 38.5 - 0.25, -42.0, 0.5, 3.5)
    hwire("Metal1", side * 38.5, side * BASE_X, high[1], 0.3)
    via(side * BASE_X, high[1], "Metal1", "Metal3", 1, 1)
    vwire("Metal1", side * 38.5, NBB_Y, low[1], 0.3)
    via(side * 38.5, NBB_Y, "Metal1", "Metal4", 1, 1)

# buffer tail bias: PMOS mirror from pbias, diode on nbuf, decoupling
PMOS_Y = -54.0
reference = Mos("pmos", 42.0, PMOS_Y, 20, 1, 2)
output = Mos("pmos", 46.0, PMOS_Y, 30, 1, 3)
reference.gate_bar()
output.gate_bar()
hwire("Metal1", reference.strips[1], output.strips[1], reference.gate_y, 0.26)
supply_y = reference.bus(range(0, 3, 2), 0.25, extend=(0, 1.5))
output.bus(range(0, 4, 2), 0.25, extend=(0, 13.5))
pbias_y = reference.bus(range(1, 3, 2), 0.75)
nbuf_y = output.bus(range(1, 4, 2), 0.75, extend=(0, 7.9))
box("NWell", 41.69, PMOS_Y - 0.31, 60.5, PMOS_Y + 10.31)
place(pcell("ntap1", w="1u", l="1u"), 58.8, PMOS_Y + 4.0)
vwire("Metal1", 59.3, supply_y, PMOS_Y + 4.5, 0.4)
via(59.3, supply_y, "Metal1", "Metal2", 1, 1)
via(43.4, reference.gate_y, "Metal1", "Metal3", 1, 1)
vwire("Metal3", 43.4, reference.gate_y, PBIAS_Y, 0.6)
via(43.4, pbias_y, "Metal2", "Metal3", 1, 1)
via(43.4, PBIAS_Y, "Metal3", "Metal4", 1, 1)
hwire("Metal4", buffer_reference_x, 43.7, PBIAS_Y, 0.6)

NBUF_X = 58.0
via(NBUF_X, nbuf_y, "Metal2", "Metal4", 1, 1)
vwire("Metal4", NBUF_X, SOURCE_Y - 0.7, nbuf_y, 0.6)
diode = Mos("nmos", 55.0, -68.0, 10, 0.4, 1)
diode.gate_bar()
hwire("Metal1", sum(diode.gates[0]) / 2, NBUF_X, diode.gate_y, 0.26)
via(NBUF_X, diode.gate_y, "Metal1", "Metal4", 1, 1)
diode_drain = diode.bus([1], 0.75, extend=(0, 2.5))
via(NBUF_X, diode_drain, "Metal2", "Metal4", 1, 1)
diode_source = diode.bus([0], 0.25, extend=(0, 8.0))
place(pcell("ptap1", w="1u", l="1u"), 53.2, -66.0)
hwire("Metal1", 53.7, diode.strips[0], -65.5, 0.4)
cmim(52.0, OUTPUT_Y, 15)
top_plate(52.0, OUTPUT_Y, 15, NBUF_X, -80.0)
via(NBUF_X, -80.0, "Metal4", "Metal5", 1, 1)
via(59.0, OUTPUT_Y - 7.0, "Metal3", "Metal5", 1, 1)
hwire("Metal3", 59.0, 63.3, OUTPUT_Y - 7.0, 0.6)

# nbuf to the current source gates
for source in sources:
    for x in (source.strips[3], source.strips[-4]):
        via(x, source.gate_y, "Metal1", "Metal4", 1, 1)
hwire("Metal4", sources[0].strips[3] - 0.3, NBUF_X + 0.3, SOURCE_Y - 0.38, 0.6)

# ground: bottom rail, trunks on both sides, straps up to the tail mirror
RAIL_Y = BOTTOM + 1.0
hwire("Metal2", -63.3, 63.3, RAIL_Y, 2.0)
for side in (-1, 1):
    vwire("Metal3", side * 63.0, RAIL_Y, BIAS_Y - 11.0 + 1.55, 0.6)
    via(side * 63.0, RAIL_Y, "Metal2", "Metal3", 2, 2)
    hwire("Metal2", side * 24.0, side * 36.5, MIRROR_Y + 2.5, 0.6)
    via(side * 36.5, MIRROR_Y + 2.5, "Metal2", "Metal5", 1, 1)
    vwire("Metal5", side * 36.5, RAIL_Y, MIRROR_Y + 2.8, 1.0)
    via(side * 36.5, RAIL_Y, "Metal2", "Metal5", 2, 2)
via(63.0, diode_source, "Metal2", "Metal3", 1, 1)
for source in sources:
    vwire("Metal2", (source.strips[0] + source.strips[-1]) / 2, RAIL_Y, source.y + 0.25 * source.height, 0.6)
port("vss", "Metal2", -10.0, BOTTOM, -8.0, BOTTOM + 0.5)

# supply: rail along the top, trunks down both sides, tap for the tank's centre
hwire("TopMetal1", -EDGE_X + 1.0, EDGE_X - 1.0, TOP - 2.0, 2.0)
port("vdd", "TopMetal1", -1.0, TOP - 2.0, 1.0, TOP)
for side in (-1, 1):
    vwire("TopMetal1", side * 65.0, -60.5, TOP - 1.0, 1.64)
    via(side * 44.0, -59.42, "Metal1", "Metal5", 2, 1)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1),
          side * 44.0, -59.42)
    hwire("TopMetal1", side * 44.0, side * 65.0, -59.42, 1.64)
via(61.5, supply_y, "Metal2", "Metal5", 1, 1)
place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), 61.5, supply_y)
hwire("TopMetal1", 61.5, 65.0, supply_y, 1.64)


# write the GDS and a small picture of it
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PICTURE, 480, 560, 0, 0, 0, pya.DBox(), True)
print(f"wrote {PICTURE}")
