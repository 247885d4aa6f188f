"""Our own measurement of two SG13G2 layout rules on a built GDS: LU.b and the wide-metal spacing.

python3 -m frontend.rules build/gds/*.gds prints the figures of every cell and exits non-zero on a
violation or on a file that can't be read.
"""
import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LATCHUP_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float  # the line is wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float


SPACING_RULES = [
    SpacingRule("M1 wide", "Metal1", 0.3, 1.0, 0.22),
    *[SpacingRule(f"M{n} wide", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[SpacingRule(f"M{n} 10um", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    SpacingRule("TM2 wide", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The file can't be measured: missing, unreadable or without a single top cell."""


@dataclass
class SpacingResult:
    rule: SpacingRule
    smallest_um: float | None  # smallest space beside a wide line within twice the rule
    violations: int


@dataclass
class LatchupResult:
    worst_um: float | None  # farthest point of N+ outside a well from a substrate tie
    nplus_area_um2: float


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, METAL[rule.layer])
    half = int(round(rule.width_um / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return SpacingResult(rule, None, 0)

    probe = int(round(2 * rule.space_um / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    pairs = metal.space_check(probe, False, db.Metrics.Projection, None, run, None)
    smallest = None
    violations = 0
    for pair in pairs.each():
        marker = db.Region(pair.polygon(0)).sized(1)
        if marker.overlapping(wide).is_empty():
            continue
        distance = pair.distance() * dbu
        if smallest is None or distance < smallest:
            smallest = distance
        if distance < rule.space_um - dbu / 2:
            violations += 1
    return SpacingResult(rule, smallest, violations)


def latchup(layout, cell):
    """Distance from the farthest part of any N+ area outside a well to a contacted substrate tie.

    The ties are grown with octagonal corners, so a point counts as covered only where it is
    truly within the distance; between the axes and the diagonals the figure reads a little high.
    """
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    nplus = activ - psd - well
    area = nplus.area() * dbu * dbu
    if nplus.is_empty():
        return LatchupResult(0.0, 0.0)
    ties = ((activ & psd) - well).interacting(region(layout, cell, CONT))
    if ties.is_empty():
        return LatchupResult(None, area)

    def covered(distance):
        return (nplus - ties.sized(distance)).is_empty()

    low, high = 0, int(round(10 * LATCHUP_UM / dbu))
    if not covered(high):
        return LatchupResult(None, area)
    while high - low > 10:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return LatchupResult(high * dbu, area)


def measure(path):
    layout, cell = load(path)
    return cell.name, latchup(layout, cell), [spacing(layout, cell, rule) for rule in SPACING_RULES]


def report(path):
    """Prints one cell's figures; returns True where every rule holds."""
    name, lu, spaces = measure(path)
    ok = True
    if lu.nplus_area_um2 == 0:
        print(f"{name}: LU.b no N+ area outside a well")
    elif lu.worst_um is None:
        print(f"{name}: LU.b N+ area of {lu.nplus_area_um2:.1f} um2 beyond {10 * LATCHUP_UM:.0f} um of any substrate tie: FAIL")
        ok = False
    else:
        verdict = "ok" if lu.worst_um <= LATCHUP_UM else "FAIL"
        ok &= lu.worst_um <= LATCHUP_UM
        print(f"{name}: LU.b farthest N+ {lu.worst_um:.2f} um from a tie, at most {LATCHUP_UM:.0f}: {verdict}")
    for result in spaces:
        rule = result.rule
        if result.smallest_um is None:
            found = "none within twice the rule"
        else:
            found = f"smallest {result.smallest_um:.3f} um"
        verdict = "ok" if result.violations == 0 else f"FAIL ({result.violations})"
        ok &= result.violations == 0
        print(f"{name}: {rule.name} space beside lines over {rule.width_um:g} um, run over {rule.run_um:g} um:"
              f" {found}, at least {rule.space_um:g}: {verdict}")
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    ok = True
    for path in args.gds:
        try:
            ok &= report(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
