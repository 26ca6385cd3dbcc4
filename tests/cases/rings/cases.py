import math
import sys

import klayout.db as db

# SKY130 LAYERS

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)

# Ring sizes as the tiler draws them, in um.
RING_WIDTH = 0.41
CUT = 0.17
CUT_PITCH = 0.34
IMPLANT_OVER_TAP = 0.125
WELL_OVER_TAP = 0.33
TAP_TO_WELL = 0.6
DEEP_OVER_TAP = 1.0

# The finger's rows fit inside this box, and two fingers with a strip
# between them inside the taller one.
ROWS = (-3.0, -4.5, 3.0, 4.5)
STRIP_ROWS = (-3.0, -7.5, 3.0, 7.5)
STRIP_FINGER = 4.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rings_case")

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(path)


def to_region(boxes):
    return db.Region([box.to_itype(0.001) for box in boxes])


def grow(box, by):
    x1, y1, x2, y2 = box
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def frame(outer, width):
    x1, y1, x2, y2 = outer
    return to_region([
        db.DBox(x1, y1, x2, y1 + width),
        db.DBox(x1, y2 - width, x2, y2),
        db.DBox(x1, y1, x1 + width, y2),
        db.DBox(x2 - width, y1, x2, y2),
    ])


# Cuts from end to end along the middle of each side, spaced evenly at
# no less than the pitch.
def cuts_along(outer):
    x1, y1, x2, y2 = grow(outer, -RING_WIDTH / 2)
    return cuts_on([((x1, y1), (x2, y1)), ((x1, y2), (x2, y2)), ((x1, y1), (x1, y2)), ((x2, y1), (x2, y2))])


def cuts_on(sides):
    centres = set()
    for start, end in sides:
        length = math.dist(start, end)
        steps = int(length // CUT_PITCH)
        for step in range(steps + 1):
            x = start[0] + (end[0] - start[0]) * step / steps
            y = start[1] + (end[1] - start[1]) * step / steps
            centres.add((round(x / 0.005) * 0.005, round(y / 0.005) * 0.005))
    half = CUT / 2
    return to_region([db.DBox(x - half, y - half, x + half, y + half) for x, y in sorted(centres)])


# DEVICES

def finger(drawing, kind, x=0.0, y=0.0):
    drawing.box(DIFF, x - 1.0, y - 2.5, x + 1.0, y + 2.5)
    drawing.box(POLY, x - 0.3, y - 2.9, x + 0.3, y + 2.9)
    drawing.box(NSDM if kind == "nmos" else PSDM, x - 1.125, y - 2.625, x + 1.125, y + 2.625)


# The fault options cut a 0.2 um gap through the right side, leave the
# left side without cuts or leave it without metal1.
def ring(drawing, kind, inner, fault=None):
    outer = grow(inner, RING_WIDTH)
    x1, y1, x2, y2 = outer
    left = to_region([db.DBox(x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH)])
    gap = to_region([db.DBox(x2 - RING_WIDTH, -0.1, x2, 0.1)])

    tap = frame(outer, RING_WIDTH)
    li = frame(outer, RING_WIDTH)
    met1 = frame(outer, RING_WIDTH)
    cuts = cuts_along(outer)
    if fault == "gap":
        tap -= gap
        li -= gap
        met1 -= gap
        cuts = cuts.not_interacting(gap)
    elif fault == "uncontacted":
        cuts = cuts.not_interacting(left)
    elif fault == "uncovered":
        met1 -= left

    implant = frame(grow(outer, IMPLANT_OVER_TAP), RING_WIDTH + 2 * IMPLANT_OVER_TAP)
    drawing.region(TAP, tap)
    drawing.region(PSDM if kind == "ptap" else NSDM, implant)
    drawing.region(LICON, cuts)
    drawing.region(LI, li)
    drawing.region(MCON, cuts)
    drawing.region(MET1, met1)
    return outer


# A via stack from the middle of the ring's bottom side up to metal3,
# where the net's label sits.
def label_on_metal3(drawing, outer, net):
    x = 0.0
    y = outer[1] + RING_WIDTH / 2
    drawing.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(MET3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    drawing.label(MET3_LABEL, net, x, y)


def pmos_in_well(drawing, net, outer_ring):
    finger(drawing, "pmos")
    outer = ring(drawing, "ntap", ROWS)
    well = grow(outer, WELL_OVER_TAP)
    drawing.box(NWELL, *well)
    if net == "VDD":
        drawing.label(MET1_LABEL, net, 0.0, outer[1] + RING_WIDTH / 2)
    else:
        label_on_metal3(drawing, outer, net)
    if outer_ring:
        ring(drawing, "ptap", grow(well, TAP_TO_WELL))


# CASES

def nmos(drawing, fault=None):
    finger(drawing, "nmos")
    ring(drawing, "ptap", ROWS, fault)


def unringed(drawing):
    finger(drawing, "nmos", -1.5)
    finger(drawing, "nmos", 1.5)


# A p-tap strip across the ring's middle, joined to both sides, parts
# the hole in two. The fault leaves it without metal1 between the sides.
def strip(drawing, fault=None):
    finger(drawing, "nmos", 0.0, -STRIP_FINGER)
    finger(drawing, "nmos", 0.0, STRIP_FINGER)
    x1, _, x2, _ = ring(drawing, "ptap", STRIP_ROWS)
    half = RING_WIDTH / 2
    band = to_region([db.DBox(x1, -half, x2, half)])
    cuts = cuts_on([((x1 + half, 0.0), (x2 - half, 0.0))])
    implant = to_region([db.DBox(x1, -half - IMPLANT_OVER_TAP, x2, half + IMPLANT_OVER_TAP)])
    met1 = band.dup()
    if fault == "uncovered":
        met1 -= to_region([db.DBox(x1 + RING_WIDTH, -half, x2 - RING_WIDTH, half)])
    drawing.region(TAP, band)
    drawing.region(PSDM, implant)
    drawing.region(LICON, cuts)
    drawing.region(LI, band)
    drawing.region(MCON, cuts)
    drawing.region(MET1, met1)


def deep(drawing):
    outer = ring(drawing, "ptap", ROWS)
    finger(drawing, "nmos")
    drawing.box(DNWELL, *grow(outer, DEEP_OVER_TAP))


CASES = {
    "nmos": nmos,
    "gap": lambda drawing: nmos(drawing, "gap"),
    "uncontacted": lambda drawing: nmos(drawing, "uncontacted"),
    "uncovered": lambda drawing: nmos(drawing, "uncovered"),
    "pmos": lambda drawing: pmos_in_well(drawing, "VDD", False),
    "pair-open": lambda drawing: pmos_in_well(drawing, "TAIL", False),
    "pair": lambda drawing: pmos_in_well(drawing, "TAIL", True),
    "unringed": unringed,
    "strip": strip,
    "strip-uncovered": lambda drawing: strip(drawing, "uncovered"),
    "deep": deep,
    "no-transistor": lambda drawing: ring(drawing, "ptap", ROWS),
}

if len(sys.argv) != 3 or sys.argv[1] not in CASES:
    sys.exit(f"usage: cases.py {'|'.join(CASES)} OUT.gds")

drawing = Drawing()
CASES[sys.argv[1]](drawing)
drawing.write(sys.argv[2])
