import argparse
import os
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
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# Magic writes each label on its metal's datatype 5, the ports of
# opamp10 on 70/5.
ROUTING = [
    (LI, (67, 5)),
    (MET1, (68, 5)),
    (MET2, (69, 5)),
    (MET3, (70, 5)),
    (MET4, (71, 5)),
    (MET5, (72, 5)),
]
CUTS = [MCON, VIA, VIA2, VIA3, VIA4]

GDS_HEADER = b"\x00\x06\x00\x02"

# No point of a ring's tap may lie farther than this many um from a
# licon cut.
CONTACT_REACH = 0.5

# Gates without a ring that lie closer than twice this many um are one
# group.
CLUSTER_GROWTH = 2.0


def fail(message):
    print(f"rings: {message}", file=sys.stderr)
    sys.exit(2)


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# READING

def read(path):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if not tops:
        fail(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        fail(f"{path} has {len(tops)} top cells ({names}), expected one")

    # Flat shapes keep the net probing in one circuit.
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# WELL NETS

def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


def well_nets(layout, top, wells):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        return netlist.make_layer(layout.layer(*layer), name)

    def derived(shapes, name):
        netlist.register(shapes, name)
        return shapes

    nwell = drawn(NWELL, "nwell")
    tap = drawn(TAP, "tap")
    diff = drawn(DIFF, "diff")
    poly = drawn(POLY, "poly")
    nsdm = drawn(NSDM, "nsdm")
    psdm = drawn(PSDM, "psdm")
    licon = drawn(LICON, "licon")
    ntap = derived(tap & nsdm, "ntap")
    ptap = derived(tap & psdm, "ptap")
    source_drain = derived(diff - poly, "source_drain")

    netlist.connect(nwell)
    netlist.connect(nwell, ntap)
    netlist.connect(licon)
    for conductor in (ntap, ptap, source_drain, poly):
        netlist.connect(conductor)
        netlist.connect(conductor, licon)

    below = licon
    for index, (metal, label) in enumerate(ROUTING):
        conductor = drawn(metal, f"routing_{metal[0]}")
        labels = netlist.make_text_layer(layout.layer(*label), f"label_{label[0]}")
        netlist.connect(conductor)
        netlist.connect(conductor, labels)
        netlist.connect(below, conductor)
        if index < len(CUTS):
            cut = drawn(CUTS[index], f"cut_{CUTS[index][0]}_{CUTS[index][1]}")
            netlist.connect(cut)
            netlist.connect(conductor, cut)
            below = cut

    netlist.extract_netlist()

    names = []
    for well in wells:
        net = netlist.probe_net(nwell, inner_point(well))
        label = net.name if net is not None else ""
        names.append([name for name in label.split(",") if name])
    return names


# RINGS

class Ring:
    def __init__(self, kind, polygon):
        self.kind = kind
        self.shape = db.Region(polygon)
        self.holes = db.Region([
            db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())
        ])
        self.hull = db.Polygon(list(polygon.each_point_hull()))
        self.roles = []

    def name(self):
        return f"{self.kind} ring around {' and '.join(self.roles)}"


def taps(tap, implant, kind):
    rings = []
    opened = []
    for polygon in (tap & implant).each():
        if polygon.holes():
            rings.append(Ring(kind, polygon))
        else:
            opened.append(polygon)
    return rings, opened


# Each shape goes to the smallest ring that holds it in a hole, so a
# group nested in several rings of one kind belongs to the innermost.
def enclose(shapes, rings):
    groups = []
    rest = shapes
    for ring in sorted(rings, key=lambda ring: ring.hull.area()):
        members = rest.inside(ring.holes)
        if not members.is_empty():
            groups.append((ring, members))
            rest = rest.not_inside(ring.holes)
    return groups, rest


def clusters(rest, growth):
    for blob in rest.sized(growth).merged().each():
        yield rest.interacting(db.Region(blob))


def place(box, dbu):
    centre = box.center()
    return f"{centre.x * dbu:.1f}, {centre.y * dbu:.1f} um"


def missing(kind, role, box, opened, dbu):
    line = f"guard ring missing: {kind} ring around {role} at {place(box, dbu)}"
    if any(box.inside(polygon.bbox()) for polygon in opened):
        line += f" (the {kind} there is open)"
    return line


def largest(pieces):
    return max(pieces.each(), key=lambda piece: piece.area()).bbox()


# A stretch of tap is bare when a piece without the layer reaches across
# it, from the ring's outer edge to a hole, or over a strip between two
# holes from one to the other. A layer narrower than the tap leaves
# slivers along one edge only and passes.
def bare(ring, layer):
    edges = [db.Region(ring.hull).edges()] + [db.Region(hole).edges() for hole in ring.holes.each()]
    gaps = db.Region()
    for piece in (ring.shape - layer).each():
        reached = sum(1 for border in edges if not db.Region(piece).interacting(border).is_empty())
        if reached > 1:
            gaps.insert(piece)
    return gaps


# CHECK

def main():
    parser = argparse.ArgumentParser(prog="rings.py")
    parser.add_argument("gds")
    parser.add_argument("--supply", default="VDD")
    arguments = parser.parse_args()

    layout, top = read(arguments.gds)
    dbu = layout.dbu

    nwell = region(layout, top, NWELL).merged()
    dnwell = region(layout, top, DNWELL).merged()
    tap = region(layout, top, TAP)
    licon = region(layout, top, LICON)
    li = region(layout, top, LI)
    met1 = region(layout, top, MET1)

    gates = region(layout, top, POLY) & region(layout, top, DIFF)
    if gates.is_empty():
        fail(f"no transistor in {arguments.gds}")

    ptap_rings, ptap_open = taps(tap, region(layout, top, PSDM), "p-tap")
    ntap_rings, ntap_open = taps(tap, region(layout, top, NSDM), "n-tap")
    findings = []

    # DEVICE GROUPS

    groups = 0
    for device, devices, rings, opened, kind in (
        ("NMOS", gates.not_overlapping(nwell), ptap_rings, ptap_open, "p-tap"),
        ("PMOS", gates.overlapping(nwell), ntap_rings, ntap_open, "n-tap"),
    ):
        enclosed, rest = enclose(devices, rings)
        for ring, members in enclosed:
            ring.roles.append(f"{members.count()} {device}")
            groups += 1

        for members in clusters(rest, int(round(CLUSTER_GROWTH / dbu))):
            groups += 1
            findings.append(missing(kind, f"{members.count()} {device}", members.bbox(), opened, dbu))

    # OUTER RINGS

    wells = []
    nwells = list(nwell.each())
    for well, names in zip(nwells, well_nets(layout, top, nwells)):
        if arguments.supply not in names:
            net = ", ".join(names) if names else "no labelled net"
            wells.append((f"the n-well on {net}", well))
    wells += [("the deep n-well", well) for well in dnwell.each()]

    for role, well in wells:
        enclosed = enclose(db.Region(well), ptap_rings)[0]
        if enclosed:
            enclosed[0][0].roles.append(role)
        else:
            findings.append(missing("p-tap", role, well.bbox(), ptap_open, dbu))

    # RING FAULTS

    checked = [ring for ring in ntap_rings + ptap_rings if ring.roles]
    reach = int(round(CONTACT_REACH / dbu))
    for ring in checked:
        far = ring.shape - (licon & ring.shape).sized(reach)
        if not far.is_empty():
            findings.append(f"guard ring not contacted: {ring.name()} at {place(largest(far), dbu)}")

        for layer, name in ((li, "li"), (met1, "metal1")):
            gaps = bare(ring, layer)
            if not gaps.is_empty():
                findings.append(f"guard ring not covered by {name}: {ring.name()} at {place(largest(gaps), dbu)}")

    for line in findings:
        print(line)
    if findings:
        sys.exit(1)

    print(f"guard rings pass: {counted(groups, 'device group')}, {counted(len(wells), 'well')}"
          f" and {counted(len(checked), 'ring')} checked")


main()
