# ==============================================================================
# guard_ring.py    substrate guard ring around the n-channel input devices
# ==============================================================================

# Reads a sky130 GDS, flattened, and finds the n-channel gates by their
# layers: poly over n+ diffusion outside the n-well. In ifamp these are M1,
# M2 and the capacitor MCC, so every input finger is among them. Run with a
# Python that has the klayout module:
#
#     python3 layout/guard_ring.py build/layout/ifamp.gds
#
# Exit status 0 is a pass, 1 a failed check, 2 a file that can't be judged.

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------

#         name          layer  datatype
LAYERS = {
    "nwell":        (64,   20),
    "diff":         (65,   20),
    "tap":          (65,   44),
    "poly":         (66,   20),
    "licon":        (66,   44),
    "li":           (67,   20),
    "mcon":         (67,   44),
    "met1":         (68,   20),
    "via1":         (68,   44),
    "met2":         (69,   20),
    "via2":         (69,   44),
    "met3":         (70,   20),
    "nsdm":         (93,   44),
    "psdm":         (94,   20),
}

# labels of each metal, as Magic writes them
LABELS = {
    "li":           (67,   5),
    "met1":         (68,   5),
    "met2":         (69,   5),
    "met3":         (70,   5),
}

# conductors from the ring's contacts up to met3
STACK = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]

GROUND = "VSS"


class Unjudged(Exception):
    """A file that can't be read or judged."""


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise Unjudged("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Unjudged("can't read %s: %s" % (path, str(problem).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unjudged("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return value * layout.dbu


def place(layout, box):
    return "(%.2f, %.2f)" % (microns(layout, box.center().x), microns(layout, box.center().y))


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

# Fingers grouped by the diffusion they cross. A finger's length is its
# edge on the diffusion's outline; its width is the rest of half its
# perimeter.
def n_channel_devices(layout, shapes):
    outside_well = shapes["diff"] & shapes["nsdm"]
    outside_well -= shapes["nwell"]
    gates = shapes["poly"] & outside_well
    fingers = list(gates.each_merged())
    outline = outside_well.edges()

    devices = []
    for diffusion in outside_well.each_merged():
        crossing = [finger for finger in fingers if diffusion.inside(finger.bbox().center())]
        if not crossing:
            continue
        first = db.Region(crossing[0])
        length = (first.edges() & outline).length() / 2
        devices.append({
            "diffusion": diffusion,
            "fingers":   crossing,
            "length":    microns(layout, length),
            "width":     microns(layout, first.edges().length() / 2 - length),
        })
    devices.sort(key=lambda device: (device["diffusion"].bbox().bottom, device["diffusion"].bbox().left))
    return devices, fingers


# ------------------------------------------------------------------------------
# rings
# ------------------------------------------------------------------------------

def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def inside(hole, shape):
    return (db.Region(shape) - db.Region(hole)).is_empty()


def enclosed(hole, fingers):
    return [finger for finger in fingers if inside(hole, finger)]


def closed_around(region, fingers):
    """True when a polygon of the region has a hole holding every finger."""
    for polygon in region.each_merged():
        for hole in holes_of(polygon):
            if len(enclosed(hole, fingers)) == len(fingers):
                return True
    return False


# ------------------------------------------------------------------------------
# connection to ground
# ------------------------------------------------------------------------------

def names_at(layout, top, contact):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in STACK:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = extractor.make_layer(index if index is not None else layout.layer(), name)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[STACK[-1]])
    for name, number in LABELS.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        text = extractor.make_text_layer(index, name + "_text")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    net = extractor.probe_net(layers["licon"], contact.bbox().center())
    if net is None or not net.name:
        return []
    return sorted(set(part.strip() for part in net.name.split(",")))


# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

def check(path):
    layout, top = read_layout(path)
    shapes = {name: flat_region(layout, top, name) for name in LAYERS}
    print("guard_ring: %s, top cell %s" % (path, top.name))

    # n-channel devices
    devices, fingers = n_channel_devices(layout, shapes)
    if not fingers:
        return "no n-channel gate in the layout"
    print("n-channel devices: %d, fingers: %d" % (len(devices), len(fingers)))
    for number, device in enumerate(devices, 1):
        print("  device %d at %s: %d fingers, W %.3f um, L %.3f um" % (
            number, place(layout, device["diffusion"].bbox()), len(device["fingers"]),
            device["width"], device["length"]))

    # substrate tap and its closed rings
    substrate_tap = shapes["tap"] & shapes["psdm"]
    substrate_tap -= shapes["nwell"]
    pieces = list(substrate_tap.each_merged())
    rings = [polygon for polygon in pieces if polygon.holes() > 0]
    print("substrate tap: %d pieces, %d closed" % (len(pieces), len(rings)))
    if not pieces:
        return "no substrate tap in the layout"

    # the ring that holds most fingers
    best_ring, best_hole, best_count = None, None, -1
    for polygon in rings:
        for hole in holes_of(polygon):
            count = len(enclosed(hole, fingers))
            if count > best_count:
                best_ring, best_hole, best_count = polygon, hole, count
    if best_ring is None:
        return "no closed ring of substrate tap: every piece is open"
    print("ring at %s: encloses %d of %d fingers" % (
        place(layout, best_ring.bbox()), best_count, len(fingers)))
    if best_count < len(fingers):
        out = [finger for finger in fingers if not inside(best_hole, finger)]
        if best_count == 0:
            return "no closed ring of substrate tap encloses the n-channel fingers"
        return "%d of %d fingers lie outside the ring, the first at %s" % (
            len(out), len(fingers), place(layout, out[0].bbox()))

    # contacts along the ring
    ring = db.Region(best_ring)
    contacts = shapes["licon"] & ring
    li = shapes["li"] & ring
    cuts = shapes["mcon"] & li
    met1 = shapes["met1"] & ring
    print("contacts on the ring: licon %d, mcon %d" % (contacts.count(), (cuts & met1).count()))
    if contacts.is_empty():
        return "the ring has no licon to li"
    if (cuts & met1).is_empty():
        return "the ring has no mcon to met1"
    if not closed_around(li, fingers):
        return "the li over the ring is not closed around the fingers"
    if not closed_around(met1, fingers):
        return "the met1 over the ring is not closed around the fingers"

    # net of the ring
    names = names_at(layout, top, next(contacts.each()))
    print("ring net: %s" % (", ".join(names) if names else "no label"))
    if names != [GROUND]:
        return "the ring is not tied to %s alone" % GROUND
    return None


def main(arguments):
    if len(arguments) != 1:
        print("usage: guard_ring.py FILE.gds", file=sys.stderr)
        return 2
    try:
        problem = check(arguments[0])
    except Unjudged as reason:
        print("guard_ring: ERROR: %s" % reason)
        return 2
    if problem:
        print("guard_ring: FAIL: %s" % problem)
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
