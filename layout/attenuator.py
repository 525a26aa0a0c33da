# Attenuator layout

import os
import pya

# This script writes the GDS and a small picture of it, both from the kit's PCells.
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

PITCH = 0.51        # finger pitch of the kit's nmos
GAP = 0.8           # series device edge to the axis
VIA_STEP = 0.41


def box(level, x1, y1, x2, y2, mirror=False):
    index = layout.layer(*level)
    top.shapes(index).insert(pya.DBox(x1, y1, x2, y2))
    if mirror:
        top.shapes(index).insert(pya.DBox(x1, -y2, x2, -y1))


def via(level, x, y, mirror=False):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)


def stack(x, y, upper, pad=0.4):
    for level in range(1, upper):
        via(level, x, y)
        box(METAL[level + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def place(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def strip(x, k):
    return x + 0.15 + PITCH * k


def strip_vias(x, y1, y2, mirror=False):
    count = int((y2 - y1 - 0.39) / VIA_STEP) + 1
    first = (y1 + y2 - (count - 1) * VIA_STEP) / 2
    box(METAL[1], x - 0.105, first - 0.145, x + 0.105, first + (count - 1) * VIA_STEP + 0.145, mirror)
    for n in range(count):
        via(1, x, first + n * VIA_STEP, mirror)


def gate_contacts(x, fingers, y):
    for k in range(fingers):
        box(CONT, x + 0.325 + PITCH * k, y - 0.08, x + 0.485 + PITCH * k, y + 0.08)


# place the series switches, mirrored about the axis
XS = 8.0
place("nmos", {"w": "40u", "l": "0.13u", "ng": "4"}, XS, GAP)
place("nmos", {"w": "40u", "l": "0.13u", "ng": "4"}, XS, -GAP, mirror=True)
for k in range(5):
    if k % 2:
        strip_vias(strip(XS, k), GAP + 0.1, GAP + 4.7, mirror=True)
    else:
        strip_vias(strip(XS, k), GAP + 5.3, GAP + 9.9, mirror=True)

# join the series gates across the axis
box(POLY, XS + 0.2, GAP - 0.6, XS + 2.14, GAP - 0.18, mirror=True)
gate_contacts(XS, 4, GAP - 0.39)
gate_contacts(XS, 4, -(GAP - 0.39))
box(METAL[1], XS + 0.2, -0.54, XS + 2.14, 0.54)
stack(XS + 1.17, 0, 3)


# The shunt is split into two single fingers, each point-symmetric about its own centre,
# so that each line sees the same diffusion and wiring.
def shunt(x, stacks):
    halves = (x, x + 1.11)
    for start in halves:
        place("nmos", {"w": "8u", "l": "0.13u", "ng": "1"}, start, -4.0)
        strip_vias(strip(start, 0), 0.25, 3.9)
        strip_vias(strip(start, 1), -3.9, -0.25)
    right = x + 1.92
    box(METAL[2], x, 0.25, right, 3.9)
    box(METAL[2], x, -3.9, right, -0.25)

    # strap the gates at both ends and close the straps with side bars
    box(POLY, x + 0.2, 4.18, right - 0.2, 4.6, mirror=True)
    for start in halves:
        gate_contacts(start, 1, 4.39)
        gate_contacts(start, 1, -4.39)
    box(METAL[1], x - 0.6, 4.26, right + 0.6, 4.52, mirror=True)
    for bar in (x - 0.47, right + 0.47):
        box(METAL[1], bar - 0.13, -4.52, bar + 0.13, 4.52)
        for y in stacks:
            stack(bar, y, 4)
        box(METAL[4], bar - 0.2, min(stacks) - 0.2, bar + 0.2, max(stacks) + 0.2)
    return right


# place the shunts
# The input shunt's vctrl_b vias sit off the axis to clear vctrl on Metal3.
XIN, XOUT = 2.2, 15.2
shunt(XIN, (-1.2, 1.2))
right_out = shunt(XOUT, (0.0,))

# draw the lines
WIDTH = 20.6
HEIGHT = 12.8
box(METAL[2], 0, GAP + 5.3, XS + 2.38, GAP + 9.9, mirror=True)
box(METAL[2], XIN, 1.0, XIN + 1.92, GAP + 5.3, mirror=True)
box(METAL[2], XS, GAP + 0.1, WIDTH, GAP + 4.7, mirror=True)

# tie each line to the substrate ring through its reference
for x, y in ((6.4, 6.6), (13.3, 2.5)):
    place("rppd", {"w": "0.5u", "l": "4u"}, x, y)
    place("rppd", {"w": "0.5u", "l": "4u"}, x, -y, mirror=True)
    via(1, x + 0.25, y - 0.28, mirror=True)
    box(METAL[1], x + 0.02, y + 4.13, x + 0.48, HEIGHT - 0.8, mirror=True)

# run the control lines along the axis
box(METAL[3], 0, -0.2, XS + 1.37, 0.2)
box(METAL[4], 0, -0.2, right_out + 0.67, 0.2)

# close the substrate ring
place("ptap1", {"w": "20.6u", "l": "1u"}, 0, HEIGHT - 1)
place("ptap1", {"w": "20.6u", "l": "1u"}, 0, -HEIGHT)
place("ptap1", {"w": "1u", "l": f"{2 * HEIGHT - 2:.1f}u"}, 0, -HEIGHT + 1)
place("ptap1", {"w": "1u", "l": f"{2 * HEIGHT - 2:.1f}u"}, WIDTH - 1, -HEIGHT + 1)
# The ptap1 cells stop their Metal1 short of their ends, so patch the corners.
for x in (0, WIDTH - 1):
    box(METAL[1], x + 0.08, HEIGHT - 1.2, x + 0.92, HEIGHT - 0.08, mirror=True)

# label the ports
PORTS = [("inp", 2, 0.5, GAP + 7.6), ("inn", 2, 0.5, -GAP - 7.6),
         ("outp", 2, WIDTH - 0.5, GAP + 2.4), ("outn", 2, WIDTH - 0.5, -GAP - 2.4),
         ("vctrl", 3, 0.5, 0), ("vctrl_b", 4, 0.5, 0), ("vss", 1, WIDTH / 2, HEIGHT - 0.5)]
for name, level, x, y in PORTS:
    number = METAL[level][0]
    box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# save the picture
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 480, 500)
print(f"wrote {PNG}")
