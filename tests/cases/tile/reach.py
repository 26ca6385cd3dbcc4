import math
import os
import sys

import klayout.db as db

# SKY130 LAYERS

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)

GDS_HEADER = b"\x00\x06\x00\x02"

# The circle's corners lie on its radius, so a reach that covers a
# diffusion bounds its distance from above.
CIRCLE_CORNERS = 64
RESOLUTION = 0.01


def fail(message):
    print(f"reach: {message}", file=sys.stderr)
    sys.exit(2)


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
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# DISTANCE

def covered(diffusion, taps, radius):
    corners = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_CORNERS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_CORNERS)))
        for k in range(CIRCLE_CORNERS)
    ]
    return (diffusion - taps.minkowski_sum(db.Polygon(corners))).is_empty()


# The least whole multiple of RESOLUTION at which the taps' reach
# covers the diffusion.
def greatest(diffusion, taps, dbu):
    step = int(round(RESOLUTION / dbu))
    both = diffusion.bbox() + taps.bbox()
    low = 0
    high = (both.width() + both.height()) // step + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(diffusion, taps, middle * step):
            high = middle
        else:
            low = middle
    return high * step * dbu


def place(shapes, dbu):
    centre = shapes.bbox().center()
    return f"{centre.x * dbu:.1f}, {centre.y * dbu:.1f} um"


# CHECK

def main():
    if len(sys.argv) != 2:
        fail("usage: reach.py GDS")
    layout, top = read(sys.argv[1])
    dbu = layout.dbu

    nwell = region(layout, top, NWELL)
    dnwell = region(layout, top, DNWELL)
    diff = region(layout, top, DIFF)
    tap = region(layout, top, TAP)
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)
    if diff.is_empty():
        fail(f"no diffusion in {sys.argv[1]}")

    pdiff = diff & psdm
    ndiff = diff & nsdm
    ntap = tap & nsdm
    ptap = tap & psdm
    findings = []

    # Each well is measured on its own, so that a tap beyond a well's
    # edge counts for none of its diffusion.
    isolated = (dnwell - nwell).merged()
    substrate = [db.Region((diff.bbox() + tap.bbox()).enlarged(1, 1)) - nwell - dnwell]
    kinds = (
        ("p-diff", "n-tap", pdiff, ntap, [db.Region(well) for well in nwell.each()]),
        ("n-diff", "p-tap", ndiff, ptap, substrate + [db.Region(well) for well in isolated.each()]),
    )
    lines = []
    for name, tap_name, shapes, taps, wells in kinds:
        outside = shapes.dup()
        distances = []
        for well in wells:
            inside = shapes & well
            outside -= well
            if inside.is_empty():
                continue
            reach = taps & well
            if reach.is_empty():
                findings.append(f"{name} at {place(inside, dbu)} has no {tap_name} in its well")
                continue
            distances.append(greatest(inside, reach, dbu))
        if not outside.is_empty():
            findings.append(f"{name} at {place(outside, dbu)} lies outside its wells")
        if distances:
            lines.append(f"{name} to {tap_name}: {max(distances):.2f} um")

    for line in findings:
        print(line)
    if findings:
        sys.exit(1)
    for line in lines:
        print(line)


main()
