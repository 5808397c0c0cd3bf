# ==============================================================================
# guard_ring_cases.py    small GDS cases for the guard ring check
# ==============================================================================

# Writes one GDS file a case into the folder given, on the sky130 layers
# that layout/guard_ring.py reads. Lengths are in um. The layer numbers are
# written again here, not imported from the check, so that a wrong number
# in the check is not copied into its cases.

import os
import sys

import klayout.db as db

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
    "nsdm":         (93,   44),
    "psdm":         (94,   20),
    "met1_label":   (68,   5),
    "met2_label":   (69,   5),
}

TAP_WIDTH = 0.41
CUT       = 0.17
CUT_PITCH = 0.5


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# n-channel device of vertical fingers, 2 um wide, L 0.15, left edge at x
def device(case, x, y, fingers):
    right = x + 0.5 + fingers * 0.65
    case.rect("diff", x, y, right, y + 2.0)
    case.rect("nsdm", x - 0.125, y - 0.125, right + 0.125, y + 2.125)
    for index in range(fingers):
        left = x + 0.5 + index * 0.65
        case.rect("poly", left, y - 0.13, left + 0.15, y + 2.13)
    return right


# Tap strip with its layers; skip leaves those layers out.
def strip(case, x1, y1, x2, y2, kind="p", skip=()):
    implant = "psdm" if kind == "p" else "nsdm"
    for layer in ("tap", implant, "li", "met1"):
        if layer not in skip and not (layer == implant and "tap" in skip):
            case.rect(layer, x1, y1, x2, y2)
    along = x2 - x1 >= y2 - y1
    start, end = (x1, x2) if along else (y1, y2)
    middle = (y1 + y2) / 2 if along else (x1 + x2) / 2
    position = start + 0.2
    while position + CUT <= end - 0.2:
        for layer in ("licon", "mcon"):
            if layer in skip:
                continue
            if along:
                case.rect(layer, position, middle - CUT / 2, position + CUT, middle + CUT / 2)
            else:
                case.rect(layer, middle - CUT / 2, position, middle + CUT / 2, position + CUT)
        position += CUT_PITCH


# Closed ring by its outer edge. gap cuts the right side in the layers
# that gap_layers names, from y = gap[0] to gap[1].
def ring(case, x1, y1, x2, y2, kind="p", skip=(), gap=None, gap_layers=()):
    width = TAP_WIDTH
    strip(case, x1, y1, x2, y1 + width, kind, skip)
    strip(case, x1, y2 - width, x2, y2, kind, skip)
    strip(case, x1, y1, x1 + width, y2, kind, skip)
    if gap is None:
        strip(case, x2 - width, y1, x2, y2, kind, skip)
        return
    low, high = gap
    others = {"tap", "li", "met1", "licon", "mcon"} - set(gap_layers)
    strip(case, x2 - width, y1, x2, low, kind, set(skip) | others)
    strip(case, x2 - width, high, x2, y2, kind, set(skip) | others)
    strip(case, x2 - width, y1, x2, y2, kind, set(skip) | set(gap_layers))


# VSS rail of met1 under the ring's bottom strip, labelled
def rail(case, x1, x2, y, name="VSS"):
    case.rect("met1", x1, y - 1.0, x2, y + 0.2)
    if name:
        case.label("met1", name, x1 + 0.5, y - 0.5)


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

# Two devices of 2 and 3 fingers in a ring 10 um wide; each change below
# is one case.
def standard(ring_options=None, rail_name="VSS", extra=None):
    case = Case()
    device(case, 2.0, 2.0, 2)
    device(case, 2.0, 5.0, 3)
    if ring_options is not False:
        ring(case, 0.0, 0.0, 10.0, 9.0, **(ring_options or {}))
    rail(case, -1.0, 11.0, 0.0, rail_name)
    if extra:
        extra(case)
    return case


def two_rings(enclosing_left, split):
    case = Case()
    left, right = (0.0, 12.0)
    ring(case, left, 0.0, left + 10.0, 9.0)
    ring(case, right, 0.0, right + 10.0, 9.0)
    rail(case, -1.0, 23.0, 0.0)
    full, other = (left, right) if enclosing_left else (right, left)
    device(case, full + 2.0, 2.0, 3)
    if split:
        device(case, other + 2.0, 5.0, 1)
    else:
        device(case, full + 2.0, 5.0, 2)
    return case


def tied_by_via(case):
    case.rect("met1", 4.0, 8.7, 4.6, 10.4)
    case.rect("via1", 4.15, 9.85, 4.45, 10.15)
    case.rect("met2", -1.0, 9.7, 11.0, 10.4)
    case.label("met2", "VSS", -0.5, 10.0)


def shorted(case):
    case.label("met1", "VDD", 5.0, 8.8)


def finger_outside(case):
    device(case, 12.0, 2.0, 1)


# A finger whose right edge lies on the ring's inner edge, or 5 nm past it.
def finger_at(offset):
    def draw(case):
        edge = 10.0 - TAP_WIDTH + offset
        case.rect("diff", edge - 1.0, 6.0, edge, 7.5)
        case.rect("nsdm", edge - 1.125, 5.875, edge, 7.625)
        case.rect("poly", edge - 0.15, 5.87, edge, 7.63)
    return draw


CASES = {
    "closed":           lambda: standard(),
    "gap":              lambda: standard({"gap": (4.0, 5.0), "gap_layers": ("tap", "li", "met1")}),
    "gap_5nm":          lambda: standard({"gap": (4.0, 4.005), "gap_layers": ("tap",)}),
    "finger_out":       lambda: standard(extra=finger_outside),
    "finger_on_edge":   lambda: standard(extra=finger_at(0.0)),
    "finger_past_edge": lambda: standard(extra=finger_at(0.005)),
    "no_ring":          lambda: standard(False),
    "n_tap_ring":       lambda: standard({"kind": "n"}),
    "li_gap":           lambda: standard({"gap": (4.0, 5.0), "gap_layers": ("li", "mcon", "licon")}),
    "met1_gap":         lambda: standard({"gap": (4.0, 5.0), "gap_layers": ("met1", "mcon")}),
    "no_licon":         lambda: standard({"skip": ("licon",)}),
    "no_mcon":          lambda: standard({"skip": ("mcon",)}),
    "untied":           lambda: standard(rail_name="VDD"),
    "unlabelled":       lambda: standard(rail_name=None),
    "shorted":          lambda: standard(extra=shorted),
    "tied_by_via":      lambda: standard(rail_name=None, extra=tied_by_via),
    "ring_left":        lambda: two_rings(True, False),
    "ring_right":       lambda: two_rings(False, False),
    "split_left":       lambda: two_rings(True, True),
    "split_right":      lambda: two_rings(False, True),
}


def no_gate():
    case = Case()
    ring(case, 0.0, 0.0, 10.0, 9.0)
    rail(case, -1.0, 11.0, 0.0)
    return case


def two_tops():
    case = standard()
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*LAYERS["met1"])).insert(db.DBox(0, 0, 1, 1))
    return case


CASES["no_gate"] = no_gate
CASES["two_tops"] = two_tops


def main(arguments):
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(folder, name)
        print(name)

    # not a GDS file
    with open(os.path.join(folder, "garbled.gds"), "w") as channel:
        channel.write("this is not a GDS stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
