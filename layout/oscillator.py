# Oscillator layout
#
# Run with: klayout -zz -r layout/oscillator.py, with KLAYOUT_PATH set to the kit's
# libs.tech/klayout and KLAYOUT_HOME set to an empty folder, so that SG13_dev loads.
# It writes build/layout/oscillator.gds and the picture doc/oscillator_layout.png.

import math
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
GDS = os.path.join(ROOT, "build/layout/oscillator.gds")
PICTURE = os.path.join(ROOT, "doc/oscillator_layout.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "NWell": (31, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, space, space in large arrays, and the enclosure kept inside the lower metal's rectangle
CUT_RULES = {"Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
             "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05),
             "TopVia1": (0.42, 0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06, 0.5)}
# Magic reads Activ.nofill or GatPoly.nofill over a device as a fill obstruction that hides it,
# so those two stay off the devices, and NoMetFiller keeps every metal's fill away.
NO_METAL_FILL = (160, 0)
NO_FRONT_FILL = [(1, 23), (5, 23)]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("oscillator")
cache = {}


def layer(spec):
    return layout.layer(*spec)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(LAYERS[name])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


placed_cuts = {}


def free(name, x, y, size, keep):
    """True when a cut at (x, y) keeps its distance from the cut arrays already placed on its level."""
    grid = placed_cuts.setdefault(name, {})
    cell = (int(math.floor(x / 2)), int(math.floor(y / 2)))
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            for other_x, other_y in grid.get((cell[0] + i, cell[1] + j), []):
                if other_x - keep - size < x < other_x + size + keep and \
                        other_y - keep - size < y < other_y + size + keep:
                    return False
    return True


def remember(name, positions):
    grid = placed_cuts.setdefault(name, {})
    for x, y in positions:
        grid.setdefault((int(math.floor(x / 2)), int(math.floor(y / 2))), []).append((x, y))


def cuts(name, x0, y0, x1, y1, inset=None):
    """Fill a rectangle with as many cuts of one via level as its rules allow.

    A cut that would come closer to a cut of another array than the array spacing is left out,
    so that overlapping stacks never merge their arrays.
    """
    size, space, array_space, enclosure = CUT_RULES[name]
    inset = enclosure if inset is None else inset
    x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
    y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {name} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
    columns = int((x1 - x0 - size) / (size + space) + 1e-6) + 1
    rows = int((y1 - y0 - size) / (size + space) + 1e-6) + 1
    if columns > 3 and rows > 3:
        rows = int((y1 - y0 - size) / (size + array_space) + 1e-6) + 1
        pitch_y = size + array_space
    else:
        pitch_y = size + space
    pitch_x = size + space
    first_x = (x0 + x1 - (columns - 1) * pitch_x - size) / 2
    first_y = (y0 + y1 - (rows - 1) * pitch_y - size) / 2
    kept = []
    for i in range(columns):
        for j in range(rows):
            x, y = round(first_x + i * pitch_x, 3), round(first_y + j * pitch_y, 3)
            if free(name, x, y, size, array_space):
                box(name, x, y, x + size, y + size)
                kept.append((x, y))
    remember(name, kept)
    return len(kept)


def stack(x0, y0, x1, y1, low, high, inset=None):
    """Metal rectangles from one level to another with a cut array at every change of layer."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cuts(CUTS[level], x0, y0, x1, y1, inset)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
    return cache[key]


def place(cell, x, y, flip_x=False, flip_y=False):
    """Place a cell with its origin at (x, y), mirrored in x, in y, or both (a half turn)."""
    if flip_x and flip_y:
        trans = pya.DCplxTrans(1, 180, False, x, y)
    elif flip_x:
        trans = pya.DCplxTrans(1, 180, True, x, y)
    elif flip_y:
        trans = pya.DCplxTrans(1, 0, True, x, y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def port(name, metal, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    box(metal, x0, y0, x1, y1)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(name, x, y))


def nofill(x0, y0, x1, y1, front=True):
    for spec in [NO_METAL_FILL] + (NO_FRONT_FILL if front else []):
        top.shapes(layer(spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def ptap(x0, y0, x1, y1):
    """Contacted substrate tie, its Metal1 on the whole bar."""
    width, length = x1 - x0, y1 - y0
    place(pcell("ptap1", w=f"{width:.2f}u", l=f"{length:.2f}u"), x0, y0)
    box("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


def cmim(x0, y0, size, height=None):
    """MIM capacitor with its lower left corner at (x0, y0); Metal5 is the bottom plate, TopMetal1 the top."""
    height = size if height is None else height
    place(pcell("cmim", w=f"{size}u", l=f"{height}u"), x0, y0)
    return (x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + height + 0.6), (x0 + 0.22, y0 + 0.22, x0 + size - 0.22,
                                                                      y0 + height - 0.22)


def resistor(kind, x, y, w, l):
    """Poly resistor upright from (x, y); returns the y of its lower and upper contact rows."""
    place(pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)
    return y - 0.28, y + l + 0.28


def resistor_head(x, w, y, outward, length, high="Metal2"):
    """Metal1 pad beyond a resistor's contact row, with cuts up to a higher metal."""
    edge = y - 0.15 * outward
    far = y + outward * length
    box("Metal1", x, edge, x + w, far)
    margin = 0.12 * outward
    stack(x, edge + margin + 0.2 * outward, x + w, far, "Metal1", high)
    return (min(edge + margin + 0.2 * outward, far) + max(edge + margin + 0.2 * outward, far)) / 2


# kit's fixed single-emitter HBT
def load_hbt():
    library = pya.Layout()
    library.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(library.cell("npn13G2"))
    return cell


HBT = load_hbt()
HBT_PITCH = 6.7
HBT_HALF = 3.35


def hbt(x, y, up):
    """One HBT with its base pad stacked up to Metal5 on cut arrays.

    up puts the collector above the emitter; otherwise the cell is turned by a half turn. The
    pads above Metal1 keep 0.8 um from the emitter bus, because at the bus's own spacing they put
    10 to 12 fF between each buffer base or collector and its emitters.
    """
    place(HBT, x, y, flip_x=not up, flip_y=not up)
    sign = 1 if up else -1
    box("Metal1", x - 0.92, y - sign * 1.02, x + 0.92, y - sign * 2.8)
    stack(x - 0.92, y - sign * 1.6, x + 0.92, y - sign * 2.8, "Metal1", "Metal5")


def collector(x, y, up):
    """An HBT's collector pad stacked up to TopMetal1 on cut arrays.

    Its 12 cuts a via level and 2 TopVia1 take 2.8 mA, against 0.38 mA in a buffer HBT.
    """
    sign = 1 if up else -1
    box("Metal1", x - 0.92, y + sign * 1.01, x + 0.92, y + sign * 2.8)
    stack(x - 0.92, y + sign * 1.6, x + 0.92, y + sign * 2.8, "Metal1", "Metal5")
    cuts("TopVia1", x - 0.92, y + sign * 1.6, x + 0.92, y + sign * 2.8, inset=0.1)


class Mos:
    """A kit MOS with vertical strips, placed at (x, y) and mirrored in x on request."""

    def __init__(self, kind, x, y, w, l, ng, flip_x=False):
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        width = self.cell.dbbox().right
        place(self.cell, x + width if flip_x else x, y, flip_x=flip_x)
        sign = -1 if flip_x else 1
        origin = x + width if flip_x else x
        strips = sorted({round((shape.bbox().left + shape.bbox().right) / 2000, 3)
                         for shape in self.cell.shapes(layer(LAYERS["Metal1"])).each()})
        gates = sorted((shape.bbox().left / 1000, shape.bbox().right / 1000)
                       for shape in self.cell.shapes(layer(LAYERS["GatPoly"])).each())
        self.strips = [origin + sign * s for s in strips]
        self.gates = [tuple(sorted((origin + sign * a, origin + sign * b))) for a, b in gates]
        self.x0, self.x1 = min(x, x + width), max(x, x + width)
        self.y, self.height = y, w / ng
        self.gate_y = y - 0.38

    def strip(self, k, to_y, double=False):
        """Widen strip k, cut it to Metal2 along its length and carry Metal2 on to to_y.

        double straps Metal3 over the Metal2. A strapped strip takes 1.56 mA, against 1.53 mA in
        the buffer's tail switch while it is on.
        """
        x = self.strips[k]
        box("Metal1", x - 0.13, self.y, x + 0.13, self.y + self.height)
        count = int((self.height - 0.1 - 0.19) / 0.41) + 1
        first = self.y + (self.height - (count - 1) * 0.41) / 2
        for n in range(count):
            y = first + n * 0.41
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if double:
                box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in ("Metal2", "Metal3") if double else ("Metal2",):
            box(metal, x - 0.13, min(self.y, to_y), x + 0.13, max(self.y + self.height, to_y))

    def tie_gate(self, k):
        """Join the gate bar to strip k with Metal1, for a dummy or a diode."""
        left, right = self.gate_bar()
        x = self.strips[k]
        box("Metal1", min(x - 0.08, left), self.y - 0.51, max(x + 0.08, right), self.y - 0.25)
        box("Metal1", x - 0.08, self.y - 0.51, x + 0.08, self.y)

    def gate_bar(self, first=0, last=None, extend=(0, 0)):
        """Poly bar below the channel joining the gates, contacted at every gate, with Metal1 over it."""
        gates = sorted(self.gates[first:last])
        box("GatPoly", min(gates[0][0], sum(gates[0]) / 2 - 0.15), self.y - 0.58,
            max(gates[-1][1], sum(gates[-1]) / 2 + 0.15), self.y - 0.18)
        for x0, x1 in gates:
            centre = (x0 + x1) / 2
            box("Cont", centre - 0.08, self.y - 0.46, centre + 0.08, self.y - 0.30)
        left = (gates[0][0] + gates[0][1]) / 2 - 0.13 - extend[0]
        right = (gates[-1][0] + gates[-1][1]) / 2 + 0.13 + extend[1]
        box("Metal1", left, self.y - 0.51, right, self.y - 0.25)
        return left, right


# cell edges
EDGE_X = 78.0
TOP = 27.0
BOTTOM = -126.0

# ---------------------------------------------------------------------------------------------
# Core pair
# The two halves are point-symmetric: the left row is the right row turned by a half turn, so
# each coupling capacitor on the axis takes its tank line from one side and its base bus from
# the other, and no line crosses another.
# ---------------------------------------------------------------------------------------------
RING = (-38.5, -25.5, 38.5, 11.0)
ROW_INNER = 6.15
ROW_OUTER = 9.5 + 3 * HBT_PITCH + HBT_HALF
CORE_X = [9.5 + k * HBT_PITCH for k in range(4)]


def half(side):
    """Coordinates of the right half, turned by a half turn for the left one."""
    def map_box(name, x0, y0, x1, y1):
        box(name, side * x0, side * y0, side * x1, side * y1)

    def map_stack(x0, y0, x1, y1, low, high, inset=None):
        stack(side * x0, side * y0, side * x1, side * y1, low, high, inset)

    def map_cuts(name, x0, y0, x1, y1, inset=None):
        return cuts(name, side * x0, side * y0, side * x1, side * y1, inset)
    return map_box, map_stack, map_cuts


for side in (1, -1):
    draw, draw_stack, draw_cuts = half(side)
    for x in CORE_X:
        hbt(side * x, 0, up=side > 0)
        collector(side * x, 0, up=side > 0)

    # collector bus on TopMetal1, 2.7 um wide over the row, and the link to the coupling capacitor
    draw("TopMetal1", ROW_INNER, 0.8, ROW_OUTER, 3.5)
    draw("TopMetal1", 3.5, 1.22, ROW_INNER, 6.0)

    # base bus on Metal5 below the row, into the coupling capacitor on the axis
    draw("Metal5", 4.6, -2.9, 41.0, -1.1)

    # The resistance extraction joins every HBT terminal at one point of its net, a label where
    # there is one, so each bus is labelled at the middle of its row.
    label("b2" if side > 0 else "b1", "Metal5", side * 19.55, side * -2.0)
    label("e2" if side > 0 else "e1", "Metal2", side * 19.55, 0.0)

    # Currents beside the DC wires are at fast_hot, while on and over the period, against the
    # kit's limits at 105 C.

    # emitter bus, Metal2 to Metal4 1.55 um: 1.34 and 1.03 mA against 9.3 mA
    draw_stack(5.6, -0.78, ROW_OUTER, 0.77, "Metal2", "Metal4")

# coupling capacitors on the axis, the upper one from tb to b1, the lower one from ta to b2
for side in (1, -1):
    cmim(-4.0, 1.0 if side > 0 else -9.0, 8)

# tank capacitor above, top plate on ta
plate, top_plate = cmim(-3.0, 13.0, 6.0)
box("Metal5", -5.5, 10.2, 11.0, 20.3)
cuts("TopVia1", 5.5, 13.4, 11.0, 19.4, inset=0.42)
box("TopMetal1", -11.0, 14.0, -2.0, 18.5)

# Tank leads to the inductor at the top edge: TopMetal2 6 um wide strapped to TopMetal1 5.5 um
# below it along their length, so that the tank's circulating current between the inductor
# and the capacitors never crowds through a few TopVia2 cuts.
for side, bottom in ((-1, -6.0), (1, 0.8)):
    inner, outer = side * 4.0, side * 10.0
    box("TopMetal2", inner, bottom, outer, TOP)
    box("TopMetal1", side * 5.5, bottom, side * 11.0, 20.3)
    cuts("TopVia2", side * 5.5, bottom, outer, 20.3)
box("Metal5", 5.5, 0.8, 11.0, 19.4)
cuts("TopVia1", 5.5, 0.8, 11.0, 19.4)
port("ta", "TopMetal2", -10.0, TOP - 1.0, -4.0, TOP)
port("tb", "TopMetal2", 4.0, TOP - 1.0, 10.0, TOP)

# lines on TopMetal2 6 um wide from the leads to the buffer input capacitors
CIN_LINE = (8.0, 16.0)
for side in (1, -1):
    box("TopMetal2", side * 4.0, CIN_LINE[0], side * 47.5, CIN_LINE[1])

# ---------------------------------------------------------------------------------------------
# Emitter switches on a shared tail, emitter capacitors and holds
# ---------------------------------------------------------------------------------------------
SWITCH_Y = -17.5
DRAIN_BUS = (-11.9, -10.7)
TAIL_BUS = (-20.3, -18.6)
switches = []
for side, clock in ((1, "clkb"), (-1, "clka")):
    switch = Mos("nmos", 1.0 if side > 0 else -1.0 - 4.38, SWITCH_Y, 40, 0.13, 8, flip_x=side < 0)
    switches.append(switch)
    for k in range(9):
        switch.strip(k, DRAIN_BUS[1] if k % 2 else TAIL_BUS[1])
    left, right = switch.gate_bar(extend=(1.3, 0) if side < 0 else (0, 1.3))
    gate_x = right - 0.4 if side > 0 else left + 0.4
    stack(gate_x - 0.4, SWITCH_Y - 0.8, gate_x + 0.4, SWITCH_Y, "Metal1", "Metal4")
    box("Metal4", gate_x, SWITCH_Y - 1.8, side * EDGE_X, SWITCH_Y)
    port(clock, "Metal4", side * (EDGE_X - 1.0), SWITCH_Y - 1.8, side * EDGE_X, SWITCH_Y)

    # emitter line down to the drains, Metal2 to Metal4 2 um: 1.34 mA against 12 mA
    stack(side * 5.6, DRAIN_BUS[0], side * 7.6, 0.77, "Metal2", "Metal4")
    stack(side * 1.4, DRAIN_BUS[0], side * 7.6, DRAIN_BUS[1], "Metal2", "Metal4")
    stack(side * 5.6, -11.6, side * 7.6, -7.8, "Metal3", "Metal5")

    # emitter capacitor, top plate on the emitter
    box("Metal5", side * 5.6, -11.6, side * 8.0, -7.8)
    box("TopMetal1", side * 5.6, -11.8, side * 10.0, -7.7)
    cuts("TopVia1", side * 5.6, -11.6, side * 8.0, -7.8)
    cmim(9.6 if side > 0 else -18.6, -17.6, 9)

# tail bus under both switches, Metal2 and Metal3 1.7 um: 1.34 mA against 6.8 mA
stack(-7.4, TAIL_BUS[0], 7.4, TAIL_BUS[1], "Metal2", "Metal3")

# emitter holds below the tail, sources on the tail, drains on the emitter lines, gates on ibias
# The 0.15 um channel ends short of a poly bar, so each gate gets its own contact below it.
HOLD_Y = -22.2
hold_cell = pcell("nmos", w="0.15u", l="7u", ng="1")
HOLD_WIDTH = hold_cell.dbbox().right
IBIAS_Y = (-23.8, -23.0)
for side in (1, -1):
    x0 = 6.6 if side > 0 else -6.6 - HOLD_WIDTH
    place(hold_cell, x0, HOLD_Y)
    near, far = side * 6.75, side * (6.6 + HOLD_WIDTH - 0.15)
    for x, to_y in ((near, TAIL_BUS[0]), (far, DRAIN_BUS[1])):
        box("Metal1", x - 0.15, HOLD_Y + 0.02, x + 0.15, HOLD_Y + 1.0)
        stack(x - 0.3, HOLD_Y + 0.4, x + 0.3, HOLD_Y + 1.0, "Metal1", "Metal2")
        box("Metal2", x - 0.3, HOLD_Y + 0.4, x + 0.3, to_y)
    box("Metal2", side * 7.6, DRAIN_BUS[0], far + side * 0.3, DRAIN_BUS[1])
    middle = (near + far) / 2
    box("GatPoly", middle - 0.2, HOLD_Y - 0.6, middle + 0.2, HOLD_Y - 0.05)
    box("Cont", middle - 0.08, HOLD_Y - 0.53, middle + 0.08, HOLD_Y - 0.37)
    box("Metal1", middle - 0.13, HOLD_Y - 0.9, middle + 0.13, HOLD_Y - 0.3)
    stack(middle - 0.4, IBIAS_Y[0], middle + 0.4, IBIAS_Y[1], "Metal1", "Metal4")
box("Metal4", -10.9, IBIAS_Y[0], 10.9, IBIAS_Y[1])

# tail capacitor on the axis, top plate on the tail through a TopMetal1 strap
stack(-5.2, TAIL_BUS[0], 5.2, TAIL_BUS[1], "Metal3", "TopMetal1")
box("TopMetal1", -7.0, -27.0, 7.0, TAIL_BUS[1])
tail_plate, _ = cmim(-19.0, -44.1, 38, 17.6)

# tail line down to the mirror, Metal3 2 um: 1.34 mA against 4 mA
TAIL_X = (3.5, 5.5)

# ---------------------------------------------------------------------------------------------
# Tail mirror: dummy, ten tails, reference, buffer reference, ten tails, dummy
# Every unit is one 10 um finger on its own diffusion, all turned the same way.
# ---------------------------------------------------------------------------------------------
MIRROR_Y = -56.0
UNIT_PITCH = 2.76
ORDER = "D" + "T" * 10 + "RP" + "T" * 10 + "D"
SOURCE_BUS = (-58.8, -57.3)
T_BUS = (-45.2, -44.2)
RISER_Y = (-43.8, -43.0)
mirror_left = -((len(ORDER) - 1) * UNIT_PITCH + 1.68) / 2
units = [Mos("nmos", mirror_left + k * UNIT_PITCH, MIRROR_Y, 10, 1, 1) for k in range(len(ORDER))]
for unit, name in zip(units, ORDER):
    unit.strip(0, SOURCE_BUS[1])
    if name == "D":
        unit.strip(1, SOURCE_BUS[1])
        unit.tie_gate(0)
    elif name == "T":
        unit.strip(1, T_BUS[1])
    else:
        unit.strip(1, RISER_Y[1])
        stack(unit.strips[1] - 0.4, RISER_Y[0], unit.strips[1] + 0.4, RISER_Y[1], "Metal2", "Metal4")
units[1].gates += [gate for unit in units[2:-1] for gate in unit.gates]
units[1].gate_bar()
reference = units[ORDER.index("R")]
buffer_reference = units[ORDER.index("P")]
# reference drain onto the gate bar
box("Metal1", reference.strips[1] - 0.08, MIRROR_Y - 0.51, reference.strips[1] + 0.08, MIRROR_Y)
# source bus, Metal2 and Metal3 1.5 um: 1.39 mA against 6 mA, and drain bus, Metal3 1 um: 1.34 mA
# against 2 mA
stack(mirror_left - 0.3, SOURCE_BUS[0], -mirror_left + 0.3, SOURCE_BUS[1], "Metal2", "Metal3")
box("Metal3", units[1].strips[1] - 0.25, T_BUS[0], units[-2].strips[1] + 0.25, T_BUS[1])
for unit, name in zip(units, ORDER):
    if name == "T":
        stack(unit.strips[1] - 0.25, T_BUS[0], unit.strips[1] + 0.25, T_BUS[1], "Metal2", "Metal3")
box("Metal3", TAIL_X[0], T_BUS[0], TAIL_X[1], TAIL_BUS[0])

# ibias from the reference up to the hold gates and out to its pin on the left edge
IBIAS_X = reference.strips[1]
box("Metal4", IBIAS_X - 0.3, RISER_Y[0], IBIAS_X + 0.3, IBIAS_Y[1])
box("Metal4", -EDGE_X, -40.6, IBIAS_X + 0.3, -40.0)
port("ibias", "Metal4", -EDGE_X, -40.6, 1.0 - EDGE_X, -40.0)

# pbias from the buffer reference to the PMOS mirror on the right
PBIAS_X = buffer_reference.strips[1]
box("Metal4", PBIAS_X - 0.3, RISER_Y[0], 57.0, RISER_Y[0] + 0.6)

# The mirror's sources reach the ground at one point, its centre, on a Metal5 line that also
# takes the tail and emitter capacitors' bottom plates down to the ground bus.
VSS_LINE = (-1.0, 1.0)  # Metal5 2 um: 1.39 mA against 4 mA
stack(VSS_LINE[0], SOURCE_BUS[0], VSS_LINE[1], SOURCE_BUS[1], "Metal3", "Metal5")

# substrate tie between the mirror and the buffer
TIE_Y = (-61.5, -60.5)
ptap(-34.5, TIE_Y[0], 34.5, TIE_Y[1])
for x in (-12.0, 12.0):
    box("Metal1", x - 0.5, TIE_Y[0], x + 0.5, SOURCE_BUS[1])
    cuts("Via1", x - 0.5, SOURCE_BUS[0], x + 0.5, SOURCE_BUS[1])

# ---------------------------------------------------------------------------------------------
# Buffer pair: two rows a side, bases facing on a shared Metal5 bus, collectors outward
# ---------------------------------------------------------------------------------------------
ROW_A, ROW_B = -68.5, -76.0
BASE_BUS = (-75.1, -69.4)
STRAP_X = (34.0, 38.0)
STRAP_BOTTOM = -100.0
for side in (1, -1):
    for x in CORE_X:
        for y, up in ((ROW_A, True), (ROW_B, False)):
            hbt(side * x, y, up)
            collector(side * x, y, up)

    # collector buses on TopMetal1 and the strap that joins them at the outer end
    box("TopMetal1", side * ROW_INNER, ROW_A + 0.8, side * STRAP_X[1], ROW_A + 3.5)
    box("TopMetal1", side * ROW_INNER, ROW_B - 3.5, side * STRAP_X[1], ROW_B - 0.8)
    box("TopMetal1", side * STRAP_X[0], STRAP_BOTTOM, side * STRAP_X[1], ROW_A + 3.5)

    # base bus out to the input capacitor
    box("Metal5", side * ROW_INNER, BASE_BUS[0], side * 39.6, BASE_BUS[1])
    label("bb2" if side > 0 else "bb1", "Metal5", side * 19.55, (BASE_BUS[0] + BASE_BUS[1]) / 2)
    label("col2" if side > 0 else "col1", "TopMetal1", side * 19.55, ROW_A + 2.15)

# emitter buses across the axis, Metal2 to Metal4 1.55 um: 3.1 and 1.8 mA a row against 9.3 mA,
# joined on the axis by a strap 3 um wide: 6.1 and 3.6 mA against 18 mA
for y0, y1 in ((ROW_A - 0.78, ROW_A + 0.77), (ROW_B - 0.77, ROW_B + 0.78)):
    stack(-ROW_OUTER, y0, ROW_OUTER, y1, "Metal2", "Metal4")
EBUF_BUS = (-81.7, -80.2)
stack(-1.5, EBUF_BUS[1], 1.5, ROW_A - 0.78, "Metal2", "Metal4")
label("ebuf", "Metal2", 0.0, (ROW_A + ROW_B) / 2)
stack(-2.2, EBUF_BUS[0], 2.2, EBUF_BUS[1], "Metal2", "Metal4")

# buffer input capacitors, fed from the tank on TopMetal2 6 um wide
# The input capacitors are 8 um tall, so that the buffer bases take half the tank's swing against
# the buses' own capacitance.
CIN_Y = -77.05
for side in (1, -1):
    cmim(40.1 if side > 0 else -46.5, CIN_Y, 6.4, 8.0)
    box("TopMetal2", side * 39.5, CIN_Y + 0.2, side * 47.5, CIN_LINE[1])
    cuts("TopVia2", side * 40.32, CIN_Y + 0.22, side * 46.0, CIN_Y + 7.78)

# substrate ties below the buffer rows, onto the ground line on the axis
TIE_B = (-82.5, -81.5)
for side in (1, -1):
    ptap(6.0 if side > 0 else -33.0, TIE_B[0], 33.0 if side > 0 else -6.0, TIE_B[1])
    stack(side * 6.2, TIE_B[0], side * 7.4, TIE_B[1], "Metal1", "Metal5")
box("Metal5", -7.4, TIE_B[0], 7.4, TIE_B[1])

# ---------------------------------------------------------------------------------------------
# Buffer loads and output capacitors
# ---------------------------------------------------------------------------------------------
LOAD_X = (42.0, 50.0)
LOAD_Y = -86.0
VDD_LOAD = (-82.95, -79.15)
COL_LOAD = (-88.3, -86.3)
for side in (1, -1):
    x0 = LOAD_X[0] if side > 0 else -LOAD_X[1]
    low, high = resistor("rppd", x0, LOAD_Y, 8, 3.85)
    # collector end: 76 cuts a level and 9 TopVia1, 3.1 and 1.8 mA against 12.6 mA
    box("Metal1", x0, COL_LOAD[0], x0 + 8, low + 0.15)
    stack(x0, COL_LOAD[0], x0 + 8, COL_LOAD[1], "Metal1", "TopMetal1", inset=None)
    box("TopMetal1", side * STRAP_X[1], COL_LOAD[0], side * LOAD_X[0], COL_LOAD[1])
    # supply end: 152 cuts a level and 36 TopVia1 against 50 mA, and TopMetal1 and TopMetal2
    # 3.8 um to the trunk
    box("Metal1", x0, high - 0.15, x0 + 8, VDD_LOAD[1])
    stack(x0, VDD_LOAD[0], x0 + 8, VDD_LOAD[1], "Metal1", "TopMetal1")
    box("TopMetal1", side * LOAD_X[1], VDD_LOAD[0], side * (EDGE_X - 1.0), VDD_LOAD[1])
    box("TopMetal2", side * LOAD_X[1], VDD_LOAD[0], side * (EDGE_X - 1.0), VDD_LOAD[1])
    cuts("TopVia2", side * LOAD_X[1], VDD_LOAD[0], side * (EDGE_X - 1.0), VDD_LOAD[1])

    # output capacitor, 1 pF, its bottom plate the output pin
    cmim(37.0 if side > 0 else -63.0, -124.0, 26)
    port("bufp" if side > 0 else "bufn", "Metal5", side * 48.0, BOTTOM, side * 52.0, BOTTOM + 1.0)
    box("Metal5", side * 48.0, BOTTOM, side * 52.0, -124.0)

# ---------------------------------------------------------------------------------------------
# Buffer tail: switch on clk_int, then the 50-finger source with its diode in the middle
# ---------------------------------------------------------------------------------------------
SBUF_Y = -92.0
ETAIL_BUS = (-95.7, -93.2)
SOURCE_Y = -106.0
VSS_BUS = (-110.0, -107.3)
sbuf = Mos("nmos", -2.19, SBUF_Y, 80, 0.13, 8)
for k in range(9):
    sbuf.strip(k, EBUF_BUS[1] if k % 2 else ETAIL_BUS[1], double=True)
left, right = sbuf.gate_bar(extend=(0, 1.3))
stack(right - 0.8, SBUF_Y - 0.8, right, SBUF_Y, "Metal1", "Metal4")
box("Metal4", right - 0.7, BOTTOM, right - 0.1, SBUF_Y)
port("clk_int", "Metal4", right - 0.7, BOTTOM, right - 0.1, BOTTOM + 1.0)

# etail bus, Metal2 and Metal3 2.5 um: 6.1 and 3.6 mA against 10 mA
stack(-22.0, ETAIL_BUS[0], 22.0, ETAIL_BUS[1], "Metal2", "Metal3")

diode = Mos("nmos", -0.54, SOURCE_Y, 10, 0.4, 1)
halves = [Mos("nmos", -1.14 - 19.8, SOURCE_Y, 250, 0.4, 25),
          Mos("nmos", 1.14, SOURCE_Y, 250, 0.4, 25, flip_x=True)]
for half_row in halves:
    for k in range(26):
        half_row.strip(k, ETAIL_BUS[0] if k % 2 else VSS_BUS[1])
diode.strip(0, VSS_BUS[1])
box("Metal1", diode.strips[1] - 0.08, SOURCE_Y - 0.51, diode.strips[1] + 0.08, SOURCE_Y)
halves[0].gates += diode.gates + halves[1].gates
left, right = halves[0].gate_bar(extend=(0, 1.5))
NBUF_STACK = (right - 0.8, right)
stack(NBUF_STACK[0], SOURCE_Y - 0.9, NBUF_STACK[1], SOURCE_Y - 0.1, "Metal1", "Metal4")
for side in (1, -1):
    dummy = Mos("nmos", 23.0 if side > 0 else -23.0 - 1.08, SOURCE_Y, 10, 0.4, 1, flip_x=side < 0)
    dummy.strip(0, VSS_BUS[1])
    dummy.strip(1, VSS_BUS[1])
    dummy.tie_gate(0)

# ground bus under the source, Metal2 and Metal3 2.7 um: 6.1 and 3.6 mA against 10.8 mA
stack(-EDGE_X + 6.0, VSS_BUS[0], EDGE_X - 6.0, VSS_BUS[1], "Metal2", "Metal3")
stack(VSS_LINE[0], VSS_BUS[0], VSS_LINE[1], VSS_BUS[1], "Metal3", "Metal5")
box("Metal5", VSS_LINE[0], VSS_BUS[0], VSS_LINE[1], SOURCE_BUS[1])
box("Metal5", VSS_LINE[0], tail_plate[1], VSS_LINE[1], SOURCE_BUS[1])
# The ground pin sits on the bus where the mirror's ground line lands, so that the buffer's
# current shares no wire with the mirror's ground. The strap below reaches the cell's edge.
stack(-6.0, BOTTOM, -2.0, VSS_BUS[1], "Metal2", "Metal3")
port("vss", "Metal3", VSS_LINE[0], VSS_BUS[0], VSS_LINE[1], VSS_BUS[1])
TIE_V = (-112.5, -111.5)
ptap(-24.5, TIE_V[0], 24.5, TIE_V[1])
for x in (-12.0, 12.0):
    stack(x - 0.5, TIE_V[0], x + 0.5, VSS_BUS[0] + 0.8, "Metal1", "Metal2")
box("Metal2", -12.5, TIE_V[0], -11.5, VSS_BUS[0])
box("Metal2", 11.5, TIE_V[0], 12.5, VSS_BUS[0])

# emitter capacitors' bottom plates onto the tail capacitor's, and so to the ground line
for side in (1, -1):
    box("Metal5", side * 8.0, -28.0, side * 19.2, -17.6)

    # The ring below the switches grounds those plates, so the switches' junction currents
    # return to the capacitors locally.
    stack(side * 8.5, RING[1] + 0.08, side * 18.5, RING[1] + 0.92, "Metal1", "Metal5")

# ---------------------------------------------------------------------------------------------
# Base resistors, outside the ring, one end on the base bus and the other on nbias
# ---------------------------------------------------------------------------------------------
NBIAS_LINE = (12.0, 12.6)
NBIAS_X = (41.0, 41.6)
for side in (1, -1):
    x0 = 39.75 if side > 0 else -40.25
    low, high = resistor("rppd", x0, -10.9 if side > 0 else 3.4, 0.5, 7.5)
    base_head, bias_head = (high, low) if side > 0 else (low, high)
    box("Metal1", x0 - 0.25, base_head - 0.15 * side, x0 + 0.75, side * -1.3)
    stack(x0 - 0.25, side * -2.9, x0 + 0.75, side * -1.9, "Metal1", "Metal5")
    bias_end = -12.0 if side > 0 else NBIAS_LINE[1]
    box("Metal1", x0 - 0.25, bias_head + 0.15 * side, x0 + 0.75, bias_end)
    if side > 0:
        stack(x0 - 0.25, -12.0, x0 + 0.75, -11.2, "Metal1", "Metal4")
        box("Metal4", x0 - 0.25, -12.0, NBIAS_X[1], -11.2)
    else:
        stack(x0 - 0.25, 11.8, x0 + 0.75, NBIAS_LINE[1], "Metal1", "Metal4")
box("Metal4", NBIAS_X[0], -12.0, NBIAS_X[1], NBIAS_LINE[1])
box("Metal4", -44.5, NBIAS_LINE[0], NBIAS_X[1], NBIAS_LINE[1])

# buffer base resistors below the rows, one end on the base bus and the other on nbb
NBB_LINE = (-84.9, -84.3)
for side in (1, -1):
    x0 = side * 35.5 - 0.25
    low, high = resistor("rppd", x0, -84.0, 0.5, 3.5)
    box("Metal1", x0 - 0.25, high - 0.15, x0 + 0.75, -79.6)
    stack(x0 - 0.25, -80.2, x0 + 0.75, -79.6, "Metal1", "Metal3")
    box("Metal3", x0 - 0.05, -80.2, x0 + 0.55, -74.5)
    stack(x0 - 0.25, BASE_BUS[0], x0 + 0.75, -74.3, "Metal3", "Metal5")
    box("Metal1", x0 - 0.25, NBB_LINE[0] - 0.1, x0 + 0.75, low + 0.15)
    stack(x0 - 0.25, NBB_LINE[0], x0 + 0.75, NBB_LINE[1], "Metal1", "Metal3")
# nbb crosses the buffer's tail switch on Metal4, above its strapped strips
box("Metal3", -35.75, NBB_LINE[0], -3.2, NBB_LINE[1])
box("Metal3", 3.2, NBB_LINE[0], 68.8, NBB_LINE[1])
box("Metal4", -4.0, NBB_LINE[0], 4.0, NBB_LINE[1])
for x in (-3.6, 3.6):
    stack(x - 0.4, NBB_LINE[0] - 0.1, x + 0.4, NBB_LINE[1] + 0.1, "Metal3", "Metal4")

# ---------------------------------------------------------------------------------------------
# Bias blocks: nbias on the left, nbb on the right, each a feed resistor from the supply, a
# diode-connected HBT on an NMOS diode, a bleed to ground and a 20 um decoupling capacitor
# ---------------------------------------------------------------------------------------------
VSS_TRUNK = (70.0, 72.0)
VDD_TRUNK = (73.0, 77.0)
RAIL = (22.0, 25.0)
NODE_X = (43.9, 44.5)
for side, feed_length, clamp_width, clamp_fingers in ((-1, 5.7, 20, 4), (1, 3.7, 10, 2)):
    # decoupling capacitor, its node reached beside it on the axis side
    cmim(46.0 if side > 0 else -66.0, -34.0, 20)
    pad = (43.7, 44.7) if side > 0 else (-44.7, -43.7)
    box("TopMetal1", side * 43.2, -32.0, side * 47.3, -28.0)
    stack(pad[0], -30.5, pad[1], -29.5, "Metal3", "Metal5")
    cuts("TopVia1", pad[0], -31.0, pad[1], -29.0, inset=0.1)
    box("Metal5", pad[0], -31.0, pad[1], -29.0)
    box("Metal3", side * NODE_X[0], -30.5, side * NODE_X[1], 4.2)

    # bottom plate and the block's ground onto the trunk
    box("Metal5", side * 66.6, -23.0, side * VSS_TRUNK[1], -21.0)
    stack(side * VSS_TRUNK[0], -23.0, side * VSS_TRUNK[1], -21.0, "Metal2", "Metal5")
    ptap(47.0 if side > 0 else -65.0, -12.6, 65.0 if side > 0 else -47.0, -11.6)

    # NMOS diode under the HBT's emitter
    centre = side * 56.0
    clamp = Mos("nmos", 48.0 if side > 0 else -48.0 - (1.38 * clamp_fingers + 0.3), -8.0, clamp_width, 1,
                clamp_fingers, flip_x=side < 0)
    for k in range(clamp_fingers + 1):
        clamp.strip(k, -1.0 if k % 2 else -9.6)
    clamp.gate_bar()
    box("Metal1", clamp.strips[1] - 0.08, -8.51, clamp.strips[1] + 0.08, -8.0)
    xs = sorted(clamp.strips)
    stack(xs[0] - 0.13, -10.6, xs[-1] + 0.13, -9.6, "Metal1", "Metal5")
    box("Metal1", xs[0] - 0.13, -12.0, xs[-1] + 0.13, -10.6)
    box("Metal5", xs[0] - 0.13, -13.4, xs[-1] + 0.13, -10.6)
    box("Metal2", min(xs[0] - 0.13, centre - 0.3), -1.6, max(xs[-1] + 0.13, centre + 0.3), -1.0)

    # diode-connected HBT, collector and base joined on the axis side
    centre = side * 56.0
    place(HBT, centre, 4.0)
    inner = side * 51.5 if side > 0 else -52.3
    box("Metal1", min(centre, side * 51.5), 5.01, max(centre, side * 51.5), 5.25)
    box("Metal1", min(centre, side * 51.5), 2.74, max(centre, side * 51.5), 2.98)
    box("Metal1", side * 51.5, 2.74, side * 52.3, 6.37)
    stack(side * 51.5, 3.3, side * 52.3, 4.5, "Metal1", "Metal3")
    box("Metal3", side * NODE_X[0], 3.6, side * 52.3, 4.2)
    box("Metal2", centre - 0.3, -1.6, centre + 0.3, 3.22)
    box("Metal2", centre - 0.3, 4.77, centre + 0.3, 9.9)

    # feed resistor from the supply rail
    feed_x = side * 62.5 - 0.25
    low, high = resistor("rppd", feed_x, 6.5, 0.5, feed_length)
    box("Metal1", side * 51.5, 6.07, feed_x + 0.5 if side > 0 else feed_x, 6.37)
    box("Metal1", feed_x - 0.65, high - 0.15, feed_x + 1.15, high + 2.0)
    stack(feed_x - 0.65, high + 0.2, feed_x + 1.15, high + 2.0, "Metal1", "TopMetal1")
    box("TopMetal1", feed_x - 0.65, high + 0.2, feed_x + 1.15, RAIL[1])

    # bleed to the substrate tie
    bleed_x = side * 64.5 - 0.25
    low, high = resistor("rhigh", bleed_x, -11.0, 0.5, 20)
    box("Metal1", bleed_x, -11.7, bleed_x + 0.5, low + 0.15)
    box("Metal1", bleed_x - 0.1, high - 0.15, bleed_x + 0.6, 9.9)
    stack(bleed_x - 0.1, 9.3, bleed_x + 0.6, 9.9, "Metal1", "Metal2")
    box("Metal2", min(centre - 0.3, bleed_x - 0.1), 9.3, max(centre + 0.3, bleed_x + 0.6), 9.9)

box("Metal3", -NODE_X[1], 4.2, -NODE_X[0], NBIAS_LINE[1])
stack(-NODE_X[1], NBIAS_LINE[0], -NODE_X[0], NBIAS_LINE[1], "Metal3", "Metal4")

# nbb down the right edge to the buffer base resistors
box("Metal4", 43.7, -30.3, 68.6, -29.7)
box("Metal4", 68.0, NBB_LINE[0], 68.6, -29.7)
stack(67.8, NBB_LINE[0], 68.8, NBB_LINE[1], "Metal3", "Metal4")

# ---------------------------------------------------------------------------------------------
# Buffer tail bias: PMOS mirror from pbias, its diode in the middle, and nbuf's capacitor
# ---------------------------------------------------------------------------------------------
PMOS_Y = -53.0
PMOS_ORDER = "DMPMPMD"
VDD_BUS = (-41.0, -40.2)
NBUF_BUS = (-55.4, -54.6)
PBIAS_TOP = (-39.8, -39.0)
pmos_units = [Mos("pmos", 47.5 + k * UNIT_PITCH, PMOS_Y, 10, 1, 1) for k in range(len(PMOS_ORDER))]
for unit, name in zip(pmos_units, PMOS_ORDER):
    unit.strip(0, VDD_BUS[1])
    stack(unit.strips[0] - 0.25, VDD_BUS[0], unit.strips[0] + 0.25, VDD_BUS[1], "Metal2", "Metal3")
    if name == "D":
        unit.strip(1, VDD_BUS[1])
        stack(unit.strips[1] - 0.25, VDD_BUS[0], unit.strips[1] + 0.25, VDD_BUS[1], "Metal2", "Metal3")
        unit.tie_gate(0)
    elif name == "M":
        unit.strip(1, NBUF_BUS[0])
        stack(unit.strips[1] - 0.25, NBUF_BUS[0], unit.strips[1] + 0.25, NBUF_BUS[1], "Metal2", "Metal3")
    else:
        box("Metal1", unit.strips[1] - 0.08, PMOS_Y - 0.51, unit.strips[1] + 0.08, PMOS_Y)
        unit.strip(1, PBIAS_TOP[1])
        stack(unit.strips[1] - 0.4, PBIAS_TOP[0], unit.strips[1] + 0.4, PBIAS_TOP[1], "Metal2", "Metal4")
pmos_units[1].gates += [gate for unit in pmos_units[2:-1] for gate in unit.gates]
pmos_units[1].gate_bar()
box("Metal3", 45.8, VDD_BUS[0], 67.4, VDD_BUS[1])
box("Metal3", 47.3, NBUF_BUS[0], 66.2, NBUF_BUS[1])
p_left, p_right = pmos_units[2].strips[1], pmos_units[4].strips[1]
box("Metal4", p_left - 0.3, RISER_Y[0], p_left + 0.3, PBIAS_TOP[1])
box("Metal4", p_left - 0.4, PBIAS_TOP[0], p_right + 0.4, PBIAS_TOP[1])
box("NWell", 45.5, -54.0, 67.7, -42.0)
for x in (45.8, 66.4):
    place(pcell("ntap1", w="1u", l="1u"), x, -48.5)
    stack(x, -48.5, x + 1.0, -47.5, "Metal1", "Metal3")
    box("Metal3", x + 0.1, -48.5, x + 0.9, VDD_BUS[1])

# supply of the PMOS mirror onto the trunk
stack(65.6, -41.6, 67.4, -39.8, "Metal3", "TopMetal1")
box("TopMetal1", 65.6, -41.6, VDD_TRUNK[1], -39.8)

# nbuf capacitor, and nbuf from the diode in the source row
cmim(49.0, -70.0, 15)
stack(65.3, -58.0, 67.3, NBUF_BUS[1], "Metal3", "TopMetal1")
box("TopMetal1", 63.5, -58.0, 67.3, NBUF_BUS[1])
box("Metal4", NBUF_STACK[0] + 0.1, SOURCE_Y - 0.9, NBUF_STACK[1] - 0.1, -90.4)
box("Metal4", NBUF_STACK[0] + 0.1, -91.0, 66.2, -90.4)
box("Metal4", 65.6, -91.0, 66.2, NBUF_BUS[1])
box("Metal5", 64.6, -70.0, VSS_TRUNK[1], -68.0)
stack(VSS_TRUNK[0], -70.0, VSS_TRUNK[1], -68.0, "Metal3", "Metal5")

# ---------------------------------------------------------------------------------------------
# Ring round the core pair and the switches, supply and ground
# ---------------------------------------------------------------------------------------------
ptap(RING[0], RING[3] - 1.0, RING[2], RING[3])
ptap(RING[0], RING[1], RING[2], RING[1] + 1.0)
ptap(RING[0], RING[1] + 1.0, RING[0] + 1.0, RING[3] - 1.0)
ptap(RING[2] - 1.0, RING[1] + 1.0, RING[2], RING[3] - 1.0)
box("Metal1", RING[0] + 0.08, RING[3] - 0.92, RING[2] - 0.08, RING[3] - 0.08)
box("Metal1", RING[0] + 0.08, RING[1] + 0.08, RING[2] - 0.08, RING[1] + 0.92)
box("Metal1", RING[0] + 0.08, RING[1] + 0.08, RING[0] + 0.92, RING[3] - 0.08)
box("Metal1", RING[2] - 0.92, RING[1] + 0.08, RING[2] - 0.08, RING[3] - 0.08)
for side in (1, -1):
    stack(side * 37.5, RING[1], side * 38.5, RING[1] + 1.0, "Metal1", "Metal2")
    box("Metal2", side * 37.5, RING[1], side * VSS_TRUNK[1], RING[1] + 1.0)

    # ground trunks, Metal2 and Metal3 2 um, and supply trunks on TopMetal1 and TopMetal2 4 um:
    # 3.1 and 1.8 mA against 118 mA
    stack(side * VSS_TRUNK[0], VSS_BUS[0], side * VSS_TRUNK[1], -21.0, "Metal2", "Metal3")
    box("TopMetal1", side * VDD_TRUNK[0], VDD_LOAD[0], side * VDD_TRUNK[1], RAIL[1])
    box("TopMetal2", side * VDD_TRUNK[0], VDD_LOAD[0], side * VDD_TRUNK[1], RAIL[1])
    cuts("TopVia2", side * VDD_TRUNK[0], VDD_LOAD[1], side * VDD_TRUNK[1], RAIL[0])
    box("TopMetal2", side * 12.0, RAIL[0], side * VDD_TRUNK[1], RAIL[1])
    cuts("TopVia2", side * 12.0, RAIL[0], side * VDD_TRUNK[0], RAIL[1])

# supply rail on TopMetal1 3 um: 3.4 and 2.1 mA a side against 45 mA, and the pin that the
# centre tap meets, 6 TopVia2 cuts: 6.7 and 4.2 mA against 60 mA
box("TopMetal1", -VDD_TRUNK[1], RAIL[0], VDD_TRUNK[1], RAIL[1])
box("TopMetal1", -3.0, 20.45, 3.0, TOP - 0.5)
box("TopMetal2", -2.0, 20.45, 2.0, TOP)
cuts("TopVia2", -2.0, 20.45, 2.0, TOP - 0.5)
port("vdd", "TopMetal2", -2.0, TOP - 1.0, 2.0, TOP)

# fill exclusion over the tank, its capacitors, the switches and the buffer's RF lines
nofill(-39.0, -26.0, 39.0, 12.0, front=False)
nofill(-5.5, -10.0, 5.5, 10.0)
nofill(-10.0, 12.0, 10.0, TOP)
for side in (1, -1):
    nofill(side * 41.0, -76.5, side * 47.5, 6.5)
nofill(-39.0, -80.0, 39.0, -64.0, front=False)


# write the GDS and a small picture of it
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# show the conductors and the capacitors only, so that the wiring reads at this size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0),
         (31, 0), (128, 0)}
for properties in view.each_layer():
    source = properties.source_layer, properties.source_datatype
    properties.visible = source in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PICTURE, 600, 640, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PICTURE}")
