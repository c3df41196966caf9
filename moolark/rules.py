"""Two of the kit's layout rules measured on a drawn GDS: the substrate-tie distance of N+ areas (LU.b) and
the space beside wide metal lines."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

USAGE = """\
usage: python3 -m moolark.rules GDS CELL

Measures CELL of GDS and prints `name = value` lines:
  lu_b_worst_tie_distance_um  farthest point of an N+ area outside a well from a
                              substrate tie (limit 20 um), `none` without N+ areas
  lu_b_violations             parts of N+ areas more than 20 um from any tie
  RULE_worst_space_um         smallest space beside a line wider than the rule's
                              width over a run above its length, `none` when no
                              such space is under twice the limit
  RULE_violations             those spaces under the limit
Exits 1 on any violation, 2 on a missing or unreadable layout or cell.
"""

# layers as the kit's KLayout deck reads them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_DISTANCE_UM = 20.0

# A circumscribed 512-gon stands in for the circle of the tie distance: it lies at most 0.4 nm outside the
# circle at 20 um, under one database unit of the kit.
CIRCLE_POINTS = 512


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


# A line counts as wide when it is wider than width_um, and the space applies over a parallel run above run_um.
WIDE_RULES = [
    WideRule("m1_e", (8, 0), 0.30, 1.0, 0.22),
    WideRule("m1_f", (8, 0), 10.0, 10.0, 0.60),
    *[rule for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule in (WideRule(f"m{number}_e", layer, 0.39, 1.0, 0.24),
                   WideRule(f"m{number}_f", layer, 10.0, 10.0, 0.60))],
    WideRule("tm2_br", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


@dataclass
class TieResult:
    worst_um: float  # None without N+ areas, math.inf without ties
    violations: int


@dataclass
class WideResult:
    rule: WideRule
    worst_um: float  # None when no space below twice the limit
    violations: int


# layout access

def load(path, cell_name):
    """The layout and its cell; a missing or unreadable file or an absent cell is a RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"{path}: cannot read ({str(err).splitlines()[0]})") from None
    if not layout.has_cell(cell_name):
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _dbu(layout, microns):
    return int(round(microns / layout.dbu))


# LU.b

def _circle(radius):
    """Polygon around a circle of the radius, in database units, touching it at the middle of each side."""
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    return kdb.Polygon([kdb.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                        for k in range(CIRCLE_POINTS)])


def _uncovered(n_plus, ties, radius):
    if radius == 0:
        return n_plus - ties
    return n_plus - ties.minkowski_sum(_circle(radius))


def tie_regions(layout, cell):
    """N+ areas outside a well and substrate ties, derived as the kit's deck derives them."""
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    digisub = _region(layout, cell, DIGISUB)

    # p-well is everything that is neither n-well, nor blocked, nor the rim of a DigiSub area
    extent = kdb.Region(cell.bbox())
    digisub_rim = digisub - digisub.sized(-1)
    pwell = extent - _region(layout, cell, PWELL_BLOCK) - nwell - digisub_rim

    n_plus = (activ - psd - _region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    return n_plus.merged(), ties.merged()


def check_ties(layout, cell):
    n_plus, ties = tie_regions(layout, cell)
    if n_plus.is_empty():
        return TieResult(None, 0)
    limit = _dbu(layout, TIE_DISTANCE_UM)
    if ties.is_empty():
        return TieResult(math.inf, n_plus.count())

    violations = _uncovered(n_plus, ties, limit).merged().count()

    # worst distance by bisection in database units; the hull's diagonal covers every N+ point
    box = (n_plus + ties).bbox()
    low, high = -1, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if _uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return TieResult(high * layout.dbu, violations)


# space beside wide lines

def check_wide(layout, cell, rule):
    metal = _region(layout, cell, rule.layer)
    half = _dbu(layout, rule.width_um) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return WideResult(rule, None, 0)
    wide_edges = wide.edges()

    # The space check runs on the merged metal, so no edge of a wide line hides its neighbour, wide or not; a
    # pair counts when either of its edges lies on the outline of a wide part.
    def on_wide(edge):
        return not (kdb.Edges([edge]) & wide_edges).is_empty()

    def pairs(distance):
        found = metal.space_check(distance, False, kdb.Region.Euclidian, None, _dbu(layout, rule.run_um) + 1, None,
                                  True, kdb.Region.NoOppositeFilter, kdb.Region.NoRectFilter, False,
                                  kdb.Region.IgnoreProperties, kdb.Region.NeverIncludeZeroDistance)
        return [pair for pair in found.each() if on_wide(pair.first) or on_wide(pair.second)]

    limit = _dbu(layout, rule.space_um)
    worst = min((pair.distance() for pair in pairs(2 * limit)), default=None)
    return WideResult(rule, None if worst is None else worst * layout.dbu, len(pairs(limit)))


# command line

def _value(microns):
    if microns is None:
        return "none"
    if math.isinf(microns):
        return "inf"
    return f"{microns:.3f}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["-h"], ["--help"]):
        sys.stdout.write(USAGE)
        return 0
    if len(argv) != 2:
        sys.stderr.write(USAGE)
        return 2

    try:
        layout, cell = load(*argv)
        ties = check_ties(layout, cell)
        wide = [check_wide(layout, cell, rule) for rule in WIDE_RULES]
    except RuleError as err:
        sys.stderr.write(f"moolark.rules: {err}\n")
        return 2

    print(f"lu_b_worst_tie_distance_um = {_value(ties.worst_um)}")
    print(f"lu_b_violations = {ties.violations}")
    for result in wide:
        print(f"{result.rule.name}_worst_space_um = {_value(result.worst_um)}")
        print(f"{result.rule.name}_violations = {result.violations}")
    return 1 if ties.violations or any(result.violations for result in wide) else 0


if __name__ == "__main__":
    sys.exit(main())
