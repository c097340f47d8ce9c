import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)  # nSD:block marks Activ that is neither N+ nor P+
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


@dataclass
class Tier:
    width: float  # line wider than this
    run: float  # parallel run longer than this
    space: float


# WIDE-LINE SPACING
METAL_N = [Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6)]
WIDE_RULES = {
    "metal1": ((8, 0), [Tier(0.3, 1.0, 0.22)]),
    "metal2": ((10, 0), METAL_N),
    "metal3": ((30, 0), METAL_N),
    "metal4": ((50, 0), METAL_N),
    "metal5": ((67, 0), METAL_N),
    "topmetal2": ((134, 0), [Tier(5.0, 50.0, 5.0)]),
}

# Spaces are looked for up to this far beyond the required space. A margin found nowhere
# nearer is printed as this bound, which is a lower bound and never an overstatement.
SEARCH_UM = 2.0

# LU.b
STEP_UM = 0.01  # bisection stops when the bracket is this narrow
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def load(path, top):
    if not path.is_file():
        raise RuleError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        names = sorted(each.name for each in layout.top_cells())
        shown = ", ".join(names[:5]) + f" and {len(names) - 5} more" * (len(names) > 5)
        raise RuleError(f"{path} has no cell {top} (top cells: {shown or 'none'})")
    if cell.bbox().empty():
        raise RuleError(f"cell {top} in {path} is empty")
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(db.LayerInfo(*number))
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LATCH-UP
def lub_distance(layout, cell):
    """Largest distance in um from a point of N+ area in the substrate to its nearest tie, or None."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    # Isolated p-wells over nBuLay count as substrate, as they do in the kit's deck
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # The gate area under GatPoly (5/0) stays in the N+ area, as in the kit's LU.b deck,
    # because the channel belongs to the transistor that can trigger.
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        raise RuleError("there is N+ area outside an n-well and no substrate tie")

    # A coarse bracket with an octagon drawn round the circle, then the last 8% with
    # a 256-gon drawn inside it. N+ area within the coarse lower bound of a tie, and
    # ties out of reach of the rest, cannot change the result, so they are dropped.
    step = round(STEP_UM / layout.dbu)
    bound = int((nplus.bbox() + ties.bbox()).perimeter() / 2) + step
    low, high = bisect(nplus, ties, 0, bound, step, 8, False)
    nplus -= ties.minkowski_sum(polygon(low, 8, True))
    high = math.ceil(high / math.cos(math.pi / 8)) + 1
    ties = ties.interacting(nplus.sized(high))
    low, high = bisect(nplus, ties, low, high, step, CIRCLE_POINTS, True)

    left = nplus - ties.minkowski_sum(polygon(low, CIRCLE_POINTS, True))
    spot = (left if not left.is_empty() else nplus).bbox().center()
    return high * layout.dbu, (spot.x * layout.dbu, spot.y * layout.dbu)


def bisect(nplus, ties, low, high, step, corners, inside):
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(polygon(middle, corners, inside))).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def polygon(radius, corners, inside):
    """A regular polygon inside the circle of this radius, or outside it touching its edges."""
    reach = radius if inside else radius / math.cos(math.pi / corners)
    offset = 0 if inside else math.pi / corners
    points = []
    for index in range(corners):
        angle = 2 * math.pi * index / corners + offset
        x, y = reach * math.cos(angle), reach * math.sin(angle)
        points.append(db.Point(snap(x, inside), snap(y, inside)))
    return db.Polygon(points)


def snap(value, inside):
    # Towards the centre for a polygon inside the circle, away from it outside
    return int(value) if inside else int(math.copysign(math.ceil(abs(value)), value))


# SPACING
def spacing_margin(layout, cell, number, tiers):
    """Smallest space minus required space beside a wide line in um, or None with no wide line."""
    metal = region(layout, cell, number)
    dbu = layout.dbu
    margins = []
    for tier in tiers:
        half = round(tier.width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        search = round((tier.space + SEARCH_UM) / dbu)
        pairs = metal.separation_check(
            wide, search, metrics=db.Region.Projection, min_projection=round(tier.run / dbu) + 1
        )
        nearest = min((pair.distance() for pair in pairs.each()), default=search)
        margins.append(nearest * dbu - tier.space)
    return min(margins) if margins else None


def check_netlist(path, top):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s", text):
        raise RuleError(f"{path} has no .subckt {top}, so the GDS is not the circuit of this netlist")


def measure(path, top):
    layout, cell = load(path, top)
    figures, notes = [], []

    distance, spot = lub_distance(layout, cell)
    if distance is None:
        notes.append("no N+ area outside an n-well, so LU.b has nothing to measure")
    else:
        figures.append(("lub_distance_um", f"{distance:.3f}"))
        notes.append(f"farthest N+ area is near ({spot[0]:.2f}, {spot[1]:.2f}) um")

    margins = {}
    for name, (number, tiers) in WIDE_RULES.items():
        margin = spacing_margin(layout, cell, number, tiers)
        if margin is None:
            notes.append(f"no wide line on {name}")
            continue
        margins[name] = margin
        figures.append((f"spacing_margin_{name}_um", f"{margin:.3f}"))
        if margin >= SEARCH_UM - 1e-9:
            notes.append(f"{name} has no neighbour within {SEARCH_UM} um of the required space, so its margin is a lower bound")
    if margins:
        figures.append(("wide_spacing_margin_um", f"{min(margins.values()):.3f}"))
    else:
        notes.append("no wide line on any layer, so wide_spacing_margin_um is not printed")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("top")
    parser.add_argument("--netlist", type=Path, help="a netlist that must define the top cell")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.top)
        figures, notes = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
