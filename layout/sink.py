from pathlib import Path

import gdstk

from units import generate

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20), "hvntm": (125, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
COMP_SIDE = 2.0
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut, cut size, lower and upper pad (square) for each via from metal k to k + 1
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = [("mcon", 0.17, 0.17, 0.29), ("via1", 0.15, 0.32, 0.32),
        ("via2", 0.20, 0.37, 0.33), ("via3", 0.20, 0.38, 0.33)]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        cut, size, below, above = CUTS[level]
        box(cell, cut, x, y, size, size)
        if level > 0:
            box(cell, METALS[level], x, y, below, below)
        box(cell, METALS[level + 1], x, y, above, above)


def label(cell, metal, text, x, y):
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def generate_units(units: Path, specs: dict) -> dict:
    generate(specs, units)

    # flatten each unit under its own name, since Magic reuses device cell names across files
    cells = {}
    for name in specs:
        top = gdstk.read_gds(str(units / f"{name}.gds")).top_level()[0]
        flat = top.copy(name).flatten()
        cell = gdstk.Cell(name)
        cell.add(*flat.polygons)
        cells[name] = cell
    return cells


def terminals(cell):
    """Source/drain strips left to right, and gate pads, from a unit's met1."""
    strips, pads = [], []
    for polygon in cell.get_polygons(layer=68, datatype=20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        (strips if y1 - y0 > x1 - x0 else pads).append((x0, y0, x1, y1))
    return sorted(strips), sorted(pads, key=lambda pad: (pad[1], pad[0]))


def guard_ring(cell, x0, y0, x1, y1, width=0.6):
    """P+ tap ring with li1 and met1 on it, inner edges at the given box."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "tap", sx0, sy0, sx1, sy1)
        rect(cell, "psdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(cell, "li1", sx0, sy0, sx1, sy1)
        rect(cell, "met1", sx0, sy0, sx1, sy1)
    pitch = 0.5
    for sx0, sy0, sx1, sy1 in sides:
        horizontal = sx1 - sx0 > sy1 - sy0
        start, stop = (sx0, sx1) if horizontal else (sy0, sy1)
        if not horizontal:
            start, stop = start + 0.2, stop - 0.2
        count = int((stop - start - 0.4) / pitch) + 1
        first = (start + stop) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            along = first + k * pitch
            x, y = (along, (sy0 + sy1) / 2) if horizontal else ((sx0 + sx1) / 2, along)
            box(cell, "licon", x, y, 0.17, 0.17)
            box(cell, "mcon", x, y, 0.17, 0.17)


def draw_sink(lib: gdstk.Library, units: Path) -> tuple:
    nfet = "nfet_g5v0d10v5"
    thin = {"guard": 0, "botc": 0}
    cells = generate_units(units, {
        "sink_unit": (nfet, {"w": 5, "l": 2, "nf": 1, "guard": 0}),
        "sink_s0": (nfet, {"w": 1, "l": 0.5, "nf": 1, **thin}),
        "sink_s1": (nfet, {"w": 5, "l": 0.5, "nf": 2, **thin}),
        "sink_rx": (nfet, {"w": 0.42, "l": 0.5, "nf": 1, **thin}),
        "sink_m2": (nfet, {"w": 5, "l": 1, "nf": 4, **thin}),
        "sink_cg": ("cap_mim_m3_1", {"w": COMP_SIDE, "l": COMP_SIDE}),
    })
    for unit in cells.values():
        lib.add(unit)
    cell = gdstk.Cell("sink")

    # array of 5 x 5 units: m1 on centre and corners, m0 on the edges, dummies around
    unit = cells["sink_unit"]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    strips, pads = terminals(unit)
    width = strips[-1][2] + strips[0][0]
    height = pads[-1][3] + pads[0][1]
    pitch_x, pitch_y = snap(width + 0.62), snap(height + 0.4)
    roles = {(1, 1): "m1", (1, 3): "m1", (3, 1): "m1", (3, 3): "m1", (2, 2): "m1",
             (1, 2): "m0ab", (3, 2): "m0ab", (2, 1): "m0cd", (2, 3): "m0cd"}
    nets = {"m1": ("VSS", "d1"), "m0ab": ("VSS", "d00"), "m0cd": ("d00", "d0")}
    track_y = {"VSS": 1.29, "d00": 2.39, "d1": 3.49, "d0": 4.59}
    gap_x = [snap(k * pitch_x + width + (pitch_x - width) / 2) for k in range(4)]
    trunk_x = {"d1": gap_x[0], "d0": gap_x[1], "IBN": gap_x[2], "d00": gap_x[3]}

    ring = (-0.6, -0.5, 4 * pitch_x + width + 0.6, 4 * pitch_y + height + 0.5)
    rect(cell, "hvntm", ux0, uy0 + 0.275, 4 * pitch_x + ux1, 4 * pitch_y + uy1 - 0.275)
    rect(cell, "nsdm", ux0 + 0.06, uy0 + 0.335, 4 * pitch_x + ux1 - 0.06,
         4 * pitch_y + uy1 - 0.335)

    reach = {}
    for row in range(5):
        for col in range(5):
            x, y = col * pitch_x, row * pitch_y
            cell.add(gdstk.Reference(unit, (x, y)))
            role = roles.get((row, col))
            if role is None:
                left = ring[0] - 0.3 if col == 0 else x
                right = ring[2] + 0.3 if col == 4 else x + width
                bottom = ring[1] - 0.3 if row == 0 else y + pads[0][1]
                top = ring[3] + 0.3 if row == 4 else y + pads[-1][3]
                rect(cell, "met1", left, bottom, right, top)
                continue
            for strip, net in zip((strips[0], strips[-1]), nets[role]):
                sx = x + (strip[0] + strip[2]) / 2
                via_stack(cell, sx, y + track_y[net], "met1", "met2")
                reach.setdefault((row, net), []).append(sx)

    # row tracks on met2, trunks on met3
    trunk_span = {}
    for (row, net), xs in sorted(reach.items()):
        y = row * pitch_y + track_y[net]
        if net == "VSS":
            xs = [ring[0] - 0.3, ring[2] + 0.3]
            for x in xs:
                via_stack(cell, x, y, "met1", "met2")
        else:
            xs = xs + [trunk_x[net]]
            via_stack(cell, trunk_x[net], y, "met2", "met3")
            trunk_span.setdefault(net, []).append(y)
        rect(cell, "met2", min(xs) - 0.16, y - 0.185, max(xs) + 0.16, y + 0.185)

    # gate bars between the active rows
    gate_left = 1 * pitch_x + pads[0][0]
    gate_right = 3 * pitch_x + pads[0][2]
    for row in (1, 2):
        y0 = row * pitch_y + pads[-1][1]
        y1 = (row + 1) * pitch_y + pads[0][3]
        rect(cell, "met1", gate_left, y0, gate_right, y1)
        via_stack(cell, trunk_x["IBN"], (y0 + y1) / 2, "met1", "met3")
        trunk_span.setdefault("IBN", []).append((y0 + y1) / 2)

    # switch row above the array, in a second ring sharing the array ring's top side
    base = ring[3] + 0.6 + 0.4
    place = {"sink_s1": 1.6, "sink_rx": 4.3, "sink_s0": 6.6, "sink_m2": 9.9}
    device = {}
    for name, x in place.items():
        cell.add(gdstk.Reference(cells[name], (x, base)))
        strips_d, pads_d = terminals(cells[name])
        device[name] = (
            [(x + (s[0] + s[2]) / 2, base + s[1], base + s[3]) for s in strips_d],
            (x + pads_d[0][0], base + pads_d[0][1], x + pads_d[-1][2], base + pads_d[-1][3]),
        )
        rect(cell, "met1", *device[name][1])
    top_device = max(base + cells[name].bounding_box()[1][1] for name in place)
    rect(cell, "hvntm", 1.6 - 0.185, base - 0.055, 9.9 + 5.635, top_device - 0.275)
    rect(cell, "nsdm", 1.6 - 0.125, base + 0.005, 9.9 + 5.575, top_device - 0.335)
    ring_top = snap(top_device + 0.4)
    guard_ring(cell, ring[0], ring[1], ring[2], ring[3])
    guard_ring(cell, ring[0], ring[3] + 0.6, ring[2], ring_top)

    low = base + 0.45
    track = {"COL": ring_top + 1.0, "X": ring_top + 1.8, "EN": ring_top + 2.6, "VG": ring_top + 3.4}
    height_top = snap(max(track.values()) + 1.9)

    # array nets into the switches
    strips_s1, _ = device["sink_s1"]
    strips_s0, gate_s0 = device["sink_s0"]
    for net, span in (("d1", (strips_s1[0][0], strips_s1[-1][0])),
                      ("d0", (trunk_x["d0"], strips_s0[0][0])),
                      ("IBN", (strips_s0[1][0], trunk_x["IBN"]))):
        trunk_span[net].append(low)
        via_stack(cell, trunk_x[net], low, "met2", "met3")
        rect(cell, "met2", span[0] - 0.16, low - 0.185, span[1] + 0.16, low + 0.185)
    for x in (strips_s1[0][0], strips_s1[-1][0], strips_s0[0][0], strips_s0[1][0]):
        via_stack(cell, x, low, "met1", "met2")
    for net, ys in trunk_span.items():
        rect(cell, "met3", trunk_x[net] - 0.2, min(ys) - 0.2, trunk_x[net] + 0.2, max(ys) + 0.2)

    # clamp source down to the ring
    strips_rx, gate_rx = device["sink_rx"]
    x_vss = strips_rx[1][0]
    rect(cell, "met1", x_vss - 0.115, ring[3] + 0.3, x_vss + 0.115, strips_rx[1][2])

    # risers on met2: (x, from y, net, continues to the pin)
    strips_m2, gate_m2 = device["sink_m2"]
    _, gate_s1 = device["sink_s1"]
    risers = [
        (strips_s1[1][0], strips_s1[1][2] - 0.25, "X", False),
        (gate_s1[2] - 0.16, gate_s1[1] + 0.16, "EN", True),
        (strips_rx[0][0], (strips_rx[0][1] + strips_rx[0][2]) / 2, "X", False),
        (gate_rx[2] - 0.17, gate_rx[1] + 0.16, "ENB", True),
        (gate_s0[0] + 0.19, gate_s0[1] + 0.16, "EN", False),
        (strips_s0[1][0], low, "IBN", True),
        (strips_m2[0][0], strips_m2[0][2] - 0.25, "X", False),
        (gate_m2[0] + 0.48, gate_m2[1] + 0.16, "VG", True),
        (strips_m2[1][0], strips_m2[1][2] - 0.25, "COL", False),
        (strips_m2[2][0], strips_m2[2][2] - 0.25, "X", True),
        (strips_m2[3][0], strips_m2[3][2] - 0.25, "COL", True),
        (strips_m2[4][0], strips_m2[4][2] - 0.25, "X", False),
    ]
    pins = {}
    span = {}
    for x, y, net, pin in risers:
        x = snap(x)
        if net != "IBN":
            via_stack(cell, x, y, "met1", "met2")
        if pin:
            rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, height_top - 1.0)
            rect(cell, "met2", x - 0.2, height_top - 1.0, x + 0.2, height_top)
            pins[net] = (x, 0.4)
        else:
            rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, track[net] + 0.185)
        if net in track:
            box(cell, "met2", x, track[net], 0.28, 0.37)
            box(cell, "via2", x, track[net], 0.2, 0.2)
            span.setdefault(net, []).append(x)

    # compensation cap over the top right dummy, bottom plate down to it
    # over the top right dummies, its plate 1.34 um clear of the IBN trunk
    cap_x, cap_y = 16.6 - (COMP_SIDE + 1.86), 4 * pitch_y + 1.88
    cell.add(gdstk.Reference(cells["sink_cg"], (cap_x, cap_y)))
    via_stack(cell, cap_x + COMP_SIDE + 0.8, cap_y + 1.2, "met1", "met3")
    vg_x = cap_x + 0.2 + COMP_SIDE / 2
    rect(cell, "met4", vg_x - 0.3, cap_y + 1.5, vg_x + 0.3, track["VG"] + 0.2)
    box(cell, "via3", vg_x, track["VG"], 0.2, 0.2)
    span["VG"].append(vg_x)

    for net, xs in span.items():
        rect(cell, "met3", min(xs) - 0.2, track[net] - 0.2, max(xs) + 0.2, track[net] + 0.2)

    # supply pin on the ring's top side
    vss_x = 1.2
    rect(cell, "met2", vss_x - 1.0, ring_top, vss_x + 1.0, height_top)
    for k in range(5):
        via_stack(cell, vss_x - 0.8 + 0.4 * k, ring_top + 0.3, "met1", "met2")
    pins["VSS"] = (vss_x, 2.0)

    # thick-oxide marker over everything, then move the corner to the origin
    left, bottom = ring[0] - 0.6 - 0.185, ring[1] - 0.6 - 0.185
    right = ring[2] + 0.6 + 0.185
    rect(cell, "hvi", left, bottom, right, ring_top + 0.6 + 0.185)
    dx, dy = -left, -bottom
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    height_top += dy
    pins = {net: (snap(x + dx), w) for net, (x, w) in pins.items()}
    for net, (x, w) in pins.items():
        label(cell, "met2", net, x, height_top - 0.5)
    lib.add(cell)
    return cell, pins
