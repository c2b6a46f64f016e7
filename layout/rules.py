"""Latch-up tie distance and wide-line spacing, measured on a GDS apart from the kit's deck."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0

# a circle of this many sides, drawn inside the true one, so that a distance is never read short
CIRCLE_SIDES = 128


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[
        rule
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
        for rule in (
            WideRule("Mn.e", metal, 0.39, 1.0, 0.24),
            WideRule("Mn.f", metal, 10.0, 10.0, 0.6),
        )
    ],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: tuple
    text: str

    def __str__(self):
        left, bottom, right, top = self.box
        return f"{self.rule} {self.layer} at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um: {self.text}"


class RuleError(RuntimeError):
    pass


def load(gds_path, cell_name=None):
    path = Path(gds_path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _circle(radius):
    # inscribed polygon: the vertices lie on the circle, so every flagged point is truly that far
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)), round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def tie_distance(layout, cell, distance_um=TIE_DISTANCE_UM):
    """LU.b: every part of an N+ area outside a well within the distance of a contacted p+ substrate tie."""
    dbu = layout.dbu
    active = region(layout, cell, "Activ")
    p_implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    n_plus = active - p_implant - region(layout, cell, "nSD.block") - well
    ties = ((active & p_implant) - well).interacting(region(layout, cell, "Cont"))

    if n_plus.is_empty():
        return []
    reach = db.Region()
    radius = round(distance_um / dbu)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(_circle(radius), False))
    far = (n_plus - reach.merged()).merged()
    return [
        Violation("LU.b", "Activ", _box_um(part.bbox(), dbu), f"N+ more than {distance_um:g} um from a substrate tie")
        for part in far.each()
    ]


def _overlap(first, second):
    if first.dy() == 0 and second.dy() == 0:
        low, high = sorted((first.p1.x, first.p2.x)), sorted((second.p1.x, second.p2.x))
    elif first.dx() == 0 and second.dx() == 0:
        low, high = sorted((first.p1.y, first.p2.y)), sorted((second.p1.y, second.p2.y))
    else:
        return min(first.length(), second.length())
    return max(0, min(low[1], high[1]) - max(low[0], high[0]))


def wide_spacing(layout, cell, rule):
    """Space beside the parts of a line wider than the rule's width, where the parallel run exceeds its run."""
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    half = round(rule.width_um / dbu / 2)

    # an opening by half the width keeps only what is strictly wider
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # no shielding, because the wide part lies on its own line, which would hide every neighbour
    pairs = wide.separation_check(
        metal,
        round(rule.space_um / dbu),
        False,
        db.Metrics.Euclidian,
        None,
        round(rule.run_um / dbu) + 1,
        None,
        False,
    )
    found = []
    for pair in pairs.each():
        run = _overlap(pair.first, pair.second) * dbu
        found.append(
            Violation(
                rule.name,
                rule.layer,
                _box_um(pair.bbox(), dbu),
                f"space {pair.distance() * dbu:.3f} um against {rule.space_um:g} um beside a line wider than "
                f"{rule.width_um:g} um (run {run:.3f} um)",
            )
        )
    return found


def measured(layout, cell):
    """What the rules found to measure: N+ areas and ties, and wide parts per rule and layer."""
    active = region(layout, cell, "Activ")
    p_implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    counts = {
        "N+ areas": (active - p_implant - region(layout, cell, "nSD.block") - well).count(),
        "ties": ((active & p_implant) - well).interacting(region(layout, cell, "Cont")).count(),
    }
    for rule in WIDE_RULES:
        half = round(rule.width_um / layout.dbu / 2)
        counts[f"{rule.name} {rule.layer} wide parts"] = region(layout, cell, rule.layer).sized(-half).sized(half).count()
    return counts


def check(gds_path, cell_name=None):
    layout, cell = load(gds_path, cell_name)
    found = tie_distance(layout, cell)
    for rule in WIDE_RULES:
        found.extend(wide_spacing(layout, cell, rule))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.gds, arguments.cell)
        counts = measured(*load(arguments.gds, arguments.cell))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for violation in found:
        print(violation)
    print("rules: measured " + ", ".join(f"{count} {name}" for name, count in counts.items()))
    rules = ", ".join(sorted({rule.name for rule in WIDE_RULES} | {"LU.b"}))
    print(f"rules: {len(found)} violations of {rules} in {arguments.gds}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
