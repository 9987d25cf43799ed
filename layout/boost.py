from pathlib import Path

import gdstk

from units import generate

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET2_LABEL = (69, 5)

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# via pads, (cut, lower enclosure x/y, upper enclosure x/y)
VIAS = {
    1: (VIA1, MET1, MET2, 0.15, (0.055, 0.085), (0.055, 0.085)),
    2: (VIA2, MET2, MET3, 0.20, (0.04, 0.085), (0.065, 0.065)),
    3: (VIA3, MET3, MET4, 0.20, (0.06, 0.06), (0.065, 0.065)),
}


def via(cell, level, x, y):
    cut, lower, upper, size, enc_lower, enc_upper = VIAS[level]
    h = size / 2
    rect(cell, cut, x - h, y - h, x + h, y + h)
    rect(cell, lower, x - h - enc_lower[0], y - h - enc_lower[1], x + h + enc_lower[0], y + h + enc_lower[1])
    rect(cell, upper, x - h - enc_upper[0], y - h - enc_upper[1], x + h + enc_upper[0], y + h + enc_upper[1])


# magic unit generator
def magic_units(specs, units: Path):
    """specs: {name: (device, params)}; writes units/NAME.gds with Magic and returns the device cells"""
    generate(specs, units)
    cells = {}
    for name in specs:
        source = gdstk.read_gds(units / f"{name}.gds")
        device = next(c for c in source.cells if not c.references)
        device.name = name
        cells[name] = device
    return cells


def add_unit(lib, cell):
    known = {c.name: c for c in lib.cells}
    if cell.name in known:
        return known[cell.name]
    lib.add(cell)
    return cell


def layer_boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def union_box(boxes):
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Unit:
    """terminal geometry of one generated transistor, centred on the origin"""

    def __init__(self, cell):
        self.cell = cell
        self.diff = union_box(layer_boxes(cell, DIFF))
        self.core = union_box(layer_boxes(cell, POLY) + layer_boxes(cell, LI) + layer_boxes(cell, MET1))
        strips = layer_boxes(cell, MET1)
        vertical = [b for b in strips if b[1][1] - b[0][1] > b[1][0] - b[0][0] and b[0][1] < 0 < b[1][1]]
        self.source = next(b for b in vertical if b[1][0] < 0)
        self.drain = next(b for b in vertical if b[0][0] > 0)
        self.gate = max((b for b in strips if b not in vertical), key=lambda b: b[0][1])


def tap_ring(cell, x0, y0, x1, y1, kind):
    """tap ring of outer box x0..x1, y0..y1: 0.29 tap, li1 all round, met1 on the top side"""
    t = 0.29
    implant = NSDM if kind == "n" else PSDM
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    rect(cell, LI, x0 + 0.06, y0 + 0.06, x1 - 0.06, y0 + t - 0.06)
    rect(cell, LI, x0 + 0.06, y1 - t + 0.06, x1 - 0.06, y1 - 0.06)
    rect(cell, LI, x0 + 0.06, y0 + 0.06, x0 + t - 0.06, y1 - 0.06)
    rect(cell, LI, x1 - t + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)

    def row(start, stop, pitch):
        count = int((stop - start) / pitch) + 1
        offset = (stop - start - (count - 1) * pitch) / 2
        return [snap(snap(start + offset) + i * pitch) for i in range(count)]

    # corner contacts left out, so that rings sharing a side keep licon spacing
    for x in row(x0 + 0.45, x1 - 0.45, 0.34):
        for yc in (y0 + t / 2, y1 - t / 2):
            rect(cell, LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    for y in row(y0 + 0.5, y1 - 0.5, 0.34):
        for xc in (x0 + t / 2, x1 - t / 2):
            rect(cell, LICON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)

    # met1 along the top side
    yc = y1 - t / 2
    mcons = row(x0 + 0.3, x1 - 0.3, 0.36)
    for x in mcons:
        rect(cell, MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    rect(cell, MET1, x0 + 0.06, yc - 0.115, x1 - 0.06, yc + 0.115)
    return yc


PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"


def unit_name(device, w, l):
    kind = "pfet" if device == PFET else "nfet"
    return f"{kind}_5v_w{w:g}_l{l:g}".replace(".", "p")


# row items: (instance, device, w, l, source, gate, drain), or ("pin", net, width)
PMOS_TAIL = [
    ("xmta", PFET, 4, 4, "VDDA", "VBP", "t0"),
    ("xmtb", PFET, 4, 4, "VDDA", "VBP", "t0"),
    ("xst", PFET, 2, 0.5, "t0", "ENB", "ts"),
]
PMOS_PAIR = [
    ("dummy_l", PFET, 5, 1, "VDDA", "VDDA", "VDDA"),
    ("xma_1", PFET, 5, 1, "ts", "X", "fa"),
    ("xmb_1", PFET, 5, 1, "ts", "VREF", "fb"),
    ("xmb_2", PFET, 5, 1, "ts", "VREF", "fb"),
    ("xma_2", PFET, 5, 1, "ts", "X", "fa"),
    ("dummy_r", PFET, 5, 1, "VDDA", "VDDA", "VDDA"),
]
PMOS_LOAD = [
    ("xpa", PFET, 2, 0.5, "VDDA", "ENB", "pa"),
    ("xla", PFET, 2, 1, "pa", "ld", "VG"),
    ("xlb", PFET, 2, 1, "pb", "ld", "ld"),
    ("xpb", PFET, 2, 0.5, "pb", "ENB", "VDDA"),
    ("pin", "VG", 0.4),
    ("xcl", PFET, 1, 1, "VG", "X", "X"),
    ("xkup", PFET, 1, 0.5, "VDDA", "ENB", "kick"),
    ("xrpa", PFET, 1, 0.5, "VDDA", "EN", "rp"),
    ("xrpb", PFET, 1, 0.5, "rp", "kick", "rest"),
    ("pin", "EN", 0.4),
]
NMOS = [
    ("xna", NFET, 4, 2, "VSS", "VBN", "na"),
    ("xnb", NFET, 4, 2, "VSS", "VBN", "nb"),
    ("xsa", NFET, 1, 0.5, "na", "EN", "fa"),
    ("xsb", NFET, 1, 0.5, "nb", "EN", "fb"),
    ("xca", NFET, 2, 0.5, "fa", "VCN", "VG"),
    ("xcb", NFET, 2, 0.5, "fb", "VCN", "ld"),
    ("xkdn", NFET, 1, 0.5, "VSS", "ENB", "kick"),
    ("xrna", NFET, 1, 0.5, "VSS", "EN", "rest"),
    ("xrnb", NFET, 1, 0.5, "VSS", "kick", "rest"),
    ("xrg", NFET, 0.42, 0.5, "VSS", "rest", "VG"),
]
PINS_WEST = [("pin", "VDDA", 2.0), ("pin", "VBP", 0.4), ("pin", "ENB", 0.4), ("pin", "X", 0.4), ("pin", "VREF", 0.4)]
PINS_EAST = [("pin", "VBN", 0.4), ("pin", "VCN", 0.4), ("pin", "VSS", 2.0)]
MIM = ("xckg", 3.4, 3.4, "VG", "kick")

# two tiers, each with its routing channel above it; pins rise from the upper channel only
TIERS = [
    [("ring", "n", PMOS_TAIL), ("ring", "p", NMOS), ("mim", MIM)],
    [("open", PINS_WEST), ("ring", "n", PMOS_PAIR), ("ring", "n", PMOS_LOAD), ("open", PINS_EAST)],
]

TAP_WIDTH = 0.29
RING_MARGIN = 1.0
PITCH = 0.65
STUB = 0.2
GAP = {"n": 0.9, "p": 1.2, "open": 0.6}


def pack_tracks(spans):
    """left-edge packing of net spans onto channel tracks"""
    ends, track = [], {}
    for net in sorted(spans, key=lambda n: min(spans[n])):
        lo, hi = min(spans[net]), max(spans[net])
        for i, end in enumerate(ends):
            if lo - end >= PITCH + 0.1:
                ends[i] = hi
                track[net] = i
                break
        else:
            ends.append(hi)
            track[net] = len(ends) - 1
    return track, len(ends)


def draw_boost(lib: gdstk.Library, units: Path):
    specs = {}
    for tier in TIERS:
        for segment in tier:
            if segment[0] == "ring":
                for item in segment[2]:
                    if item[0] != "pin":
                        specs[unit_name(*item[1:4])] = (item[1], {"w": item[2], "l": item[3], "nf": 1, "guard": 0})
    cap_name = f"mim_m3_w{MIM[1]:g}_l{MIM[2]:g}".replace(".", "p")
    specs[cap_name] = ("cap_mim_m3_1", {"w": MIM[1], "l": MIM[2]})
    generated = magic_units(specs, units)
    cells = {name: add_unit(lib, cell) for name, cell in generated.items()}
    shapes = {name: Unit(cell) for name, cell in cells.items() if name != cap_name}

    top = gdstk.Cell("boost")
    stubs = [[], []]     # per tier: (net, x, y_from)
    straps = []          # (net, x, y_from), met4 from the capacitor into the lower channel
    pins = []            # (net, x, width)
    windows = []         # x spans open to the met4 feedthroughs

    lowest = min(u.core[1] - u.diff[1] for u in shapes.values())

    def gate_pad_top(unit):
        return unit.gate[0][1] + 0.32

    def row_top(items):
        return max(gate_pad_top(shapes[unit_name(*i[1:4])]) - shapes[unit_name(*i[1:4])].diff[1]
                   for i in items if i[0] != "pin")

    def place_row(items, x, y_base, gap, tier):
        for item in items:
            if item[0] == "pin":
                _, net, width = item
                pins.append((net, snap(x + width / 2), width))
                x += width + gap
                continue
            instance, device, w, l, source, gate, drain = item
            unit = shapes[unit_name(device, w, l)]
            xc = snap(x - unit.diff[0])
            yc = snap(y_base - unit.diff[1])
            top.add(gdstk.Reference(unit.cell, (xc, yc)))
            for net, strip in ((source, unit.source), (drain, unit.drain)):
                sx = (strip[0][0] + strip[1][0]) / 2 + xc
                sy = strip[1][1] + yc
                rect(top, MET1, sx - 0.13, sy - 0.32, sx + 0.13, sy)
                via(top, 1, sx, sy - 0.16)
                stubs[tier].append((net, snap(sx), snap(sy - 0.32)))
            gx = (unit.gate[0][0] + unit.gate[1][0]) / 2 + xc
            gy = unit.gate[0][1] + yc
            rect(top, MET1, gx - 0.13, gy, gx + 0.13, gy + 0.32)
            via(top, 1, gx, gy + 0.16)
            stubs[tier].append((gate, snap(gx), snap(gy)))
            x += unit.diff[2] - unit.diff[0] + gap
        return x - gap

    # tiers, bottom up
    channels = []
    ring_bottom = 0.33
    for tier_index, tier in enumerate(TIERS):
        y_base = snap(ring_bottom + TAP_WIDTH + 0.5 - lowest)
        n_top = snap(y_base + max([row_top(s[2]) for s in tier if s[:2] == ("ring", "n")], default=0) + 0.5 + TAP_WIDTH)
        x = 0.33
        previous = None
        rings = []
        tier_top = 0.0
        for segment in tier:
            if segment[0] == "open":
                if previous is not None:
                    x += 0.6
                x = place_row(segment[1], x, y_base, GAP["open"], tier_index) + 0.3
                previous = "open"
                continue
            if segment[0] == "mim":
                cap = cells[cap_name]
                box = cap.bounding_box()
                cx = snap(x + 0.6 - box[0][0])
                cy = snap(ring_bottom - box[0][1])
                top.add(gdstk.Reference(cap, (cx, cy)))
                plates = sorted(layer_boxes(cap, MET4), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
                for net, plate in ((segment[1][3], plates[-1]), (segment[1][4], plates[0])):
                    straps.append((net, snap((plate[0][0] + plate[1][0]) / 2 + cx), snap(plate[1][1] + cy - 0.3)))
                x = snap(box[1][0] + cx)
                tier_top = max(tier_top, box[1][1] + cy)
                previous = "mim"
                continue
            _, kind, items = segment
            if kind == "n" and previous == "n":
                x0 = snap(x - 0.33 - TAP_WIDTH)
            elif kind == "n":
                x0 = snap(x + (0.33 if previous is None else 0.33 + 1.5))
            else:
                x0 = snap(x + (1.5 if previous == "n" else 0.3))
            right = place_row(items, x0 + TAP_WIDTH + RING_MARGIN, y_base, GAP[kind], tier_index)
            x1 = snap(right + RING_MARGIN + TAP_WIDTH)
            y1 = n_top if kind == "n" else snap(y_base + row_top(items) + 0.5 + TAP_WIDTH)
            rings.append((kind, x0, x1, y1))
            if items is PMOS_LOAD:
                windows.append((x0, x1))
            x = x1 + (0.33 if kind == "n" else 0)
            tier_top = max(tier_top, y1)
            previous = kind

        # wells and thick oxide
        runs = []
        for kind, x0, x1, y1 in rings:
            if kind == "n":
                if runs and runs[-1][1] >= x0:
                    runs[-1][1] = x1
                else:
                    runs.append([x0, x1, y1])
        for x0, x1, y1 in runs:
            rect(top, NWELL, x0 - 0.33, ring_bottom - 0.33, x1 + 0.33, y1 + 0.33)
        hvi_left = min(r[1] for r in rings) - 0.33
        hvi_right = max(r[2] + (0.33 if r[0] == "n" else 0.185) for r in rings)
        hvi_top = max(r[3] + (0.33 if r[0] == "n" else 0.185) for r in rings)
        rect(top, HVI, hvi_left, ring_bottom - 0.33, hvi_right, hvi_top)

        for kind, x0, x1, y1 in rings:
            yc = tap_ring(top, x0, ring_bottom, x1, y1, kind)
            sx = snap(x0 + 0.45)
            rect(top, MET1, sx - 0.13, yc - 0.16, sx + 0.13, yc + 0.16)
            via(top, 1, sx, yc)
            stubs[tier_index].append(("VDDA" if kind == "n" else "VSS", sx, snap(yc - 0.16)))

        channel = snap(max(tier_top, hvi_top - 0.33) + 0.4)
        channels.append(channel)
        if tier_index == 0:
            spans = {}
            for net, x, _ in stubs[0] + straps:
                spans.setdefault(net, []).append(x)
            tracks, count = pack_tracks(spans)
            ring_bottom = snap(channel + count * PITCH + 0.3 + 0.33)

    # met4 feedthroughs from the lower channel to the upper one
    lower = {net for net, _, _ in stubs[0] + straps}
    upper = {net for net, _, _ in stubs[1]} | {net for net, _, _ in pins}
    # the name breaks ties, since a set's order changes from run to run
    through = sorted(lower & upper, key=lambda n: (sum(x for m, x, _ in stubs[0] if m == n)
                                                    / max(1, sum(1 for m, _, _ in stubs[0] if m == n)), n))
    slots = []
    for x0, x1 in windows:
        x = x0 + 0.6
        while x < x1 - 0.6:
            if all(abs(x - sx) >= 0.9 for _, sx, _ in straps):
                slots.append(snap(x))
            x += 0.8
    feed = dict(zip(through, slots))
    assert len(feed) == len(through), "feedthrough window too narrow"

    # channel tracks
    spans = [{}, {}]
    for net, x, _ in stubs[0] + straps:
        spans[0].setdefault(net, []).append(x)
    for net, x, _ in stubs[1]:
        spans[1].setdefault(net, []).append(x)
    for net, x, width in pins:
        spans[1].setdefault(net, []).extend([x - width / 2 + 0.2, x + width / 2 - 0.2])
    for net, x in feed.items():
        spans[0][net].append(x)
        spans[1].setdefault(net, []).append(x)
    track_y = []
    for level in (0, 1):
        tracks, count = pack_tracks(spans[level])
        track_y.append({net: snap(channels[level] + 0.17 + i * PITCH) for net, i in tracks.items()})
        for net, xs in spans[level].items():
            y = track_y[level][net]
            half = max(0.2, 0.4 - (max(xs) - min(xs)) / 2)
            rect(top, MET3, min(xs) - half, y - 0.17, max(xs) + half, y + 0.17)
        for net, x, y in stubs[level]:
            rect(top, MET2, x - STUB / 2, y, x + STUB / 2, track_y[level][net] + 0.185)
            via(top, 2, x, track_y[level][net])
    height = snap(channels[1] + (count - 1) * PITCH + 0.34 + 1.6)

    for net, x, y in straps:
        rect(top, MET4, x - 0.2, y, x + 0.2, track_y[0][net] + 0.2)
        via(top, 3, x, track_y[0][net])
    for net, x in feed.items():
        rect(top, MET4, x - 0.2, track_y[0][net] - 0.2, x + 0.2, track_y[1][net] + 0.2)
        via(top, 3, x, track_y[0][net])
        via(top, 3, x, track_y[1][net])

    # pins on the top edge
    pin_map = {}
    for net, x, width in pins:
        y = track_y[1][net]
        rect(top, MET2, x - width / 2, y - 0.185, x + width / 2, height)
        count = max(1, int((width - 0.28) / 0.5) + 1)
        for i in range(count):
            via(top, 2, x + (i - (count - 1) / 2) * 0.5, y)
        label(top, MET2_LABEL, net, x, height - 0.5)
        pin_map[net] = (x, width)
    return top, pin_map
