#!/usr/bin/env python3
import math
import os
import re
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_GDS = os.path.normpath(os.path.join(HERE, "..", "build", "gds", "core.gds"))

ACTIV, PSD, NWELL, GATPOLY = (1, 0), (14, 0), (31, 0), (5, 0)
LUB_REACH = 20.0
# sides of the polygons that stand in for a circle in the LU.b search, multiples of
# 4; off the axes the fine one reaches at most 1/cos(pi/1024) - 1 too far, 0.1 nm in 20 um
COARSE, SIDES = 16, 1024

# layer, then (line wider than, parallel run above, space required) in um
WIDE_SPACE = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}
# neighbours are looked for this far beyond the required space
LOOK_BEYOND = 1.0


class RuleError(Exception):
    pass


def read_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one is needed")
    return layout, tops[0]


def flat(layout, top, pair):
    # every shape of the layer under the top cell, flattened and merged
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(value, dbu):
    return int(round(value / dbu))


def circle(radius, sides):
    # the corners of a polygon whose flat sides lie at radius from the centre, four of
    # them facing the axes, so that it holds the circle and meets it on the axes
    reach = radius / math.cos(math.pi / sides)
    angles = [(2 * k + 1) * math.pi / sides for k in range(sides)]
    return [(round(reach * math.cos(angle)), round(reach * math.sin(angle))) for angle in angles]


def grown(pieces, radius, sides):
    # the Minkowski sum of convex pieces with the polygon; for a box, each corner of
    # the polygon moves by the corner of the box on its side (no corner lies on an axis)
    corners = circle(radius, sides)
    shape = db.Polygon([db.Point(x, y) for x, y in corners])
    region = db.Region()
    for piece in pieces.each():
        if piece.is_box():
            box = piece.bbox()
            region.insert(db.Polygon([db.Point(x + (box.right if x > 0 else box.left),
                                               y + (box.top if y > 0 else box.bottom))
                                      for x, y in corners]))
        else:
            region.insert(piece.minkowski_sum(shape, False))
    return region


def uncovered(part, pieces, radius, sides):
    # what of part lies farther than radius from every tie; only the ties that meet
    # the part grown by radius as a square can reach it
    near = pieces.interacting(part.sized(radius))
    return part - grown(near, radius, sides)


def search(rest, pieces, low, high, sides):
    # binary search for the smallest distance in database units that leaves nothing
    # of rest uncovered; rest is left uncovered at low and nothing at high
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(rest, pieces, middle, sides)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return low, high, rest


def latch_up(activ, psd, nwell, dbu):
    # LU.b: returns the largest distance from N+ active to a substrate tie and the
    # number of N+ pieces farther than LUB_REACH
    outside = activ - nwell
    ties = outside & psd
    nplus = outside - psd
    if nplus.is_empty():
        raise RuleError("no N+ active outside an n-well")
    if ties.is_empty():
        raise RuleError("N+ active outside an n-well but no substrate tie")
    pieces = ties.decompose_convex_to_region()
    # the pieces stay apart, not merged back into the ties
    pieces.merged_semantics = False
    # the search runs first with the coarse polygon, then with the fine one between the
    # distance the coarse one found and that over inner: the coarse polygon at a
    # distance times inner lies inside the circle, and the fine one holds the circle;
    # so the fine one can only leave N+ that the coarse one leaves at the distance
    # times inner, and the fine steps look at that alone
    inner = math.cos(math.pi / COARSE)

    def candidates(distance):
        shrunk = int(distance * inner) - 1
        return uncovered(nplus, pieces, shrunk, COARSE) if shrunk > 0 else nplus

    # no N+ lies farther from a tie than the diagonal of both together
    box = (nplus + ties).bbox()
    low, high, _ = search(nplus, pieces, 0, math.ceil(math.hypot(box.width(), box.height())) + 1, COARSE)
    high = math.ceil(high / inner) + 2
    while not uncovered(candidates(high), pieces, high, SIDES).is_empty():
        high *= 2
    low, high, _ = search(candidates(low), pieces, low, high, SIDES)
    reach = to_dbu(LUB_REACH, dbu)
    if high <= reach:
        return high * dbu, 0
    return high * dbu, nplus.interacting(uncovered(candidates(reach), pieces, reach, SIDES)).count()


def wide_space(metal, rules, dbu):
    # space beside wide lines: returns the places that break it, as merged markers,
    # and the smallest space less the one required (None when no neighbour is near)
    markers = db.Region()
    margin = None
    for width, run, space in rules:
        half = to_dbu(width / 2, dbu)
        # shrinking by half the width and growing back keeps only parts wider than it
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        reach = to_dbu(space + LOOK_BEYOND, dbu)
        # the wide line is part of metal itself, and its own edges would shield
        # every neighbour, so shielding is off
        pairs = wide.separation_check(metal, reach, False, db.Metrics.Projection, None,
                                      to_dbu(run, dbu) + 1, None, False)
        required = to_dbu(space, dbu)
        for pair in pairs.each():
            found = (pair.distance() - required) * dbu
            margin = found if margin is None else min(margin, found)
            if pair.distance() < required:
                markers.insert(pair.polygon(0))
    return markers.merged(), margin


def same_circuit(layout, top, netlist):
    # the GDS must be the layout that the netlist was extracted from: its top cell is the
    # netlist's first subcircuit, and each gate region is one extracted transistor
    if not os.path.isfile(netlist):
        raise RuleError(f"{netlist}: no such netlist")
    with open(netlist, errors="replace") as handle:
        text = handle.read()
    names = re.findall(r"(?mi)^\.subckt\s+(\S+)", text)
    if not names or names[0] != top.name:
        raise RuleError(f"{netlist} holds {names[0] if names else 'no subcircuit'}, the GDS {top.name}")
    devices = len(re.findall(r"(?mi)^[xm]\S*\s.*\bsg13_lv_[np]mos\b", text))
    gates = (flat(layout, top, GATPOLY) & flat(layout, top, ACTIV)).count()
    if devices != gates:
        raise RuleError(f"{netlist} has {devices} transistors, the GDS {gates} gate regions")


def measure(path, netlist=None):
    layout, top = read_top(path)
    if netlist:
        same_circuit(layout, top, netlist)
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError(f"{path}: no Activ ({ACTIV[0]}/{ACTIV[1]}) in {top.name}")
    worst, far = latch_up(activ, flat(layout, top, PSD), flat(layout, top, NWELL), dbu)
    violations = 0
    margin = None
    for pair, rules in WIDE_SPACE.values():
        markers, found = wide_space(flat(layout, top, pair), rules, dbu)
        violations += markers.count()
        if found is not None:
            margin = found if margin is None else min(margin, found)
    # 1 um stands for no wide line with a neighbour within LOOK_BEYOND of its space
    if margin is None:
        margin = LOOK_BEYOND
    return {
        "lub_worst_um": round(worst, 3),
        "lub_violations": far,
        "wide_space_violations": violations,
        "wide_space_margin_um": round(margin, 3),
    }


def main(arguments):
    # rules.py [GDS] [--netlist EXTRACTED], the netlist by default from $SIGNOFF_NETLIST
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        netlist = arguments[at + 1] if at + 1 < len(arguments) else ""
        arguments = arguments[:at] + arguments[at + 2:]
        if not netlist:
            print("usage: rules.py [GDS] [--netlist EXTRACTED]", file=sys.stderr)
            return 2
    if len(arguments) > 1:
        print("usage: rules.py [GDS] [--netlist EXTRACTED]", file=sys.stderr)
        return 2
    path = arguments[0] if arguments else DEFAULT_GDS
    try:
        figures = measure(path, netlist)
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"rules: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
