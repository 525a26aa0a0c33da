# Attenuator layout

import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "attenuator.gds")
PNG = os.path.join(ROOT, "doc", "attenuator_layout.png")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("attenuator")

POLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

# Cuts on a strip stand 0.26 um apart, so Magic keeps each one as its own contact and spreads
# the current along the strip. At 0.22 um it merges a row into one contact with one node.
STEP = 0.45
ARRAY_STEP = 0.48

WIDTH, HEIGHT = 23.3, 7.6
XI = 2.2                # input shunt
XS = XI + 4.8           # series switches
SPLIT = XS + 5.0        # input plate left of it, output plate right of it
XO = XS + 12.3          # output shunt
Y0 = 1.3                # lowest series strip above the axis
LOW, TOP = 1.2, 5.5     # plates, 1 um clear of the control lines on the axis


def box(level, x1, y1, x2, y2, mirror=False):
    index = layout.layer(*level)
    top.shapes(index).insert(pya.DBox(x1, y1, x2, y2))
    if mirror:
        top.shapes(index).insert(pya.DBox(x1, -y2, x2, -y1))


def cut(level, x, y, mirror=False):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)


def grid(first, last, step=STEP):
    count = max(1, int((last - first) / step + 1e-6) + 1)
    start = (first + last - (count - 1) * step) / 2
    return [start + n * step for n in range(count)]


def plate(x1, y1, x2, y2):
    box(METAL[3], x1, y1, x2, y2, mirror=True)
    for x in grid(x1 + 0.25, x2 - 0.25, ARRAY_STEP):
        for y in grid(y1 + 0.25, y2 - 0.25, ARRAY_STEP):
            cut(2, x, y, mirror=True)


def row(x1, x2, y):
    box(METAL[1], x1 - 0.05, y - 0.105, x2 + 0.05, y + 0.105, mirror=True)
    for x in grid(x1 + 0.095, x2 - 0.095):
        cut(1, x, y, mirror=True)


def column(x, y1, y2):
    box(METAL[1], x - 0.105, y1 - 0.05, x + 0.105, y2 + 0.05)
    for y in grid(y1 + 0.095, y2 - 0.095):
        cut(1, x, y)


def place(name, params, x, y, rotation=pya.DTrans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# place each series switch as two devices of two fingers along the line
# The first has the input on its outer strips and the second on its inner strip, so each line
# gets three strips. Four single fingers would give each line four strips, but their extra
# drain area took about 2% off the output into 100 ohm.
DEVICES = [(Y0, "ioi"), (Y0 + 1.72, "oio")]
for y, strips in DEVICES:
    place("nmos", {"w": "20u", "l": "0.13u", "ng": "2"}, XS + 10, y, pya.DTrans.R90)
    place("nmos", {"w": "20u", "l": "0.13u", "ng": "2"}, XS + 10, -y - 1.32, pya.DTrans.R90)

# contact the input strips under the input plate and the output strips under the output plate
# About 9 ohm a cut and 17 ohm a diffusion contact: 0.6 ohm for each line's three strips.
for y, strips in DEVICES:
    for k, kind in enumerate(strips):
        if kind == "i":
            row(XS + 0.1, SPLIT - 0.2, y + 0.15 + 0.51 * k)
        else:
            row(SPLIT + 0.2, XS + 9.9, y + 0.15 + 0.51 * k)

# strap the series gates at their input ends, across the axis
gates = [y + 0.34 + 0.51 * k for y, strips in DEVICES for k in (0, 1)]
for y in gates:
    box(POLY, XS - 0.9, y, XS - 0.18, y + 0.13, mirror=True)
box(POLY, XS - 0.9, -gates[-1] - 0.13, XS - 0.5, gates[-1] + 0.13)
box(POLY, XS - 1.05, -0.25, XS - 0.35, 0.25)
for x in (XS - 0.87, XS - 0.53):
    box(CONT, x - 0.08, -0.08, x + 0.08, 0.08)
for level in (1, 2):
    box(METAL[level], XS - 1.05, -0.2, XS - 0.35, 0.2)
    for x in (XS - 0.905, XS - 0.495):
        cut(level, x, 0)


# The shunt is two single fingers across the axis, each point-symmetric about its centre,
# so each line sees the same diffusion and wiring. Its upper strips are contacted above the
# axis and its lower strips below, with the control lines crossing between them. The gates
# are strapped at both ends and closed by a bar on each side.
def shunt(x, upper, lower):
    for start in (x, x + 1.11):
        place("nmos", {"w": "8u", "l": "0.13u", "ng": "1"}, start, -4.0)
        column(start + upper, 0.55, 3.9)
        column(start + lower, -3.9, -0.55)
    box(POLY, x + 0.2, 4.18, x + 1.72, 4.6, mirror=True)
    for start in (x, x + 1.11):
        box(CONT, start + 0.325, 4.31, start + 0.485, 4.47, mirror=True)
    box(METAL[1], x - 0.6, 4.26, x + 2.52, 4.52, mirror=True)
    for bar in (x - 0.47, x + 2.39):
        box(METAL[1], bar - 0.13, -4.52, bar + 0.13, 4.52)


# place the shunts
shunt(XI, 0.15, 0.66)
shunt(XO, 0.66, 0.15)

# reach vctrl_b at the input shunt above and below the axis, clear of vctrl on Metal3
for y in (0.85, -0.85):
    for level in (1, 2, 3):
        box(METAL[level + 1], XI - 0.62, y - 0.4, XI - 0.32, y + 0.4)
        for offset in (-0.205, 0.205):
            cut(level, XI - 0.47, y + offset)
box(METAL[4], XI - 0.62, -1.25, XI - 0.32, 1.25)

# reach vctrl_b at the output shunt on the axis
for level in (1, 2, 3):
    box(METAL[level + 1], XO + 2.24, -0.4, XO + 2.54, 0.4)
    for offset in (-0.205, 0.205):
        cut(level, XO + 2.39, offset)

# draw the input line on Metal2 and Metal3, strapped by via arrays
# Metal4 and Metal5 above them lowered the extracted resistance by less than a milliohm,
# because at 9 ohm a cut little current climbs that far over these lengths, and they added
# 6 fF to the lines.
# Plate over the input half of the switch, 5 um by 4.3 um: about 0.05 ohm.
# Tap from above the strips to the pin at the top edge, 3 um by 2.1 um: about 0.05 ohm.
box(METAL[2], XI + 0.05, 0.45, XI + 2.7, 4.0, mirror=True)
box(METAL[2], XI + 2.6, LOW, SPLIT - 0.12, TOP, mirror=True)
box(METAL[2], SPLIT - 4, TOP, SPLIT - 1, HEIGHT, mirror=True)
plate(XI + 0.05, LOW, XI + 2.6, 4.0)
plate(XI + 2.6, LOW, SPLIT - 0.6, TOP)
plate(SPLIT - 4, TOP, SPLIT - 1, HEIGHT)

# draw the output line the same way
box(METAL[2], SPLIT + 0.12, LOW, XO - 0.7, TOP, mirror=True)
box(METAL[2], XO - 0.8, 0.45, XO + 1.9, 4.0, mirror=True)
box(METAL[2], SPLIT + 1, TOP, SPLIT + 4, HEIGHT, mirror=True)
plate(SPLIT + 0.6, LOW, XO - 0.7, TOP)
plate(XO - 0.7, LOW, XO + 1.9, 4.0)
plate(SPLIT + 1, TOP, SPLIT + 4, HEIGHT)

# hold each line at VSS through its reference, under its own plate
for x in (XI + 2.9, XS + 10.8):
    place("rppd", {"w": "0.5u", "l": "4u"}, x, 1.6)
    place("rppd", {"w": "0.5u", "l": "4u"}, x, -1.6, pya.DTrans.M0)
    box(METAL[1], x - 0.1, 1.17, x + 0.6, 1.47, mirror=True)
    for offset in (0.045, 0.455):
        cut(1, x + offset, 1.32, mirror=True)
    box(METAL[1], x + 0.02, 5.73, x + 0.48, HEIGHT - 0.9, mirror=True)

# run the control lines along the axis
box(METAL[3], 0, -0.2, XS - 0.35, 0.2)
box(METAL[4], 0, -0.2, XO + 2.54, 0.2)

# close the substrate ring
place("ptap1", {"w": f"{WIDTH}u", "l": "1u"}, 0, HEIGHT - 1)
place("ptap1", {"w": f"{WIDTH}u", "l": "1u"}, 0, -HEIGHT)
place("ptap1", {"w": "1u", "l": f"{2 * HEIGHT - 2:.1f}u"}, 0, -HEIGHT + 1)
place("ptap1", {"w": "1u", "l": f"{2 * HEIGHT - 2:.1f}u"}, WIDTH - 1, -HEIGHT + 1)
# The ptap1 cells stop their Metal1 short of their ends, so patch the corners.
for x in (0, WIDTH - 1):
    box(METAL[1], x + 0.08, HEIGHT - 1.2, x + 0.92, HEIGHT - 0.08, mirror=True)

# keep chip fill out of the cell
# Magic reads each nofill layer as an obstruction on the plane of its own layer, and an
# obstruction that touches a drawn edge takes that edge's capacitance away (Activ.nofill
# even erases the poly). Each nofill layer therefore stays 0.5 um clear of its own layer.
# Fill needs more room than that beside drawn shapes, so none lands in the cell all the same.
cell_area = pya.Region(pya.Box(0, round(-HEIGHT * 1000), round(WIDTH * 1000), round(HEIGHT * 1000)))


def drawn(*levels):
    region = pya.Region()
    for level in levels:
        region += pya.Region(top.begin_shapes_rec(layout.layer(*level)))
    return region.sized(500)


clear = {1: drawn((1, 0), POLY, (128, 0)), 5: drawn(POLY, (128, 0))}
for level in METAL.values():
    clear[level[0]] = drawn(level)
for level in NOFILL:
    top.shapes(layout.layer(*level)).insert(cell_area - clear.get(level[0], pya.Region()))

# label the ports
PORTS = [("inp", 2, SPLIT - 2.5, HEIGHT - 1.6), ("inn", 2, SPLIT - 2.5, 0.4 - HEIGHT),
         ("outp", 2, SPLIT + 2.5, HEIGHT - 1.6), ("outn", 2, SPLIT + 2.5, 0.4 - HEIGHT),
         ("vctrl", 3, 0.3, 0), ("vctrl_b", 4, SPLIT, 0), ("vss", 1, WIDTH - 2.5, 0.4 - HEIGHT)]
for name, level, x, y in PORTS:
    number = METAL[level][0]
    box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# save the picture
# Show the devices, the first two metals with their vias and the control line on Metal4. The
# Metal3 plates repeat Metal2, and the cut arrays and fill exclusion hide everything below.
SHOWN = {(1, 0), (5, 0), (8, 0), (19, 0), (10, 0), (50, 0), (128, 0)}
SHOWN |= {(number, 25) for number in (8, 10, 30, 50)}
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 480, 320)
print(f"wrote {PNG}")
