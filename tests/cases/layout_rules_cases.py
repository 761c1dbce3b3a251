import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, polygon):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(polygon)

    def contact(self, x, y, metal=True):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if metal:
            self.box(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def tie(self, x1, y1, x2, y2, contact=True, metal=True):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            self.contact((x1 + x2) / 2, (y1 + y2) / 2, metal)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def device(self):
        self.tie(0, 0, 2, 2)
        self.nplus(3, 0, 5, 2)

    def write(self, folder, name, suffix="gds"):
        self.layout.write(os.path.join(folder, f"{name}.{suffix}"))


def ring(outer, inner):
    polygon = db.DPolygon(db.DBox(-outer, -outer, outer, outer))
    polygon.insert_hole(db.DBox(-inner, -inner, inner, inner))
    return polygon


def line_pair(case, layer, x, width, length, space, neighbour):
    case.box(layer, x, 0, x + width, length)
    case.box(layer, x + width + space, 0, x + width + space + neighbour, length)


def lub_cases(folder):
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(10, 0, 12, 2)
    case.write(folder, "lub_near")

    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(25, 0, 27, 2)
    case.write(folder, "lub_far")

    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(4, 5, 7, 9)
    case.write(folder, "lub_diagonal")

    # the nearer area is drawn first and on the left in one file, last and on the right in the other
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(-12, 0, -10, 2)
    case.nplus(19, 0, 21, 2)
    case.write(folder, "lub_order_a")

    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(-19, 0, -17, 2)
    case.nplus(10, 0, 12, 2)
    case.write(folder, "lub_order_b")

    # the farthest point is the middle of the area, not one of its corners
    case = Case()
    case.polygon(ACTIV, ring(12, 10))
    case.polygon(PSD, ring(12.1, 9.9))
    for x, y in ((-11, 0), (11, 0), (0, -11), (0, 11)):
        case.contact(x, y)
    case.nplus(-1, -1, 1, 1)
    case.write(folder, "lub_ring")

    # p+ without a contact, p+ with a contact but no Metal1, and p+ in an n-well are no ties,
    # and n+ in an n-well is no N+ area of the rule
    case = Case()
    case.tie(0, 0, 2, 2)
    case.nplus(14, 0, 16, 2)
    case.tie(18, 0, 20, 2, contact=False)
    case.tie(14, 5, 16, 7, metal=False)
    case.tie(14, -7, 16, -5)
    case.box(NWELL, 13, -8, 17, -4)
    case.nplus(60, 0, 62, 2)
    case.box(NWELL, 59, -1, 63, 3)
    case.write(folder, "lub_definition")

    case = Case()
    case.nplus(0, 0, 2, 2)
    case.box(METAL1, 0, 0, 2, 2)
    case.write(folder, "lub_no_tie")


def metal_cases(folder):
    for name, space in (("m1_meets", 0.25), ("m1_breaks", 0.20)):
        case = Case()
        case.device()
        line_pair(case, METAL1, 20, 0.5, 5, space, 0.2)
        case.write(folder, name)

    for name, space in (("m2_meets", 0.26), ("m2_breaks", 0.22)):
        case = Case()
        case.device()
        line_pair(case, METAL2, 20, 1.0, 5, space, 0.2)
        case.write(folder, name)

    for name, space in (("m2_wide_meets", 0.65), ("m2_wide_breaks", 0.5)):
        case = Case()
        case.device()
        line_pair(case, METAL2, 20, 12, 20, space, 0.4)
        case.write(folder, name)

    for name, space in (("tm2_meets", 5.5), ("tm2_breaks", 4.0)):
        case = Case()
        case.device()
        line_pair(case, TOPMETAL2, 20, 6, 60, space, 2)
        case.write(folder, name)

    # two wide lines with unequal spaces, in both orders
    for name, first, second in (("m3_order_a", 0.30, 0.22), ("m3_order_b", 0.22, 0.30)):
        case = Case()
        case.device()
        line_pair(case, METAL3, 20, 1.0, 5, first, 0.2)
        line_pair(case, METAL3, 30, 1.0, 5, second, 0.2)
        case.write(folder, name)

    # a short parallel run and two narrow lines need only the plain space
    case = Case()
    case.device()
    case.box(METAL4, 20, 0, 21, 5)
    case.box(METAL4, 21.22, 0, 21.42, 0.8)
    line_pair(case, METAL4, 25, 0.2, 5, 0.22, 0.2)
    case.write(folder, "m4_not_wide")


def broken_cases(folder):
    case = Case()
    case.nplus(0, 0, 2, 2)
    case.tie(3, 0, 5, 2, contact=False)
    case.write(folder, "no_metal")

    case = Case()
    line_pair(case, METAL2, 0, 1.0, 5, 0.3, 0.2)
    case.write(folder, "no_active")

    case = Case()
    case.device()
    case.write(folder, "oasis", "oas")

    with open(os.path.join(folder, "lub_near.gds"), "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(data[: len(data) // 2])
    with open(os.path.join(folder, "garbled.gds"), "w") as target:
        target.write("HEADER 600\nBGNLIB garbled\n\x00\x17 no layout here\n")


def main():
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: layout_rules_cases.py FOLDER")
    folder = sys.argv[1]
    lub_cases(folder)
    metal_cases(folder)
    broken_cases(folder)


main()
