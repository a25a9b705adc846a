"""Latch-up and wide-metal spacing figures."""

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

from powvane.measure import figure

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
NONE_FOUND_UM = 999.0
COARSE_SIDES = 32
FINE_SIDES = 512
SEARCH_FACTOR = 2.0


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    exempt: str = ""


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt="IND"),
]


class RulesError(Exception):
    """A layout that can't be measured."""


def read_cell(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable GDS file ({error})") from None
    if name:
        if not layout.has_cell(name):
            raise RulesError(f"{path}: no cell named {name}")
        return layout, layout.cell(name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RulesError(f"{path}: {len(tops)} top cells, so name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# LU.b derivation, as in the kit's deck (common derivations and section 7.2)
def latchup_layers(layout, cell):
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    digisub = shapes(layout, cell, "DigiSub")
    digisub_gap = digisub - digisub.sized(-1)
    outside_pwell = shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell.block") + digisub_gap
    nactiv = activ - (psd + shapes(layout, cell, "nSD.block"))
    pactiv = activ & psd
    return nactiv - outside_pwell, pactiv - outside_pwell


def disk(radius, sides):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), sides)


def beyond(nplus, ties, radius, sides=FINE_SIDES):
    """N+ parts farther than radius (dbu) from every tie, with an inscribed polygon for the circle."""
    return nplus - ties.minkowski_sum(disk(radius, sides))


def smallest_reach(nplus, ties, low, high, sides):
    """Smallest radius in (low, high] whose reach covers nplus, where low does not and high does."""
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if beyond(nplus, ties, middle, sides).is_empty():
            high = middle
        else:
            low = middle
    return high


def worst_tie_distance(nplus, ties):
    """Largest distance in dbu from any point of nplus to ties, rounded up to 1 dbu."""
    box = (nplus + ties).bbox()
    bound = int(math.hypot(box.width(), box.height()) * 1.01) + 2

    # Bracket with a coarse polygon first, because each Minkowski sum with the fine one is slow.
    coarse = smallest_reach(nplus, ties, 0, bound, COARSE_SIDES)
    floor = max(0, int((coarse - 1) * math.cos(math.pi / COARSE_SIDES)) - 1)
    return smallest_reach(nplus, ties, floor, coarse, FINE_SIDES)


def latchup_figures(layout, cell):
    nplus, ties = latchup_layers(layout, cell)
    nplus.merge()
    ties.merge()
    if nplus.is_empty():
        print("LU.b: no N+ area outside a well, so the worst distance is printed as 0", flush=True)
        figure("lub_worst_um", 0)
        figure("lub_violations", 0)
        return
    if ties.is_empty():
        print(f"LU.b: {nplus.count()} N+ areas outside a well and no substrate tie, so the worst distance is printed as {NONE_FOUND_UM:g}", flush=True)
        figure("lub_worst_um", NONE_FOUND_UM)
        figure("lub_violations", nplus.count())
        return
    worst = worst_tie_distance(nplus, ties) * layout.dbu

    # Count every N+ part beyond reach. The kit's deck flags only N+ areas that no tie reaches at all.
    far = beyond(nplus, ties, to_dbu(layout, TIE_REACH_UM))
    print(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties", flush=True)
    figure("lub_worst_um", worst)
    figure("lub_violations", far.count())


# Wide-metal spacing, as in the kit's deck (sections 5.16, 5.17 and 5.25)
def wide_pairs(metal, wide, distance, run):
    # Turn shielding off, because a wide part lies on its own line's edges and would hide every pair
    # where both lines are wide (the kit's deck misses those). A pair can then be seen through a thin line.
    return metal.separation_check(wide, distance, shielded=False, min_projection=run)


def wide_rule_figures(layout, cell, rule):
    """(smallest spacing in um or None, violation count) for one rule."""
    metal = shapes(layout, cell, rule.layer)
    metal.merge()
    if metal.is_empty():
        return None, 0
    base = metal - shapes(layout, cell, rule.exempt) if rule.exempt else metal
    half = to_dbu(layout, rule.width_um / 2)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    run = to_dbu(layout, rule.run_um) + to_dbu(layout, 0.001)
    space = to_dbu(layout, rule.space_um)
    found = wide_pairs(metal, wide, int(space * SEARCH_FACTOR), run)
    distances = [pair.distance() * layout.dbu for pair in found.each()]
    markers = wide_pairs(metal, wide, space, run).polygons(1)
    markers.merge()
    return (min(distances) if distances else None), markers.count()


def wide_figures(layout, cell):
    worst, worst_rule, violations = None, None, 0
    for rule in WIDE_RULES:
        smallest, count = wide_rule_figures(layout, cell, rule)
        violations += count
        if count:
            print(f"{rule.name}: {count} places under {rule.space_um:g} um beside {rule.layer} wider than {rule.width_um:g} um", flush=True)
        if smallest is not None and (worst is None or smallest < worst):
            worst, worst_rule = smallest, rule
    if worst is None:
        print(f"wide spacing: no pair within {SEARCH_FACTOR:g} times its rule, so the worst spacing is printed as {NONE_FOUND_UM:g}", flush=True)
        worst = NONE_FOUND_UM
    else:
        print(f"wide spacing: smallest under {worst_rule.name} ({worst_rule.space_um:g} um on {worst_rule.layer})", flush=True)
    figure("wide_space_worst_um", worst)
    figure("wide_space_violations", violations)


def check_netlist(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such netlist")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                print(f"rules: {path}:{number} defines {name}", flush=True)
                return
    raise RulesError(f"{path}: no .subckt {name}, so the layout measured is not this netlist's cell")


def measure(path, name=None, netlist=None):
    layout, cell = read_cell(path, name)
    if netlist:
        check_netlist(netlist, cell.name)
    if all(shapes(layout, cell, layer).is_empty() for layer in ("Activ", *{rule.layer for rule in WIDE_RULES})):
        raise RulesError(f"{path}: cell {cell.name} has no shapes on Activ or the metal layers")
    print(f"rules: {path}, cell {cell.name}", flush=True)
    latchup_figures(layout, cell)
    wide_figures(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print LU.b and wide-metal spacing figures of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="a SPICE netlist that must define the cell")
    args = parser.parse_args(argv)
    try:
        measure(args.gds, args.cell, args.netlist)
    except RulesError as error:
        sys.exit(f"rules: {error}")


if __name__ == "__main__":
    main()
