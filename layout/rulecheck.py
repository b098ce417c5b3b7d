import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0
LU_B_RESOLUTION_UM = 0.005
COARSE_SIDES = 16
FINE_SIDES = 64

# rule, wider than (um), parallel run above (um), least space (um)
METAL1_RULES = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]


def metal_rules(number):
    return [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6)]


WIDE_SPACE = [
    ("Metal1", (8, 0), METAL1_RULES),
    ("Metal2", (10, 0), metal_rules(2)),
    ("Metal3", (30, 0), metal_rules(3)),
    ("Metal4", (50, 0), metal_rules(4)),
    ("Metal5", (67, 0), metal_rules(5)),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

# Spaces are measured up to this far beyond the required space, so that a passing core still gets a margin.
WINDOW_UM = 2.0


class CheckError(Exception):
    pass


class Drawn:
    def __init__(self, path, top_name):
        if not os.path.isfile(path):
            raise CheckError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}")
        self.top = self.layout.cell(top_name)
        if self.top is None:
            raise CheckError(f"no top cell {top_name} in {path}")
        self.dbu = self.layout.dbu

    def region(self, source):
        index = self.layout.find_layer(*source)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def dbu_of(self, um):
        return int(round(um / self.dbu))

    def place(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"

    def span(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
                f"..({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})")


def disk(radius, sides):
    # The vertices lie on the circle, so the grown ties fall short of it and the distance reads a little long.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def latchup(drawn):
    # wells as the kit's deck derives them
    activ = drawn.region(ACTIV)
    digisub = drawn.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-drawn.dbu_of(0.001))
    not_pwell = drawn.region(NWELL) + drawn.region(PWELL_BLOCK) + digisub_gap
    n_plus = activ - drawn.region(PSD) - drawn.region(NSD_BLOCK) - not_pwell
    ties = (activ & drawn.region(PSD)) - not_pwell
    n_plus.merge()

    if n_plus.is_empty():
        return 0.0, None, []
    if ties.is_empty():
        return math.inf, n_plus.bbox(), [n_plus.bbox()]

    def beyond(distance, sides=FINE_SIDES):
        if distance == 0:
            return n_plus - ties
        return n_plus - ties.minkowski_sum(disk(distance, sides))

    def search(low, high, sides):
        while high - low > step:
            middle = (low + high) // 2
            if beyond(middle, sides).is_empty():
                high = middle
            else:
                low = middle
        return low, high

    # search the least distance that covers every point of the N+ area
    # The coarse disk holds a circle of cos(pi/16) times its radius, so its answer brackets the fine search.
    step = max(1, drawn.dbu_of(LU_B_RESOLUTION_UM))
    reach = n_plus.bbox() + ties.bbox()
    _, coarse = search(0, int(math.hypot(reach.width(), reach.height())) + 1, COARSE_SIDES)
    low, high = search(max(0, int(coarse * math.cos(math.pi / COARSE_SIDES)) - step), coarse + step, FINE_SIDES)

    worst = next(beyond(low).each_merged()).bbox()
    far = beyond(drawn.dbu_of(LU_B_UM))
    return high * drawn.dbu, worst, [p.bbox() for p in far.each_merged()]


def wide_space(drawn):
    worst = (math.inf, None)
    violations = []
    for layer, source, rules in WIDE_SPACE:
        metal = drawn.region(source)
        if metal.is_empty():
            continue
        lines = metal - drawn.region(IND) if layer == "TopMetal2" else metal
        for rule, width, run, space in rules:
            half = drawn.dbu_of(width / 2)
            wide = lines.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # A run of exactly the limit is allowed, hence one database unit more.
            pairs = metal.separation_check(wide, drawn.dbu_of(space + WINDOW_UM),
                                           metrics=db.Metrics.Projection,
                                           min_projection=drawn.dbu_of(run) + 1)
            for pair in pairs.each():
                margin = round(pair.distance() * drawn.dbu - space, 6)
                text = (f"{layer} {rule} space {margin + space:.3f} um, {space:.3f} required beside a line wider than "
                        f"{width:g} um over a run above {run:g} um, at {drawn.place(pair.bbox())}")
                if margin < worst[0]:
                    worst = (margin, text)
                if margin < 0:
                    violations.append(text)
    return worst[0], worst[1], violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the space beside wide lines on a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--top", default="rrbuf")
    args = parser.parse_args(argv)

    try:
        drawn = Drawn(args.gds, args.top)
    except CheckError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 2

    lu_b, lu_b_place, far = latchup(drawn)
    margin, margin_text, crowded = wide_space(drawn)

    print(f"lu_b_worst_um = {lu_b:.3f}")
    print(f"wide_space_margin_um = {margin:.3f}")
    if lu_b_place is not None:
        print(f"worst LU.b: N+ Activ {lu_b:.3f} um from a substrate tie at {drawn.place(lu_b_place)}")
    if margin_text is not None:
        print(f"worst wide-line space: {margin_text}")
    violations = [f"violation LU.b: N+ Activ beyond {LU_B_UM:g} um of a substrate tie in {drawn.span(box)}"
                  for box in far]
    violations += [f"violation {text}" for text in crowded]
    for line in violations:
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
