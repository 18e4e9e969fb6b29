"""LU.b and the wide-metal spacing rules, measured on drawn GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
TIE_REACH = 20.0
SEARCH = 200.0


@dataclass(frozen=True)
class Spacing:
    name: str
    metal: str
    wider_than: float
    run_above: float
    space: float


SPACINGS = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACINGS += [Spacing(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24), Spacing(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(RuntimeError):
    pass


def load(path):
    """The flattened top cell of a GDS as a layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise RuleError(f"{path} has an empty top cell")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, top):
    """Count of N+ areas outside NWell that reach beyond 20 um from a substrate tie, and the farthest reach in um."""
    activ, psd, nwell = (region(layout, top, pair) for pair in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return len(nplus), float("inf")

    def beyond(reach):
        return nplus - ties.sized(int(round(reach / layout.dbu)), 2)

    # The octagon sizing stays inside the true circle, so a reach never reads short.
    low, high = 0.0, SEARCH
    if not beyond(high).is_empty():
        return len(beyond(TIE_REACH)), float("inf")
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (middle, high) if not beyond(middle).is_empty() else (low, middle)
    return len(beyond(TIE_REACH)), high


def spacing(layout, top, rule):
    """Count of edge pairs closer than the rule's space beside a wide line over a long run, and the closest such pair."""
    metal = region(layout, top, METAL[rule.metal])
    if metal.is_empty():
        return 0, float("inf")
    half = int(round(rule.wider_than / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, float("inf")
    reach = int(round(max(2 * rule.space, 1.0) / layout.dbu))
    run = int(round(rule.run_above / layout.dbu)) + 1
    pairs = list(metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None).each())

    # The separation check skips a wide line beside another wide line, so measure those apart.
    pairs += list(wide.space_check(reach, False, db.Metrics.Euclidian, None, run, None).each())
    distances = [pair.distance() * layout.dbu for pair in pairs if pair.distance() > 0]
    closest = min(distances, default=float("inf"))
    return sum(distance < rule.space - 1e-9 for distance in distances), closest


def check(path):
    """Print every rule's count and worst figure for one GDS; return the count of violations."""
    layout, top = load(path)
    print(f"{path}: cell {top.name}")
    count, reach = tie_distance(layout, top)
    print(f"  LU.b   {count} violations, farthest N+ from a tie {reach:.2f} um (limit {TIE_REACH:g})")
    total = count
    for rule in SPACINGS:
        count, closest = spacing(layout, top, rule)
        total += count
        shown = "none" if closest == float("inf") else f"{closest:.3f} um"
        print(f"  {rule.name:6s} {count} violations, closest beside a line wider than {rule.wider_than:g} um "
              f"over a run above {rule.run_above:g} um: {shown} (limit {rule.space:g})")
    return total


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spacings on GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    total = 0
    for path in args.gds:
        try:
            total += check(path)
        except RuleError as error:
            print(f"{path}: {error}")
            return 2
    print(f"rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
