"""The kit's latch-up rule LU.b and its wide-metal spacing rules, measured on a GDS."""

import argparse
import os
import sys
from dataclasses import dataclass

try:
    import klayout.db as db
except ImportError:
    db = None

# GDS layers as the kit's KLayout deck reads them (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0
TIE_STEP_UM = 0.5
OCTAGON = 1


class KitRuleError(Exception):
    pass


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    wider_than_um: float
    run_above_um: float
    space_um: float
    outside: tuple = None


# rule name, layer, line wider than, parallel run above, least space
SPACING_RULES = [
    SpacingRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        SpacingRule(f"M{number}.e", layer, 0.39, 1.0, 0.24),
        SpacingRule(f"M{number}.f", layer, 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, outside=IND))


@dataclass
class Violation:
    rule: str
    space_um: float
    needed_um: float
    x_um: float
    y_um: float

    def line(self):
        return (f"{self.rule}: {self.space_um:.3f} um where {self.needed_um:.3f} um is needed, "
                f"at ({self.x_um:.3f}, {self.y_um:.3f})")


def load(path, top_name=None):
    if db is None:
        raise KitRuleError(f"{sys.executable} has no klayout module; run it with the Python in $PYTHON_EXE")
    if not os.path.isfile(path):
        raise KitRuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise KitRuleError(f"{path} can't be read as a layout: {error}") from None
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise KitRuleError(f"{path} has no cell {top_name}")
        if cell.bbox().empty():
            raise KitRuleError(f"{path} has no shape in {top_name}")
        return layout, cell

    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        raise KitRuleError(f"{path} has no top cell with any shape")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:4]) + (", ..." if len(names) > 4 else "")
        raise KitRuleError(f"{path} has {len(tops)} top cells ({listed}); name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, cell):
    """N+ areas in PWell, and those with any part beyond reach of a substrate tie."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # PWell is everything outside NWell, PWell blocks and the edges of DigiSub
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-microns(layout, 0.001))
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap

    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    # The deck grows the ties in octagon steps of 0.5 um, and so do we. Off the axes and diagonals
    # an octagon reaches up to 8% further than a circle, so a far corner can pass at 21 um.
    reach = ties
    grown = 0.0
    while grown < TIE_REACH_UM:
        reach = reach.sized(microns(layout, TIE_STEP_UM), OCTAGON)
        grown += TIE_STEP_UM

    # The deck flags only an area that no tie reaches at all. We flag an area with any part out of
    # reach, as the rule is worded, so a long area with one tie near its end fails.
    beyond = nplus - reach
    flagged = nplus.interacting(beyond) if not beyond.is_empty() else db.Region()
    return nplus.count(), [polygon.bbox() for polygon in flagged.each()]


def wide_lines(layout, metal, rule, cell):
    judged = metal
    if rule.outside is not None:
        judged = metal - shapes(layout, cell, rule.outside)
    half = microns(layout, rule.wider_than_um / 2)
    return judged.sized(-half).sized(half)


def spacing(layout, cell, rule):
    """Lines that the rule bears on, and its violations, each a merged marker with its least space."""
    metal = shapes(layout, cell, rule.layer)
    wide = wide_lines(layout, metal, rule, cell)
    if wide.is_empty():
        return db.Region(), []

    # The deck's check is shielded, and a wide line then hides its own edge from a wide neighbour,
    # so two wide lines at 0.23 um on Metal2 pass there. Ours is unshielded to catch them.
    pairs = metal.separation_check(wide, microns(layout, rule.space_um), False, db.Region.Euclidian,
                                   None, microns(layout, rule.run_above_um + 0.001), None, False)
    markers = pairs.polygons(1)
    markers.merge()
    found = []
    for marker in markers.each():
        inside = db.Region(marker)
        least = min(pair.distance() for pair in pairs.each()
                    if not (db.Region(pair.polygon(1)) & inside).is_empty())
        center = marker.bbox().center()
        found.append(Violation(rule.name, least * layout.dbu, rule.space_um,
                               center.x * layout.dbu, center.y * layout.dbu))
    return metal.interacting(wide), found


def wide_metal(layout, cell):
    lines = {}
    violations = []
    for rule in SPACING_RULES:
        measured, found = spacing(layout, cell, rule)
        lines[rule.layer] = lines.get(rule.layer, db.Region()) + measured
        violations += found
    count = sum(region.merged().count() for region in lines.values())
    violations.sort(key=lambda violation: violation.space_um / violation.needed_um)
    return count, violations


def measure(layout, cell):
    nplus_areas, far_areas = latchup(layout, cell)
    for box in far_areas:
        print(f"kit_rules: LU.b: N+ area in {cell.name} at ({box.left * layout.dbu:.3f}, "
              f"{box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) "
              f"has a part over {TIE_REACH_UM:g} um from any substrate tie", file=sys.stderr)
    if not nplus_areas:
        print(f"kit_rules: LU.b not checked on {cell.name}, it has no N+ active area outside an NWell",
              file=sys.stderr)

    wide_count, violations = wide_metal(layout, cell)
    for violation in violations:
        print(f"kit_rules: {violation.line()} in {cell.name}", file=sys.stderr)
    if not wide_count:
        print(f"kit_rules: wide-metal spacing not checked on {cell.name}, it has no line wide enough "
              f"for any of its rules", file=sys.stderr)
    return nplus_areas, len(far_areas), wide_count, len(violations)


def report(measured):
    """Totals over every layout, and each layout's shapes when there are several."""
    nplus_areas = sum(figures[0] for figures in measured.values())
    wide_count = sum(figures[2] for figures in measured.values())
    if len(measured) > 1:
        for name, figures in measured.items():
            print(f"latchup_shapes_{name} = {figures[0]}")
    print(f"latchup_shapes = {nplus_areas}")
    if nplus_areas:
        print(f"latchup_violations = {sum(figures[1] for figures in measured.values())}")
    if len(measured) > 1:
        for name, figures in measured.items():
            print(f"wide_metal_shapes_{name} = {figures[2]}")
    print(f"wide_metal_shapes = {wide_count}")
    if wide_count:
        print(f"wide_metal_violations = {sum(figures[3] for figures in measured.values())}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kusan.kit_rules", description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, when a single GDS has more than one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.top and len(arguments.gds) > 1:
            raise KitRuleError("--top needs a single GDS")
        measured = {}
        for path in arguments.gds:
            layout, cell = load(path, arguments.top)
            if cell.name in measured:
                raise KitRuleError(f"two layouts have the top cell {cell.name}")
            measured[cell.name] = measure(layout, cell)
        report(measured)
    except KitRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
