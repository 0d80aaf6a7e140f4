import os

import pya

LAYERS = {
    "GatPoly": (5, 0), "NWell": (31, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    # coordinates in um
    box = pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    cell.shapes(layer(name)).insert(box)
    return box


def label(cell, name, text, x, y):
    cell.shapes(layout.layer(*TEXT[name])).insert(pya.Text(text, pya.Trans(pya.Vector(um(x), um(y)))))


def place(cell, child, x, y, flip=False):
    # flip mirrors the child upside down about its own x axis
    transform = pya.Trans(pya.Trans.M0 if flip else pya.Trans.R0, pya.Vector(um(x), um(y)))
    cell.insert(pya.CellInstArray(child.cell_index(), transform))
    return transform


def via(cell, bottom, top, x, y, columns=1, rows=1):
    # a via stack centred on (x, y) um, from the kit's PCell
    stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
    place(cell, stack, x, y)
    return stack.bbox().moved(pya.Vector(um(x), um(y)))


class Device:
    # a kit transistor placed at (x, y) um; strips are the source and drain
    # Metal1 columns from left to right, gates the poly fingers, both in um
    def __init__(self, cell, kind, w, l, ng, x, y):
        self.pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        place(cell, self.pcell, x, y)
        metal = sorted(self._boxes("Metal1"), key=lambda box: box.left)
        poly = sorted(self._boxes("GatPoly"), key=lambda box: box.left)
        shift = lambda box: (box.left / 1000 + x, box.bottom / 1000 + y, box.right / 1000 + x, box.top / 1000 + y)
        self.strips = [shift(box) for box in metal]
        self.gates = [shift(box) for box in poly]
        self.active = shift(self.pcell.bbox())

    def _boxes(self, name):
        found = {}
        for shape in self.pcell.shapes(layer(name)).each():
            if shape.is_box():
                found[(shape.box.left, shape.box.right)] = shape.box
        return list(found.values())


def centre(box):
    return (box[0] + box[2]) / 2


def snap(value):
    return round(value / 0.005) * 0.005


def extend(cell, strips, y):
    # metal1 strips carried on to y
    for s in strips:
        rect(cell, "Metal1", s[0], s[1] if y < s[1] else s[3], s[2], y)


def stack(cell, x, y, rows=1):
    # metal1 to metal3; the lone metal2 pad is grown to the minimum area
    via(cell, "Metal1", "Metal3", x, y, rows=rows)
    grow = 0.25 + 0.2 * (rows - 1)
    rect(cell, "Metal2", x - 0.145, y - grow, x + 0.145, y + grow)


def strap(cell, gates, side, contacts):
    # poly bar over the finger ends on one side (+1 top, -1 bottom), contacts at the given x
    edge = gates[0][3] if side > 0 else gates[0][1]
    rect(cell, "GatPoly", min(g[0] for g in gates), edge - 0.05 * side,
         max(g[2] for g in gates), edge + 0.3 * side)
    yc = edge + 0.15 * side
    for x in contacts:
        via(cell, "GatPoly", "Metal1", x, yc)
    return yc


def gate_line(cell, xs, y):
    rect(cell, "Metal1", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)


def tie_dummy(cell, gates, strips, side, reach=None):
    # short a dummy finger's gate to its strips; reach carries the strips on to a tap
    yc = strap(cell, gates, side, [centre(g) for g in gates])
    edge = strips[0][3] if side > 0 else strips[0][1]
    rect(cell, "Metal1", strips[0][0], edge, strips[-1][2], yc + 0.13 * side)
    if reach is not None:
        extend(cell, strips, reach)


def bus(cell, strips, y):
    # metal2 bus at y over the given strips, one via1 on each
    rect(cell, "Metal2", min(s[0] for s in strips), y - 0.2, max(s[2] for s in strips), y + 0.2)
    for s in strips:
        via(cell, "Metal1", "Metal2", centre(s), y)


def riser(cell, x, ys, metal1=()):
    # metal3 column at x joining metal2 buses at ys (and metal1 lines at metal1)
    for y in ys:
        via(cell, "Metal2", "Metal3", x, y)
    for y in metal1:
        stack(cell, x, y)
    every = list(ys) + list(metal1)
    rect(cell, "Metal3", x - 0.2, min(every) - 0.2, x + 0.2, max(every) + 0.2)


def pad(cell, x0, y, edge, net, terminals, size=1.2, gate=False):
    # metal2 run from x0 to a metal3 terminal at the part edge; gate starts on a metal1 gate line
    if gate:
        via(cell, "Metal1", "Metal2", x0, y)
    left = edge - size if edge > x0 else edge
    rect(cell, "Metal2", x0, y - 0.2, edge, y + 0.2)
    rect(cell, "Metal2", left, y - 0.3, left + size, y + 0.3)
    via(cell, "Metal2", "Metal3", left + size / 2, y, columns=2, rows=2)
    box = rect(cell, "Metal3", left, y - size / 2, left + size, y + size / 2)
    terminals.setdefault(net, []).append(box)


def pattern(units):
    return ("ABBA" * units)[:2 * units]


def shared_row(cell, kind, finger, l, units, x, y):
    # one PCell, a dummy finger at each end, then units of two fingers around a drain
    count = 2 * len(units) + 2
    device = Device(cell, kind, round(finger * count, 3), l, count, x, y)
    sources = device.strips[:2] + device.strips[3:-2:2] + device.strips[-2:]
    drains = {"A": [], "B": []}
    for index, name in enumerate(units):
        drains[name].append(device.strips[2 * index + 2])
    return device, sources, drains


def unit_row(cell, kind, sizes, order, x, y, gap):
    # one PCell of two fingers per unit, sources outside, a one-finger dummy at each end
    dummy_w, dummy_l = sizes["A"][0] / sizes["A"][2], sizes["A"][1]
    placed = []
    sources = {"A": [], "B": []}
    drains = {"A": [], "B": []}
    left = Device(cell, kind, dummy_w, dummy_l, 1, x, y)
    x = left.strips[-1][2] + 0.07 + gap
    for name in order:
        w, l, ng = sizes[name]
        unit = Device(cell, kind, round(2 * w / ng, 3), l, 2, x, y)
        placed.append((name, unit.gates, centre(unit.strips[1])))
        sources[name] += [unit.strips[0], unit.strips[2]]
        drains[name].append(unit.strips[1])
        x = unit.strips[-1][2] + 0.07 + gap
    right = Device(cell, kind, dummy_w, dummy_l, 1, x, y)
    return left, placed, right, sources, drains


def unit_gates(cell, units, sides):
    # strap each unit's two fingers on its own side; returns the contact x and line y per name
    contacts = {"A": [], "B": []}
    levels = {}
    for name, gates, x in units:
        contacts[name].append(x)
        levels[name] = strap(cell, gates, sides[name], [x])
    for name in contacts:
        gate_line(cell, contacts[name], levels[name])
    return contacts, levels


def draw_main_stack():
    sizes = {
        "xm0": (198.0, 0.5, 44),
        "xm1": (96.0, 0.2, 32), "xm2": (96.0, 0.2, 32),
        "xm3": (190.0, 0.3, 38), "xm4": (190.0, 0.3, 38),
        "xm5": (78.0, 0.2, 12), "xm6": (78.0, 0.13, 12),
        "xm7": (78.0, 0.5, 12), "xm8": (78.0, 0.3, 12),
        "xm9": (24.6, 0.25, 12), "xm10": (24.6, 0.25, 12),
    }
    finger = lambda name: sizes[name][0] / sizes[name][2]
    cell = layout.create_cell("ota_main_stack")
    terminals = {}

    # as wide as the two large capacitors drawn over it; the rows keep to the right, near the boosters
    width = 84.0

    # row heights, bottom up
    y_tap0, y_row1, y_row2, y_tap1, y_row3, y_tap2 = 0.5, 2.3, 8.2, 15.6, 17.0, 20.95
    y_well, y_ntap1, y_row4, y_row5, y_ntap2, height = 21.85, 22.35, 24.25, 32.15, 38.05, 39.75

    # row origins and riser columns
    x_tail_row, x_row2, x_row3, x_row4, x_row5 = 17.5, 52.0, 40.0, 58.0, 28.5
    x_tail, x_fold1, x_fold2, x_mir, x_src1, x_src2, x_out = 50.0, 61.0, 63.5, 66.0, 68.5, 71.0, 74.0

    # row 1: tail beside the mirror
    tail_fingers = sizes["xm0"][2] + 2
    tail = Device(cell, "nmos", round(finger("xm0") * tail_fingers, 3), sizes["xm0"][1], tail_fingers,
                  x_tail_row, y_row1)
    x_mirror = tail.strips[-1][2] + 0.07 + 0.72
    mirror, mirror_sources, mirror_drains = shared_row(
        cell, "nmos", finger("xm9"), sizes["xm9"][1], pattern(sizes["xm9"][2] // 2), x_mirror, y_row1)
    assert mirror.strips[-1][2] + 1.8 <= width

    # rails and body ties
    terminals["vss"] = [rect(cell, "Metal3", 0, 0, width, 2.0)]
    terminals["vdd"] = [rect(cell, "Metal3", 0, height - 2.0, width, height)]
    for y, l in ((y_tap0, 0.8), (y_tap1, 0.6), (y_tap2, 0.6)):
        place(cell, layout.create_cell("ptap1", "SG13_dev", {"w": f"{width - 0.6:.2f}u", "l": f"{l}u"}), 0.3, y)
        rect(cell, "Metal1", 0.3, y + 0.05, width - 0.3, y + l - 0.05)
    for y in (y_ntap1, y_ntap2):
        place(cell, layout.create_cell("ntap1", "SG13_dev", {"w": f"{width - 1.2:.2f}u", "l": "1.0u"}), 0.6, y)
        rect(cell, "Metal1", 0.6, y + 0.1, width - 0.6, y + 0.9)
    rect(cell, "NWell", 0.3, y_well, width - 0.3, height - 0.2)
    rect(cell, "Metal1", 0.3, y_tap0 + 0.1, 1.0, y_tap2 + 0.5)
    rect(cell, "Metal1", 0.6, y_ntap1 + 0.1, 1.3, y_ntap2 + 0.9)
    for index in range(int((width - 2.0) / 2.0) + 1):
        stack(cell, 1.0 + 2.0 * index, y_tap0 + 0.4, rows=2)
        stack(cell, 1.0 + 2.0 * index, y_ntap2 + 0.5, rows=2)

    # tail, both ends on vss
    tail_sources = [s for k, s in enumerate(tail.strips) if k % 2 == 1 or k in (0, tail_fingers)]
    tail_drains = [s for k, s in enumerate(tail.strips) if k % 2 == 0 and 0 < k < tail_fingers]
    extend(cell, tail_sources, y_tap0 + 0.4)
    tie_dummy(cell, tail.gates[:1], tail.strips[:2], -1)
    tie_dummy(cell, tail.gates[-1:], tail.strips[-2:], -1)
    contacts = [centre(s) for s in tail_drains]
    y_vbn = strap(cell, tail.gates[1:-1], 1, contacts)
    gate_line(cell, contacts, y_vbn)
    pad(cell, contacts[0], y_vbn, 0, "vbn", terminals, gate=True)
    y_tail1 = y_row1 + finger("xm0") / 2
    bus(cell, tail_drains, y_tail1)

    # mirror, drains alternate src1 (A) and src2 (B)
    extend(cell, mirror_sources, y_tap0 + 0.4)
    tie_dummy(cell, mirror.gates[:1], mirror.strips[:2], -1)
    tie_dummy(cell, mirror.gates[-1:], mirror.strips[-2:], -1)
    contacts = [centre(s) for s in mirror.strips[2:-1:2]]
    y_mir1 = strap(cell, mirror.gates[1:-1], 1, contacts)
    gate_line(cell, contacts, y_mir1)
    y_src1_1, y_src2_1 = y_row1 + 0.5, y_row1 + finger("xm9") - 0.5
    bus(cell, mirror_drains["A"], y_src1_1)
    bus(cell, mirror_drains["B"], y_src2_1)

    # row 2: nmos cascodes, xm7 (A, gate on top) and xm8 (B, gate below)
    left, placed, right, sources, drains = unit_row(
        cell, "nmos", {"A": sizes["xm7"], "B": sizes["xm8"]}, pattern(sizes["xm7"][2] // 2), x_row2, y_row2, 0.4)
    for dummy in (left, right):
        tie_dummy(cell, dummy.gates, dummy.strips, 1, y_tap1 + 0.2)
    contacts, levels = unit_gates(cell, placed, {"A": 1, "B": -1})
    pad(cell, contacts["A"][0], levels["A"], 0, "vbnc", terminals, gate=True)
    pad(cell, contacts["B"][-1], levels["B"], width, "ncas", terminals, gate=True)
    y_out2, y_mir2, y_src1_2, y_src2_2 = y_row2 + 1.3, y_row2 + 2.45, y_row2 + 3.6, y_row2 + 5.1
    bus(cell, drains["B"], y_out2)
    bus(cell, drains["A"], y_mir2)
    bus(cell, sources["A"], y_src1_2)
    bus(cell, sources["B"], y_src2_2)
    pad(cell, drains["B"][0][0], y_out2, width, "out", terminals)
    pad(cell, sources["A"][0][0], y_src1_2, width, "src1", terminals)
    pad(cell, sources["B"][0][0], y_src2_2, width, "src2", terminals)

    # row 3: input pair ABBA BAAB, xm1 gate on top, xm2 below, dummies shorted to tail
    pair, pair_sources, folds = shared_row(
        cell, "nmos", finger("xm1"), sizes["xm1"][1], "ABBABAAB" * 4, x_row3, y_row3)
    tie_dummy(cell, pair.gates[:1], pair.strips[:2], -1)
    tie_dummy(cell, pair.gates[-1:], pair.strips[-2:], 1)
    units = [(name, pair.gates[2 * k + 1:2 * k + 3], centre(pair.strips[2 * k + 2]))
             for k, name in enumerate("ABBABAAB" * 4)]
    contacts, levels = unit_gates(cell, units, {"A": 1, "B": -1})
    pad(cell, contacts["A"][0], levels["A"], 0, "inp", terminals, gate=True)
    # inn leaves straight down from its gate line, which keeps the feedback node short
    x_inn = snap(contacts["B"][0])
    stack(cell, x_inn, levels["B"])
    terminals["inn"] = [rect(cell, "Metal3", x_inn - 0.2, levels["B"] - 0.3, x_inn + 0.2, levels["B"] + 0.3)]
    y_tail3, y_fold1_3, y_fold2_3 = y_row3 + 0.35, y_row3 + 1.35, y_row3 + 2.35
    bus(cell, pair_sources[1:-1], y_tail3)
    bus(cell, folds["A"], y_fold1_3)
    bus(cell, folds["B"], y_fold2_3)

    # row 4: pmos cascodes, xm5 (A, gate below) and xm6 (B, gate on top)
    left, placed, right, sources, drains = unit_row(
        cell, "pmos", {"A": sizes["xm5"], "B": sizes["xm6"]}, pattern(sizes["xm5"][2] // 2), x_row4, y_row4, 0.4)
    for dummy in (left, right):
        tie_dummy(cell, dummy.gates, dummy.strips, -1, y_ntap1 + 0.8)
    # the units' own pSD would leave gaps under the 0.31 um rule, so one layer covers the row
    rect(cell, "pSD", left.strips[0][0] - 0.25, y_row4 - 0.3,
         right.strips[-1][2] + 0.25, y_row4 + finger("xm5") + 0.3)
    contacts, levels = unit_gates(cell, placed, {"A": -1, "B": 1})
    pad(cell, contacts["A"][0], levels["A"], 0, "vbpc", terminals, gate=True)
    pad(cell, contacts["B"][-1], levels["B"], width, "pcas", terminals, gate=True)
    y_fold1_4, y_fold2_4, y_mir4, y_out4 = y_row4 + 0.8, y_row4 + 2.3, y_row4 + 3.8, y_row4 + 5.3
    bus(cell, sources["A"], y_fold1_4)
    bus(cell, sources["B"], y_fold2_4)
    bus(cell, drains["A"], y_mir4)
    bus(cell, drains["B"], y_out4)

    # row 5: folding sources, drains alternate fold1 (A) and fold2 (B)
    top, top_sources, top_drains = shared_row(
        cell, "pmos", finger("xm3"), sizes["xm3"][1], pattern(sizes["xm3"][2] // 2), x_row5, y_row5)
    extend(cell, top_sources, y_ntap2 + 0.3)
    tie_dummy(cell, top.gates[:1], top.strips[:2], 1)
    tie_dummy(cell, top.gates[-1:], top.strips[-2:], 1)
    contacts = [centre(s) for s in top.strips[2:-1:2]]
    y_vbp = strap(cell, top.gates[1:-1], -1, contacts)
    gate_line(cell, contacts, y_vbp)
    pad(cell, contacts[0], y_vbp, 0, "vbp", terminals, gate=True)
    y_fold1_5, y_fold2_5 = y_row5 + 1.5, y_row5 + 3.5
    bus(cell, top_drains["A"], y_fold1_5)
    bus(cell, top_drains["B"], y_fold2_5)
    pad(cell, top_drains["A"][0][0], y_fold1_5, width, "fold1", terminals)
    pad(cell, top_drains["B"][0][0], y_fold2_5, width, "fold2", terminals)

    # risers between rows
    riser(cell, x_tail, [y_tail1, y_tail3])
    riser(cell, x_fold1, [y_fold1_3, y_fold1_4, y_fold1_5])
    riser(cell, x_fold2, [y_fold2_3, y_fold2_4, y_fold2_5])
    riser(cell, x_mir, [y_mir2, y_mir4], metal1=[y_mir1])
    riser(cell, x_out, [y_out2, y_out4])
    riser(cell, x_src1, [y_src1_1, y_src1_2])
    riser(cell, x_src2, [y_src2_1, y_src2_2])

    return cell, terminals


RAIL = 2.0
LEFT = 1.6
GAP = 0.3
GROUP_GAP = 0.8
GATE_OFFSET = 0.33
TRACK0, TRACK_PITCH = 0.35, 0.7


def pitch(l):
    return round(l + 0.68 + GAP, 3)


def group_width(size, count):
    return pitch(size[1]) * count - GAP


def level(base, index):
    return base + TRACK0 + index * TRACK_PITCH


def pair_order(units):
    return "D" + ("ABBA" * units)[:2 * units] + "D"


def group(cell, kind, size, x, y, order, nets, sides):
    # one single-finger device per letter, every source strip on the left
    w, l, units = size
    fingers = []
    for index, role in enumerate(order):
        device = Device(cell, kind, round(w / units, 3), l, 1, x + index * pitch(l), y)
        gate, source, drain = nets[role]
        fingers.append({"device": device, "gate": gate, "source": source, "drain": drain,
                        "side": sides[role], "dummy": role == "D", "bottom": y, "top": y + round(w / units, 3)})
    return fingers


def width(fingers):
    return fingers[-1]["device"].strips[-1][2] + 0.07 - (fingers[0]["device"].strips[0][0] - 0.07)


def gates(cell, fingers):
    # poly contact beyond the active edge on each finger's side; a dummy's gate is tied to its source
    found = {}
    for finger in fingers:
        gate = finger["device"].gates[0]
        x = centre(gate)
        if finger["side"] == "top":
            edge = finger["top"]
            y = edge + GATE_OFFSET
            rect(cell, "GatPoly", gate[0], edge + 0.1, gate[2], y)
        else:
            edge = finger["bottom"]
            y = edge - GATE_OFFSET
            rect(cell, "GatPoly", gate[0], y, gate[2], edge - 0.1)
        via(cell, "GatPoly", "Metal1", x, y)
        if finger["dummy"]:
            strip = finger["device"].strips[0]
            rect(cell, "Metal1", strip[0], edge, strip[2], y + (0.08 if y > edge else -0.08))
            rect(cell, "Metal1", strip[0], y - 0.08, x + 0.13, y + 0.08)
        else:
            found.setdefault(finger["gate"], []).append((x, y))
    lines = {}
    for net, points in found.items():
        xs = [point[0] for point in points]
        y = points[0][1]
        assert all(abs(point[1] - y) < 1e-6 for point in points), net
        rect(cell, "Metal1", min(xs) - 0.13, y - 0.08, max(xs) + 0.13, y + 0.08)
        lines[net] = (min(xs), max(xs), y)
    return lines


def track(cell, fingers, net, y, over=None):
    # over: a group whose full width the track spans, to leave the risers room
    xs = []
    for finger in fingers:
        strips = finger["device"].strips
        if finger["source"] == net:
            xs.append(centre(strips[0]))
        if finger["drain"] == net:
            xs.append(centre(strips[1]))
    assert xs, net
    for x in xs:
        via(cell, "Metal1", "Metal2", x, y)
    if over:
        xs += [centre(over[0]["device"].strips[0]), centre(over[-1]["device"].strips[-1])]
    rect(cell, "Metal2", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
    return (min(xs), max(xs), y)


def risers(cell, specs):
    # specs: (net, [(x0, x1, y, layer)], reach, clearance) with reach a rail edge or None;
    # each riser takes the free x nearest the middle of the spans it joins
    placed, chosen = [], []
    for net, points, reach, clearance in specs:
        low = max(point[0] for point in points)
        high = min(point[1] for point in points)
        assert low <= high, net
        ys = [point[2] for point in points]
        bottom, top = min(ys) - 0.1, max(ys) + 0.1
        if reach is not None:
            bottom, top = min(bottom, reach), max(top, reach)
        middle = snap((low + high) / 2)
        steps = int((high - low) / 0.05) + 1
        for step in range(2 * steps + 1):
            x = middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            if x < max(low, 1.5) or x > high:
                continue
            if all(abs(x - other[0]) >= max(clearance, other[3]) or bottom > other[2] + 0.21
                   or top < other[1] - 0.21 for other in placed):
                break
        else:
            raise RuntimeError(f"no room for the {net} riser")
        placed.append((x, bottom, top, clearance))
        chosen.append((net, x))
        for x0, x1, y, name in points:
            if name == "Metal1":
                stack(cell, x, y)
            else:
                via(cell, "Metal2", "Metal3", x, y)
        rect(cell, "Metal3", x - 0.145, bottom, x + 0.145, top)
    return dict(reversed(chosen))


def spread(net, track_span, count, reach):
    # supply risers spread evenly along a track
    x0, x1, y = track_span
    part = (x1 - x0) / count
    return [(net, [(x0 + index * part, x0 + (index + 1) * part, y, "Metal2")], reach, 0.5) for index in range(count)]


def terminal(cell, terminals, net, pad_y, line_y, x_end):
    # metal3 pad on the left edge, metal2 line into the block
    assert abs(pad_y - line_y) <= 0.4, net
    terminals[net] = [rect(cell, "Metal3", 0, pad_y - 0.5, 1.0, pad_y + 0.5)]
    via(cell, "Metal2", "Metal3", 0.5, line_y)
    rect(cell, "Metal2", 0.355, line_y - 0.1, x_end + 0.145, line_y + 0.1)


def gate_drop(cell, x, line_y, gate_y):
    if abs(line_y - gate_y) > 1e-6:
        rect(cell, "Metal2", x - 0.1, min(line_y, gate_y) - 0.1, x + 0.1, max(line_y, gate_y) + 0.1)
    via(cell, "Metal1", "Metal2", x, gate_y)


def supplies(cell, terminals, cell_width, tap_y, well):
    # metal3 rails over the full width, ptap under vss, ntap under vdd
    top = tap_y + 0.15 + RAIL
    terminals["vss"] = [rect(cell, "Metal3", 0, 0, cell_width, RAIL)]
    terminals["vdd"] = [rect(cell, "Metal3", 0, tap_y + 0.15, cell_width, top)]
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{round(cell_width - 1.0, 3)}u", "l": "1u"})
    place(cell, ptap, 0.5, 0.5)
    x = 1.2
    while x < cell_width - 1.1:
        via(cell, "Metal1", "Metal3", x, 1.0, columns=2, rows=2)
        x += 1.5
    x0, x1 = well[0] + 0.4, well[1] - 0.4
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(x1 - x0, 3)}u", "l": "1u"})
    place(cell, ntap, x0, tap_y)
    x = x0 + 0.7
    while x < x1 - 0.6:
        via(cell, "Metal1", "Metal3", x, tap_y + 0.5, columns=2, rows=2)
        x += 1.5
    rect(cell, "NWell", well[0], well[2], well[1], tap_y + 1.24)
    return top


def draw_bottom_booster():
    sizes = {
        # total w, l, fingers
        "xm11": (15, 0.3, 3),
        "xm12": (9, 0.13, 2),
        "xm14": (13.5, 0.5, 3),
        "xm16": (8, 0.5, 2),
        "xm18": (8, 0.13, 2),
        "xm20": (7, 0.13, 2),
    }
    finger = {name: round(w / units, 3) for name, (w, l, units) in sizes.items()}
    cell = layout.create_cell("bottom_booster_part")
    terminals = {}

    # heights from the vss rail up; the vbnc pad sits just clear of the rail
    vbn_y = RAIL + 0.22 + 0.5 + 0.385 + 0.45
    vbnc_y = vbn_y - 0.45
    row3 = vbn_y + GATE_OFFSET
    row3_top = row3 + max(finger["xm14"], finger["xm16"])
    ncas_y = row3_top + 0.35
    vbpc_y = ncas_y + 0.84
    src2_y = vbpc_y + 0.84
    row2 = src2_y + GATE_OFFSET
    src1_y = row2 + finger["xm12"] + GATE_OFFSET
    vbp_y = src1_y + 0.5
    tail_gate_y = row2 + finger["xm11"] + GATE_OFFSET
    bmir_y = row2 + finger["xm18"] + 0.6
    row1 = bmir_y + GATE_OFFSET
    rail_bottom = max(row1 + finger["xm20"] + 0.75, tail_gate_y + 0.9, vbp_y + 0.36 + 0.5 + 0.22)

    # sinks and nmos cascodes
    sinks = group(cell, "nmos", sizes["xm14"], LEFT, row3, pair_order(sizes["xm14"][2]),
                  {"A": ("vbn", "vss", "bfold1"), "B": ("vbn", "vss", "bfold2"), "D": ("vss",) * 3},
                  {"A": "bottom", "B": "bottom", "D": "bottom"})
    x = LEFT + width(sinks) + GROUP_GAP
    ncasc = group(cell, "nmos", sizes["xm16"], x, row3, pair_order(sizes["xm16"][2]),
                  {"A": ("vbnc", "bfold1", "bmir"), "B": ("vbnc", "bfold2", "ncas"), "D": ("vss",) * 3},
                  {"A": "bottom", "B": "bottom", "D": "bottom"})
    ncasc_middle = x + width(ncasc) / 2
    row3_fingers = sinks + ncasc

    # input pair, tail and pmos cascodes
    pair = group(cell, "pmos", sizes["xm12"], LEFT, row2, pair_order(sizes["xm12"][2]),
                 {"A": ("src1", "btail", "bfold1"), "B": ("src2", "btail", "bfold2"), "D": ("vdd",) * 3},
                 {"A": "top", "B": "bottom", "D": "top"})
    x = LEFT + width(pair) + GROUP_GAP
    tail = group(cell, "pmos", sizes["xm11"], x, row2, "T" * sizes["xm11"][2],
                 {"T": ("vbp", "vdd", "btail")}, {"T": "top"})
    count = 2 * sizes["xm18"][2] + 2
    x = max(x + width(tail) + GROUP_GAP, ncasc_middle - group_width(sizes["xm18"], count) / 2)
    pcasc = group(cell, "pmos", sizes["xm18"], x, row2, pair_order(sizes["xm18"][2]),
                  {"A": ("vbpc", "bsrc1", "bmir"), "B": ("vbpc", "bsrc2", "ncas"), "D": ("vdd",) * 3},
                  {"A": "bottom", "B": "bottom", "D": "bottom"})
    pcasc_middle = x + width(pcasc) / 2
    row2_fingers = pair + tail + pcasc

    # mirror
    count = 2 * sizes["xm20"][2] + 2
    mirror = group(cell, "pmos", sizes["xm20"], pcasc_middle - group_width(sizes["xm20"], count) / 2, row1,
                   pair_order(sizes["xm20"][2]),
                   {"A": ("bmir", "vdd", "bsrc1"), "B": ("bmir", "vdd", "bsrc2"), "D": ("vdd",) * 3},
                   {"A": "bottom", "B": "bottom", "D": "bottom"})

    # gate lines
    lines = {}
    for fingers in (sinks, ncasc, pair, tail, pcasc, mirror):
        lines.update(gates(cell, fingers))

    # source and drain tracks, each folding node between supply tracks
    tracks = {}
    for net, index, over in (("ncas", 0, None), ("bfold1", 1, None), ("vss", 2, row3_fingers),
                             ("bfold2", 3, None), ("bmir", 4, None)):
        tracks[("row3", net)] = track(cell, row3_fingers, net, level(row3, index), over)
    for net, index, over in (("bfold1", 0, pair), ("ncas", 0, None), ("vdd", 1, row2_fingers),
                             ("bfold2", 2, pair), ("bsrc1", 2, pcasc), ("btail", 3, pair + tail),
                             ("bsrc2", 3, pcasc), ("bmir", 4, pcasc)):
        tracks[("row2", net)] = track(cell, row2_fingers, net, level(row2, index), over)
    for net, index in (("vdd", 0), ("bsrc1", 1), ("bsrc2", 2)):
        tracks[("row1", net)] = track(cell, mirror, net, level(row1, index), mirror)

    # size and wells
    cell_width = max(f["device"].strips[-1][2] for f in row3_fingers + row2_fingers + mirror) + 0.67
    pmos = pair + tail + pcasc + mirror
    well = (LEFT - 0.4, max(f["device"].strips[-1][2] for f in pmos) + 0.47, row2 - 0.4)
    top = supplies(cell, terminals, cell_width, rail_bottom - 0.15, well)

    # terminals
    for net, pad_y, line_y in (("vbnc", vbnc_y - 0.385, vbnc_y), ("vbn", vbn_y + 0.385, vbn_y),
                               ("vbpc", vbpc_y, vbpc_y), ("src2", src2_y + 0.385, src2_y),
                               ("src1", src1_y - 0.36, src1_y), ("vbp", vbp_y + 0.36, vbp_y)):
        line = lines[net]
        terminal(cell, terminals, net, pad_y, line_y, line[0])
        gate_drop(cell, line[0], line_y, line[2])

    # risers between rows
    metal2 = lambda key: (*tracks[key][:2], tracks[key][2], "Metal2")
    bmir = lines["bmir"]
    specs = [
        ("ncas", [metal2(("row2", "ncas")), metal2(("row3", "ncas")), (0, cell_width, ncas_y, "Metal2")], None, 1.0),
        ("bmir", [(*bmir[:2], bmir[2], "Metal1"), metal2(("row2", "bmir")), metal2(("row3", "bmir"))], None, 0.5),
        ("bsrc1", [metal2(("row1", "bsrc1")), metal2(("row2", "bsrc1"))], None, 0.5),
        ("bsrc2", [metal2(("row1", "bsrc2")), metal2(("row2", "bsrc2"))], None, 0.5),
        ("bfold1", [metal2(("row2", "bfold1")), metal2(("row3", "bfold1"))], None, 1.0),
        ("bfold2", [metal2(("row2", "bfold2")), metal2(("row3", "bfold2"))], None, 1.0),
        ("vdd", [metal2(("row1", "vdd"))], top, 0.5),
    ]
    specs += spread("vdd", tracks[("row2", "vdd")], 3, top) + spread("vss", tracks[("row3", "vss")], 4, 0.1)
    placed = risers(cell, specs)
    terminal(cell, terminals, "ncas", ncas_y - 0.385, ncas_y, placed["ncas"])
    return cell, terminals


def draw_top_booster():
    sizes = {
        # total w, l, fingers
        "xm22": (18, 0.5, 4),
        "xm23": (8, 0.13, 2),
        "xm25": (20, 0.3, 4),
        "xm27": (12, 0.2, 2),
        "xm29": (12, 0.5, 2),
        "xm31": (6, 0.2, 2),
    }
    finger = {name: round(w / units, 3) for name, (w, l, units) in sizes.items()}
    cell = layout.create_cell("top_booster_part")
    terminals = {}

    # heights from the vss rail up
    row3 = RAIL + 0.4
    row3_top = row3 + max(finger["xm22"], finger["xm31"])
    vbn_y = row3_top + GATE_OFFSET
    vbnc_y = vbn_y + 0.5
    row2 = vbnc_y + GATE_OFFSET
    row2_top = row2 + finger["xm29"]
    pair_bottom = row2_top - finger["xm23"]
    fold2_y = pair_bottom - GATE_OFFSET
    assert fold2_y >= vbnc_y + 1.6
    fold1_y = row2_top + GATE_OFFSET
    pcas_y = fold1_y + 0.97
    vbpc_y = pcas_y + 0.97
    vbp_y = vbpc_y + 0.97
    row1 = vbp_y + GATE_OFFSET
    row1_top = row1 + max(finger["xm25"], finger["xm27"])
    rail_bottom = max(row1_top + 0.75, vbp_y + 0.375 + 0.5 + 0.22)

    # pmos sources and cascodes
    sources = group(cell, "pmos", sizes["xm25"], LEFT, row1, pair_order(sizes["xm25"][2]),
                    {"A": ("vbp", "vdd", "tfold1"), "B": ("vbp", "vdd", "tfold2"), "D": ("vdd",) * 3},
                    {"A": "bottom", "B": "bottom", "D": "bottom"})
    x = LEFT + width(sources) + GROUP_GAP
    pcasc = group(cell, "pmos", sizes["xm27"], x, row1, pair_order(sizes["xm27"][2]),
                  {"A": ("vbpc", "tfold1", "tmir"), "B": ("vbpc", "tfold2", "pcas"), "D": ("vdd",) * 3},
                  {"A": "bottom", "B": "bottom", "D": "bottom"})
    left_middle = LEFT + width(sources) / 2
    right_middle = x + width(pcasc) / 2
    row1_fingers = sources + pcasc

    # input pair and nmos cascodes, aligned at the top
    count = 2 * sizes["xm23"][2] + 2
    pair = group(cell, "nmos", sizes["xm23"], left_middle - group_width(sizes["xm23"], count) / 2, pair_bottom,
                 pair_order(sizes["xm23"][2]),
                 {"A": ("fold1", "ttail", "tfold1"), "B": ("fold2", "ttail", "tfold2"), "D": ("vss",) * 3},
                 {"A": "top", "B": "bottom", "D": "top"})
    count = 2 * sizes["xm29"][2] + 2
    ncasc = group(cell, "nmos", sizes["xm29"], right_middle - group_width(sizes["xm29"], count) / 2, row2,
                  pair_order(sizes["xm29"][2]),
                  {"A": ("vbnc", "tsrc1", "tmir"), "B": ("vbnc", "tsrc2", "pcas"), "D": ("vss",) * 3},
                  {"A": "bottom", "B": "bottom", "D": "bottom"})
    assert pair[-1]["device"].strips[-1][2] + GROUP_GAP < ncasc[0]["device"].strips[0][0]

    # tail and mirror, aligned at the top
    count = sizes["xm22"][2]
    tail = group(cell, "nmos", sizes["xm22"], left_middle - group_width(sizes["xm22"], count) / 2,
                 row3_top - finger["xm22"], "T" * count, {"T": ("vbn", "vss", "ttail")}, {"T": "top"})
    count = 2 * sizes["xm31"][2] + 2
    mirror_bottom = row3_top - finger["xm31"]
    mirror = group(cell, "nmos", sizes["xm31"], right_middle - group_width(sizes["xm31"], count) / 2, mirror_bottom,
                   pair_order(sizes["xm31"][2]),
                   {"A": ("tmir", "vss", "tsrc1"), "B": ("tmir", "vss", "tsrc2"), "D": ("vss",) * 3},
                   {"A": "top", "B": "top", "D": "top"})
    row3_fingers = tail + mirror

    # gate lines
    lines = {}
    for fingers in (sources, pcasc, pair, ncasc, tail, mirror):
        lines.update(gates(cell, fingers))

    # source and drain tracks, the folding nodes apart
    tracks = {}
    for net, index, over in (("tfold1", 0, row1_fingers), ("vdd", 1, row1_fingers), ("tfold2", 2, row1_fingers),
                             ("tmir", 3, pcasc), ("pcas", 4, None)):
        tracks[("row1", net)] = track(cell, row1_fingers, net, level(row1, index), over)
    for net, index in (("tfold1", 0), ("vss", 1), ("tfold2", 2), ("ttail", 3)):
        tracks[("pair", net)] = track(cell, pair, net, level(pair_bottom, index), pair)
    for net, index, over in (("pcas", 0, None), ("vss", 1, ncasc), ("tsrc1", 2, ncasc), ("tsrc2", 3, ncasc),
                             ("tmir", 4, ncasc)):
        tracks[("ncasc", net)] = track(cell, ncasc, net, level(row2, index), over)
    base = max(tail[0]["bottom"], mirror_bottom)
    for net, index, over in (("ttail", 0, tail), ("tsrc1", 0, mirror), ("vss", 1, row3_fingers),
                             ("tsrc2", 2, mirror)):
        tracks[("row3", net)] = track(cell, row3_fingers, net, level(base, index), over)

    # size and wells
    cell_width = max(f["device"].strips[-1][2] for f in row1_fingers + pair + ncasc + row3_fingers) + 0.67
    well = (LEFT - 0.4, max(f["device"].strips[-1][2] for f in row1_fingers) + 0.47, row1 - 0.4)
    top = supplies(cell, terminals, cell_width, rail_bottom - 0.15, well)

    # terminals
    for net, pad_y, line_y in (("vbn", vbn_y - 0.36, vbn_y), ("vbnc", vbnc_y + 0.36, vbnc_y),
                               ("fold2", fold2_y, fold2_y), ("fold1", fold1_y - 0.375, fold1_y),
                               ("vbpc", vbpc_y + 0.125, vbpc_y), ("vbp", vbp_y + 0.375, vbp_y)):
        line = lines[net]
        terminal(cell, terminals, net, pad_y, line_y, line[0])
        gate_drop(cell, line[0], line_y, line[2])

    # risers between rows
    metal2 = lambda key: (*tracks[key][:2], tracks[key][2], "Metal2")
    tmir = lines["tmir"]
    specs = [
        ("pcas", [metal2(("row1", "pcas")), metal2(("ncasc", "pcas")), (0, cell_width, pcas_y, "Metal2")], None, 1.0),
        ("tmir", [metal2(("row1", "tmir")), metal2(("ncasc", "tmir")), (*tmir[:2], tmir[2], "Metal1")], None, 0.5),
        ("tfold1", [metal2(("row1", "tfold1")), metal2(("pair", "tfold1"))], None, 1.0),
        ("tfold2", [metal2(("row1", "tfold2")), metal2(("pair", "tfold2"))], None, 1.0),
        ("ttail", [metal2(("pair", "ttail")), metal2(("row3", "ttail"))], None, 0.5),
        ("tsrc1", [metal2(("ncasc", "tsrc1")), metal2(("row3", "tsrc1"))], None, 0.5),
        ("tsrc2", [metal2(("ncasc", "tsrc2")), metal2(("row3", "tsrc2"))], None, 0.5),
        ("vss", [metal2(("pair", "vss"))], 0.1, 0.5),
        ("vss", [metal2(("ncasc", "vss"))], 0.1, 0.5),
    ]
    specs += spread("vdd", tracks[("row1", "vdd")], 3, top) + spread("vss", tracks[("row3", "vss")], 3, 0.1)
    placed = risers(cell, specs)
    terminal(cell, terminals, "pcas", pcas_y - 0.125, pcas_y, placed["pcas"])
    return cell, terminals


def transistor(cell, kind, size, xc, y):
    # kit transistor with its active area centred on xc
    w, l, ng = size
    probe = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    box = probe.bbox()
    return Device(cell, kind, w, l, ng, snap(xc - (box.left + box.right) / 2000), y)


def gate_contact(cell, dev, side, via1=True):
    # poly bar over the finger ends above or below the device, contact in the middle
    x0, x1 = dev.gates[0][0], dev.gates[-1][2]
    xc = snap((x0 + x1) / 2)
    bottom, top = dev.strips[0][1], dev.strips[0][3]
    if side == "top":
        yc, y0, y1 = top + 0.4, top + 0.1, top + 0.55
    else:
        yc, y0, y1 = bottom - 0.4, bottom - 0.55, bottom - 0.1
    rect(cell, "GatPoly", min(x0, xc - 0.15), y0, max(x1, xc + 0.15), y1)
    via(cell, "GatPoly", "Metal1", xc, yc)
    rect(cell, "Metal1", xc - 0.2, yc - 0.13, xc + 0.2, yc + 0.13)
    if via1:
        via(cell, "Metal1", "Metal2", xc, yc)
    return xc, yc


def link(cell, lower, upper, flip=False):
    # metal1 bar joining the drain of one device to the sources of its cascode;
    # flip puts the bar under the upper device (pmos stacks, sources on top)
    if flip:
        y0, y1 = upper.strips[0][1] - 0.5, upper.strips[0][1] - 0.2
        joined = upper.strips[1::2] + lower.strips[0::2]
    else:
        y0, y1 = lower.strips[0][3] + 0.2, lower.strips[0][3] + 0.5
        joined = lower.strips[1::2] + upper.strips[0::2]
    extend(cell, joined, (y0 + y1) / 2)
    rect(cell, "Metal1", min(s[0] for s in joined), y0, max(s[2] for s in joined), y1)


def drain_via(cell, dev):
    strip = dev.strips[1]
    x, y = snap(centre(strip)), snap((strip[1] + strip[3]) / 2)
    via(cell, "Metal1", "Metal2", x, y)
    return x, y


def capacitor(cell, x, y, tab_x):
    # mim with its lower left corner at (x, y); the top plate leaves through a
    # topmetal1 tab above the metal5 plate and a via stack down to metal3
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "20u", "l": "20u"})
    place(cell, mim, x, y)
    tab_y = y + 21.35
    tab = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 3, "vn_rows": 2,
        "vt1_columns": 3, "vt1_rows": 1})
    place(cell, tab, tab_x, tab_y)
    rect(cell, "TopMetal1", tab_x - 1.47, y + 19.0, tab_x + 1.47, tab_y)
    return tab_y


def mim(cell, side, x, y):
    # square kit mim with its lower left corner at (x, y)
    place(cell, layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"}), x, y)


def plate(cell, x, y):
    # bottom plate down to metal3
    return via(cell, "Metal3", "Metal5", x, y, columns=4, rows=2)


def draw_bias():
    sizes = {
        "xmnr": ("nmos", 9, 0.5, 2), "xmnrc": ("nmos", 12, 0.5, 2), "xmfil": ("nmos", 2, 0.13, 1),
        "xms1": ("nmos", 9, 0.5, 2), "xms1c": ("nmos", 12, 0.5, 2),
        "xmpr": ("pmos", 10, 0.3, 2), "xmprc": ("pmos", 12, 0.2, 2),
        "xms2": ("nmos", 9, 0.5, 2), "xms2c": ("nmos", 12, 0.5, 2),
        "xmpdb": ("pmos", 5.0, 1, 1), "xmpdt": ("pmos", 12, 0.2, 2),
        "xmps": ("pmos", 10, 0.3, 2), "xmpsc": ("pmos", 12, 0.2, 2),
        "xmndt": ("nmos", 12, 0.5, 2), "xmndb": ("nmos", 2.2, 1, 1),
        "xmst": ("nmos", 1, 0.5, 1),
    }
    width, height = 46.2, 55.0
    cell = layout.create_cell("bias_gen")
    dev = {}

    def put(name, xc, y, top=None):
        kind, w, l, ng = sizes[name]
        if top is not None:
            y = top - w / ng
        dev[name] = transistor(cell, kind, (w, l, ng), xc, y)
        return dev[name]

    # columns: nmos copies either side of the reference, pmos stacks above them
    x_b, x_a, x_c, x_d = 5.0, 8.5, 12.0, 15.5
    x_start, x_filter, x_vdd, x_vbn = 19.0, 21.0, 23.0, 40.0

    # trunk heights and rails
    y_vbn, y_iref, y_vbnc, y_vbpc, y_vbp = 3.55, 6.0, 16.75, 41.0, 49.0
    n_bottom, n_cascode = 3.95, 9.45
    p_top, p_cascode_top = 51.8, 44.8
    rect(cell, "Metal3", 0, 0, width, 2.0)
    rect(cell, "Metal3", 0, height - 2.0, width, height)

    # nmos stacks
    for lower, upper, xc in (("xms1", "xms1c", x_b), ("xmnr", "xmnrc", x_a),
                             ("xms2", "xms2c", x_c), ("xmndb", "xmndt", x_d)):
        put(lower, xc, n_bottom)
        put(upper, xc, n_cascode)
        link(cell, dev[lower], dev[upper])
        extend(cell, dev[lower].strips[0::2], 0.85)

    # pmos stacks, sources up to the well tie
    for upper, lower, xc in (("xmpr", "xmprc", x_b), ("xmps", "xmpsc", x_a), ("xmpdb", "xmpdt", x_c)):
        put(upper, xc, 0, top=p_top)
        put(lower, xc, 0, top=p_cascode_top)
        link(cell, dev[lower], dev[upper], flip=True)
        extend(cell, dev[upper].strips[0::2], 53.9)

    # substrate and well ties
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "19u", "l": "0.5u"})
    place(cell, tap, 3.0, 0.6)
    for x in (3.6, 6.75, 10.25, 13.75, 17.25, 21.4):
        stack(cell, x, 0.85)
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": "10u", "l": "1u"})
    place(cell, tap, 3.0, 53.4)
    for x in (3.6, 6.75, 10.25, 12.6):
        stack(cell, x, 53.9, rows=2)
    pmos = [dev[name].active for name in ("xmpr", "xmprc", "xmpdb", "xmpdt")]
    rect(cell, "NWell", min(box[0] for box in pmos) - 0.3, min(box[1] for box in pmos) - 0.5,
         max(box[2] for box in pmos) + 0.3, 54.64)

    # nmos gates: copies on vbn, reference on iref, cascodes on vbnc
    for name in ("xms1", "xms2"):
        xc, yc = gate_contact(cell, dev[name], "bottom", via1=False)
        stack(cell, xc, yc)
    gate_contact(cell, dev["xmnr"], "bottom")
    gate_contact(cell, dev["xmndb"], "bottom")
    for name in ("xms1c", "xmnrc", "xms2c", "xmndt"):
        xc, yc = gate_contact(cell, dev[name], "top", via1=name == "xmndt")
    rect(cell, "Metal1", x_b - 0.4, yc - 0.13, x_start + 0.6, yc + 0.13)
    via(cell, "Metal2", "Metal3", x_d, y_vbnc)

    # pmos gates: sources on vbp, diode pair on vbpc, cascodes on vbpc
    for name in ("xmpr", "xmps", "xmpdb"):
        xc, yc = gate_contact(cell, dev[name], "top")
    rect(cell, "Metal2", x_b, yc - 0.15, x_a, yc + 0.15)
    for name in ("xmprc", "xmpsc", "xmpdt"):
        xc, yc = gate_contact(cell, dev[name], "bottom", via1=name == "xmpdt")
    rect(cell, "Metal1", x_b - 0.4, yc - 0.13, x_c + 0.4, yc + 0.13)

    # column risers: each joins a cascode drain to the gates it feeds
    top_gate = p_top + 0.4
    for x, y0, y1, drains in ((x_a, y_vbn, drain_via(cell, dev["xmnrc"])[1], ()),
                              (x_d, y_vbn, y_vbnc, ("xmndt",)),
                              (x_b, drain_via(cell, dev["xms1c"])[1], top_gate, ("xmprc",)),
                              (x_c, drain_via(cell, dev["xms2c"])[1], top_gate, ("xmpdt",)),
                              (x_a, y_vbnc, drain_via(cell, dev["xmpsc"])[1], ())):
        rect(cell, "Metal2", x - 0.15, y0 - 0.1, x + 0.15, y1 + 0.1)
        for name in drains:
            drain_via(cell, dev[name])
    via(cell, "Metal2", "Metal3", x_a, y_iref)
    via(cell, "Metal2", "Metal3", x_a, y_vbnc)
    via(cell, "Metal2", "Metal3", x_b, y_vbp)
    via(cell, "Metal2", "Metal3", x_c, y_vbpc)

    # start-up device, drain on vdd, gate on iref, source into the cascode gate bar
    start = put("xmst", x_start, 12.0)
    xc, yc = gate_contact(cell, start, "bottom")
    rect(cell, "Metal2", xc - 0.15, y_iref - 0.1, xc + 0.15, yc + 0.1)
    via(cell, "Metal2", "Metal3", xc, y_iref)
    extend(cell, [start.strips[1]], 15.8)
    x, y = snap(centre(start.strips[0])), 12.5
    via(cell, "Metal1", "Metal2", x, y)
    rect(cell, "Metal2", x - 0.15, y - 0.15, x_vdd + 0.15, y + 0.15)

    # pass device, iref to vbn with its gate on vdd
    fil = put("xmfil", x_filter, 4.45)
    xc, yc = gate_contact(cell, fil, "top")
    rect(cell, "Metal2", xc - 0.15, yc - 0.15, x_vdd + 0.15, yc + 0.15)
    rect(cell, "Metal2", x_vdd - 0.15, yc - 0.15, x_vdd + 0.15, height - 1.0)
    via(cell, "Metal2", "Metal3", x_vdd, height - 1.0)
    x_iref = snap(centre(fil.strips[0]))
    stack(cell, x_iref, y_iref)
    x = snap(centre(fil.strips[1]))
    extend(cell, [fil.strips[1]], y_vbn)
    stack(cell, x, y_vbn)

    # capacitors: vss plates below, vdd plates above
    pad_vbnc = capacitor(cell, 2.2, 2.7, x_a)
    pad_vbn = capacitor(cell, 24.0, 2.7, x_vbn)
    pad_vdd = capacitor(cell, 2.2, 30.7, 12.2)
    capacitor(cell, 24.0, 30.7, 34.0)
    via(cell, "Metal2", "Metal3", x_a, pad_vbnc)
    rect(cell, "Metal2", x_vbn - 0.15, y_vbn - 0.1, x_vbn + 0.15, pad_vbn + 0.1)
    via(cell, "Metal2", "Metal3", x_vbn, y_vbn)
    via(cell, "Metal2", "Metal3", x_vbn, pad_vbn)
    for x in (12.2, 34.0):
        rect(cell, "Metal3", x - 0.555, pad_vdd, x + 0.555, height - 2.0)
    for x in (4.0, 10.0, 16.0, 21.0, 26.0, 32.0, 38.0, 43.0):
        plate(cell, x, 2.55)
        rect(cell, "Metal3", x - 0.76, 2.0, x + 0.76, 2.55)
    for x in (16.0, 20.0):
        plate(cell, x, y_vbp)
    for x in (28.0, 34.0, 40.0):
        plate(cell, x, y_vbpc)

    # metal3 trunks, each ending in its terminal
    terminals = {}
    trunks = (("iref", 0.0, x_iref + 0.15, y_iref, "left"), ("vbn", x_b - 0.4, width, y_vbn, "right"),
              ("vbnc", x_a - 0.25, width, y_vbnc, "right"), ("vbpc", x_c - 0.25, width, y_vbpc, "right"),
              ("vbp", x_b - 0.25, width, y_vbp, "right"))
    for net, x0, x1, y, side in trunks:
        rect(cell, "Metal3", x0, y - 0.25, x1, y + 0.25)
        if side == "left":
            pad = rect(cell, "Metal3", 0.0, y - 0.5, 1.2, y + 0.5)
        else:
            pad = rect(cell, "Metal3", width - 1.2, y - 0.5, width, y + 0.5)
        terminals[net] = [pad]
    terminals["vss"] = [pya.Box(0, 0, um(width), um(2.0))]
    terminals["vdd"] = [pya.Box(0, um(height - 2.0), um(width), um(height))]
    return cell, terminals


def wire(cell, name, points, width=0.3):
    # manhattan path through the points (um), square ends
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def drop(cell, x, y, top):
    # via stack from a metal3 terminal; a stack to metal5 gets its lone metal4 grown to the minimum area
    via(cell, "Metal3", top, x, y)
    if top == "Metal5":
        rect(cell, "Metal4", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def draw_core():
    core = layout.create_cell("core")
    bias, bias_pins = draw_bias()
    main, main_pins = draw_main_stack()
    bottom, bottom_pins = draw_bottom_booster()
    top, top_pins = draw_top_booster()
    size = lambda cell: (cell.bbox().width() / 1000, cell.bbox().height() / 1000)

    # the top booster is flipped so that both boosters share one vdd rail and one n-well,
    # and the gap is the metal3 spacing between facing terminals of different nets
    gap = 0.21
    x_main = size(bias)[0] + gap
    x_boost = x_main + size(main)[0] + gap
    y_top = size(bottom)[1] + size(top)[1] - RAIL
    pins = {}
    parts = ((bias, bias_pins, 0, 0, False), (main, main_pins, x_main, 0, False),
             (bottom, bottom_pins, x_boost, 0, False), (top, top_pins, x_boost, y_top, True))
    for cell, part_pins, x, y, flip in parts:
        transform = place(core, cell, x, y, flip)
        pins[cell.name] = {net: boxes[0].transformed(transform) for net, boxes in part_pins.items()}
    at = lambda cell, net: ((pins[cell.name][net].left + pins[cell.name][net].right) / 2000,
                            (pins[cell.name][net].bottom + pins[cell.name][net].top) / 2000)
    lane = x_boost - gap / 2
    right = x_boost + max(size(bottom)[0], size(top)[0] + 1.25)

    # vss along the bottom and up the right side, vdd along the top
    rect(core, "Metal3", 0, 0, right + 1.5, RAIL)
    rect(core, "Metal4", right - 0.5, 0, right + 1.5, y_top)
    via(core, "Metal3", "Metal4", right + 0.5, RAIL / 2, columns=3, rows=3)
    rect(core, "Metal4", x_boost + size(top)[0] - 5.0, y_top - RAIL + 0.2, right + 1.5, y_top - 0.2)
    via(core, "Metal3", "Metal4", x_boost + size(top)[0] - 2.5, y_top - RAIL / 2, columns=8, rows=3)
    height = size(bias)[1]
    rect(core, "Metal3", 0, height - RAIL, right, height)
    rect(core, "Metal3", x_boost + size(top)[0] - 1.0, size(bottom)[1] - RAIL, right, size(bottom)[1])
    rect(core, "Metal3", x_boost + size(top)[0] + 0.25, size(bottom)[1] - 1.0, right, height - 1.0)
    rect(core, "Metal3", x_main + size(main)[0] - 3.0, size(main)[1] - 1.0, x_main + size(main)[0] - 1.0, height - 1.0)

    # bottom booster, with src1 on metal4 and src2 on metal5 where they cross
    (x0, y0), (x1, y1) = at(main, "ncas"), at(bottom, "ncas")
    y = (max(pins[main.name]["ncas"].bottom, pins[bottom.name]["ncas"].bottom) +
         min(pins[main.name]["ncas"].top, pins[bottom.name]["ncas"].top)) / 2000
    wire(core, "Metal4", [(x0, y), (x1, y)])
    drop(core, x0, y, "Metal4")
    drop(core, x1, y, "Metal4")
    (x0, y0), (x1, y1) = at(main, "src1"), at(bottom, "src1")
    wire(core, "Metal4", [(x0, y0), (x1, y0), (x1, y1)])
    drop(core, x0, y0, "Metal4")
    drop(core, x1, y1, "Metal4")
    (x0, y0), (x1, y1) = at(main, "src2"), at(bottom, "src2")
    wire(core, "Metal5", [(x0, y0), (lane, y0), (lane, y1), (x1, y1)], 0.2)
    drop(core, x0, y0, "Metal5")
    drop(core, x1, y1, "Metal5")

    # the bottom booster's compensation over its sinks, bottom plate on vss, top plate on ncas
    side = 4.5
    x_cap, y_cap = x_boost + 3.0, 1.0
    mim(core, side, x_cap, y_cap)
    plate(core, x_cap + side / 2, RAIL / 2)
    x_tab = x_cap + side / 2
    wire(core, "Metal4", [(at(bottom, "ncas")[0], y), (x_tab, y)])
    via(core, "Metal4", "TopMetal1", x_tab, y)
    rect(core, "TopMetal1", x_tab - 0.82, y_cap + 2.0, x_tab + 0.82, y)

    # top booster, with pcas and fold2 rising in the gap on two metals
    (x0, y0), (x1, y1) = at(main, "pcas"), at(top, "pcas")
    wire(core, "Metal4", [(x0, y0), (lane, y0), (lane, y1), (x1, y1)], 0.2)
    drop(core, x0, y0, "Metal4")
    drop(core, x1, y1, "Metal5")

    # the top booster's compensation above the main stack, bottom plate on pcas, top plate on vdd;
    # pcas reaches it on metal5 left of the main stack's fold terminals
    side = 7.75
    x_cap, y_cap = x_main + size(main)[0] - side - 2.9, 41.8
    mim(core, side, x_cap, y_cap)
    x_run = x_cap + side + 1.0
    wire(core, "Metal5", [(x1, y1), (x_run, y1), (x_run, y_cap + side / 2), (x_cap + side, y_cap + side / 2)], 0.2)
    rect(core, "TopMetal1", x_cap + 1.0, y_cap + 2.0, x_cap + side - 1.0, size(bias)[1] - 0.1)
    via(core, "Metal3", "TopMetal1", x_cap + side / 2, size(bias)[1] - RAIL / 2, columns=2, rows=2)
    (x0, y0), (x1, y1) = at(main, "fold1"), at(top, "fold1")
    # low in the booster pad to stay under the main stack's fold2 terminal
    y1 = pins[top.name]["fold1"].bottom / 1000 + 0.3
    wire(core, "Metal4", [(x0, y0), (lane - 0.48, y0), (lane - 0.48, y1), (x1, y1)], 0.2)
    drop(core, x0, y0, "Metal4")
    drop(core, x1, y1, "Metal4")
    (x0, y0), (x1, y1) = at(main, "fold2"), at(top, "fold2")
    wire(core, "Metal5", [(x0, y0), (lane, y0), (lane, y1), (x1, y1)], 0.2)
    drop(core, x0, y0, "Metal5")
    drop(core, x1, y1, "Metal5")

    # out, inp and inn run down to ports on the bottom edge
    x0, y0 = at(main, "out")
    x_out = x0 - 1.3
    wire(core, "Metal4", [(x0, y0), (x_out, y0), (x_out, 0.15)])
    drop(core, x0, y0, "Metal4")
    ports = [("out", x_out)]
    for net, step in (("inn", 0.0), ("inp", 2.0)):
        x0, y0 = at(main, net)
        wire(core, "Metal4", [(x0, y0), (x0 + step, y0), (x0 + step, 0.15)])
        drop(core, x0, y0, "Metal4")
        ports.append((net, x0 + step))
    x_inp = ports[-1][1]

    # load and vcm capacitors over the main stack, bottom plates on vss through metal4 under the bias
    # lines along the rail; each top plate leaves on a topmetal1 tab to its port column
    y_cap = 2.5
    x_vcm = x_main + 4.2
    x_load = x_vcm + 36.5 + 1.9
    for side, x_cap, x_port, y_tab in ((36.5, x_vcm, x_inp, 10.0), (37.35, x_load, x_out, 5.0)):
        mim(core, side, x_cap, y_cap)
        for x in (snap(x_cap + side * part) for part in (1 / 6, 1 / 2, 5 / 6)):
            via(core, "Metal3", "Metal4", x, RAIL / 2, columns=2, rows=2)
            rect(core, "Metal4", x - 0.35, RAIL / 2 - 0.3, x + 0.35, y_cap)
            via(core, "Metal4", "Metal5", x, y_cap, columns=2, rows=2)
        inside = x_cap + 2.0 if x_port < x_cap else x_cap + side - 2.0
        rect(core, "TopMetal1", x_port, y_tab - 0.82, inside, y_tab + 0.82)
        via(core, "Metal4", "TopMetal1", x_port, y_tab)

    # bias columns on metal5 with metal4 branches
    # the columns keep 0.6 um from the capacitor plates, which count as wide metal
    edge = size(bias)[0]
    columns = {"vbn": edge - 0.85, "vbnc": edge - 0.3, "vbp": edge + 0.25, "vbpc": edge + 0.8}
    # vbn and vbnc end on the vss rail, vbp and vbpc between the nmos and pmos rows of the main stack
    reach = {"vbn": 0.45, "vbnc": 1.05, "vbp": 21.6, "vbpc": 22.5}
    for net, x in columns.items():
        ends = [at(bias, net)[1], at(main, net)[1], reach[net]]
        if net in ("vbn", "vbnc"):
            ends.append(at(top, net)[1])
        wire(core, "Metal5", [(x, min(ends)), (x, max(ends))])
        for cell in (bias, main):
            x1, y1 = at(cell, net)
            if abs(x1 - x) < 0.4:
                drop(core, x, y1, "Metal5")
            else:
                wire(core, "Metal4", [(x, y1), (x1, y1)])
                via(core, "Metal4", "Metal5", x, y1)
                drop(core, x1, y1, "Metal4")

    # vbn and vbnc to the top booster above the main stack and to the bottom booster along the vss rail
    for net, x_pad in (("vbn", 0.8), ("vbnc", 0.25)):
        x, y = columns[net], at(top, net)[1]
        wire(core, "Metal4", [(x, y), (at(top, net)[0], y)])
        via(core, "Metal4", "Metal5", x, y)
        drop(core, at(top, net)[0], y, "Metal4")
        x1, y1 = x_boost + x_pad, at(bottom, net)[1]
        wire(core, "Metal5", [(x, reach[net]), (x1, reach[net]), (x1, y1)])
        drop(core, x1, y1, "Metal5")

    # vbp and vbpc under the capacitors on metal4, then up and down the booster pad column on metal5
    x, y = columns["vbp"], reach["vbp"]
    x1 = x_boost + 0.85
    wire(core, "Metal4", [(x, y), (x_out, y)])
    via(core, "Metal4", "Metal5", x, y)
    via(core, "Metal4", "Metal5", x_out, y)
    wire(core, "Metal5", [(x_out, y), (x1, y)])
    wire(core, "Metal5", [(x1, at(bottom, "vbp")[1]), (x1, at(top, "vbp")[1])], 0.2)
    drop(core, x1, at(bottom, "vbp")[1], "Metal5")
    drop(core, x1, at(top, "vbp")[1], "Metal5")
    x, y = columns["vbpc"], reach["vbpc"]
    x1, x2 = x_boost + 0.38, x_out - 0.7
    wire(core, "Metal4", [(x, y), (x2, y)])
    via(core, "Metal4", "Metal5", x, y)
    via(core, "Metal4", "Metal5", x2, y)
    wire(core, "Metal5", [(x2, y), (x1, y), (x1, at(top, "vbpc")[1])], 0.2)
    drop(core, x1, at(top, "vbpc")[1], "Metal5")
    # down to the bottom booster beside the load capacitor, over the vbp line and across the out column
    x3, y3 = at(bottom, "vbpc")
    wire(core, "Metal5", [(x2, y), (x2, y3), (x3, y3)], 0.2)
    drop(core, x3, y3, "Metal5")

    # ports
    for net, x in ports:
        label(core, "Metal4", net, x, 0.3)
    label(core, "Metal3", "vss", right + 0.5, RAIL / 2)
    label(core, "Metal3", "vdd", right - 1.0, height - RAIL / 2)
    iref = pins[bias.name]["iref"]
    core.shapes(layer("Metal3")).insert(iref)
    label(core, "Metal3", "iref", iref.left / 1000 + 0.3, (iref.bottom + iref.top) / 2000)
    return core


draw_core()
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
