import math
import sys

import gdstk

from units import generate, write_cell

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20), "nsdm": (93, 44),
    "psdm": (94, 20),
}
PORT_TEXT = (70, 5)
PORTS = ["S", "OUT", "VB", "EN", "ENB", "VDDA", "VSS"]

# cut size, then the metal below and above with their (x, y) enclosures
VIAS = {
    "via1": (0.15, "met1", (0.055, 0.085), "met2", (0.055, 0.085)),
    "via2": (0.20, "met2", (0.04, 0.085), "met3", (0.065, 0.065)),
    "via3": (0.20, "met3", (0.06, 0.06), "met4", (0.065, 0.065)),
}

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
SWITCH = {"nf": 1, "guard": 0, "botc": 0}
UNITS = {
    "buf_pair": (NFET, {"w": 16, "l": 4, "nf": 1, "guard": 0}),
    "buf_load": (PFET, {"w": 8, "l": 8, "nf": 1, "guard": 0}),
    "buf_tail": (NFET, {"w": 2, "l": 4, "nf": 9, "guard": 0}),
    "buf_dio": (NFET, {"w": 2, "l": 4, "nf": 2, "guard": 0}),
    "buf_tsw": (NFET, {"w": 4, "l": 0.5, **SWITCH}),
    "buf_dsw": (NFET, {"w": 0.42, "l": 1, **SWITCH}),
    "buf_rv": (NFET, {"w": 0.42, "l": 0.5, **SWITCH}),
    "buf_nsw": (NFET, {"w": 1, "l": 0.5, **SWITCH}),
    "buf_psw": (PFET, {"w": 1, "l": 0.5, **SWITCH}),
    "buf_kick": ("cap_mim_m3_1", {"w": 4.9, "l": 4.9}),
}

# switch rows: (instance, unit, left strip, gate, right strip); a supply on a strip ties it to the ring
NMOS_SWITCHES = [
    ("xtsw", "buf_tsw", "VSS", "EN", "ts"),
    ("xdsw", "buf_dsw", "vg", "EN", "VB"),
    ("xrv", "buf_rv", "VSS", "rest", "vg"),
    ("xkdn", "buf_nsw", "VSS", "ENB", "kick"),
    ("xrna", "buf_nsw", "VSS", "EN", "rest"),
    ("xrnb", "buf_nsw", "rest", "kick", "VSS"),
]
PMOS_SWITCHES = [
    ("xkup", "buf_psw", "VDDA", "ENB", "kick"),
    ("xrpa", "buf_psw", "VDDA", "EN", "rp"),
    ("xrpb", "buf_psw", "rp", "kick", "rest"),
]

# ABBA with end dummies: A is the non-inverting side (xinp, xldd), B the inverting one
PAIR = ["dummy", "A", "B", "B", "A", "dummy"]
PAIR_NETS = {"A": ("cs", "S", "d1"), "B": ("cs", "OUT", "OUT")}
LOAD_NETS = {"A": "d1", "B": "OUT"}

# met3 tracks, bottom up, one a net
LOWER_TRACKS = ["VDDA", "rp", "rest", "kick", "ENB", "EN", "VSS", "VB", "vg", "ts"]
UPPER_TRACKS = ["S", "OUT", "d1"]

RING = 0.6
PITCH = 0.65
N_GAP = 1.2
P_GAP = 0.9
LOAD_GAP = 0.5
TO_TAP = 1.0
TO_TAP_Y = 0.5
NWELL_OVER = 0.33
NWELL_TO_PTAP = 1.5
SWITCH_LEFT = 2.0


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, cut, x, y):
    size, lower, (lx, ly), upper, (ux, uy) = VIAS[cut]
    box(cell, cut, x, y, size, size)
    box(cell, lower, x, y, size + 2 * lx, size + 2 * ly)
    box(cell, upper, x, y, size + 2 * ux, size + 2 * uy)


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shapes(reference, layer):
    found = []
    for polygon in reference.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return found


def load_units(lib, folder):
    generate(UNITS, folder)
    cells = {}
    for name in UNITS:
        source = gdstk.read_gds(str(folder / f"{name}.gds"))
        device = next(cell for cell in source.cells if not cell.references)
        # magic names its device cells at random, and its outline layer marks the unit only
        cell = gdstk.Cell(name)
        cell.add(*[p.copy() for p in device.polygons if (p.layer, p.datatype) != (235, 4)])
        lib.add(cell)
        cells[name] = cell
    return cells


class Device:
    """one placed unit, its diffusion's lower left corner at (x, y)"""

    def __init__(self, cell, unit, x, y, rotation=0.0):
        probe = gdstk.Reference(unit, rotation=rotation)
        dx0, dy0, _, _ = extent(shapes(probe, "diff"))
        self.reference = gdstk.Reference(unit, (snap(x - dx0), snap(y - dy0)), rotation=rotation)
        cell.add(self.reference)
        self.diff = extent(shapes(self.reference, "diff"))
        self.core = extent(shapes(self.reference, "diff") + shapes(self.reference, "poly")
                           + shapes(self.reference, "met1"))
        x0, y0, x1, y1 = self.diff
        metal = shapes(self.reference, "met1")
        self.strips = sorted(b for b in metal if b[0] < x1 and b[2] > x0 and b[1] < y1 and b[3] > y0)
        pads = [b for b in metal if b not in self.strips]
        self.top = sorted(b for b in pads if b[1] >= y1)
        self.bottom = sorted(b for b in pads if b[3] <= y0)
        self.sides = sorted(b for b in pads if b[2] <= x0 or b[0] >= x1)


def ring(cell, kind, x0, y0, x1, y1):
    """tap ring around the inner box, with li and met1 over it all round"""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "tap", sx0, sy0, sx1, sy1)
        rect(cell, "psdm" if kind == "p" else "nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(cell, "li", sx0, sy0, sx1, sy1)
        rect(cell, "met1", sx0, sy0, sx1, sy1)
        horizontal = sx1 - sx0 > sy1 - sy0
        start, stop = (sx0, sx1) if horizontal else (sy0 + 0.2, sy1 - 0.2)
        count = int((stop - start - 0.4) / 0.5) + 1
        first = (start + stop) / 2 - (count - 1) * 0.25
        for k in range(count):
            along = snap(first + k * 0.5)
            x, y = (along, (sy0 + sy1) / 2) if horizontal else ((sx0 + sx1) / 2, along)
            box(cell, "licon", x, y, 0.17, 0.17)
            box(cell, "mcon", x, y, 0.17, 0.17)
    if kind == "n":
        rect(cell, "nwell", x0 - RING - NWELL_OVER, y0 - RING - NWELL_OVER,
             x1 + RING + NWELL_OVER, y1 + RING + NWELL_OVER)
    return (x0 - RING, y0 - RING, x1 + RING, y1 + RING)


def inner_box(devices):
    return (min(d.diff[0] for d in devices) - TO_TAP, min(d.core[1] for d in devices) - TO_TAP_Y,
            max(d.diff[2] for d in devices) + TO_TAP, max(d.core[3] for d in devices) + TO_TAP_Y)


def draw_buf(lib, units):
    cells = load_units(lib, units)
    cell = gdstk.Cell("buf")
    terminals = []       # (net, x, low, high, landing): "end" lands at the end facing the track
    straps = []          # (net, x, y): met4 to the track

    def tie(strip, ring_box):
        x = (strip[0] + strip[2]) / 2
        rect(cell, "met1", x - 0.115, ring_box[1] + RING / 2, x + 0.115, strip[3])

    def switch_row(specs, x, y, gap):
        devices = []
        for _, unit, left, gate, right in specs:
            device = Device(cell, cells[unit], x, y)
            devices.append((device, left, gate, right))
            x = device.diff[2] + gap
        return devices

    def wire_switches(devices, ring_box):
        for device, left, gate, right in devices:
            for strip, net in zip(device.strips, (left, right)):
                if net in ("VSS", "VDDA"):
                    tie(strip, ring_box)
                else:
                    terminals.append((net, (strip[0] + strip[2]) / 2, strip[1], strip[3], "end"))
            pad = device.top[0]
            terminals.append((gate, (pad[0] + pad[2]) / 2, pad[1], pad[3], "middle"))

    # switches and kick capacitor at the bottom
    nmos = switch_row(NMOS_SWITCHES, SWITCH_LEFT, 0.0, N_GAP)
    nmos_ring = ring(cell, "p", *inner_box([d for d, *_ in nmos]))
    pmos = switch_row(PMOS_SWITCHES, nmos_ring[2] + NWELL_TO_PTAP + NWELL_OVER + RING + TO_TAP, 0.0, P_GAP)
    pmos_ring = ring(cell, "n", *inner_box([d for d, *_ in pmos]))
    wire_switches(nmos, nmos_ring)
    wire_switches(pmos, pmos_ring)
    for ring_box, net in ((nmos_ring, "VSS"), (pmos_ring, "VDDA")):
        terminals.append((net, snap(ring_box[0] + 0.8), ring_box[3] - RING, ring_box[3], "middle"))

    kick = gdstk.Reference(cells["buf_kick"])
    kx0, ky0, _, _ = extent(shapes(kick, "met3"))
    kick.origin = (snap(pmos_ring[2] + NWELL_OVER + 1.0 - kx0), snap(nmos_ring[1] - ky0))
    cell.add(kick)
    plates = sorted(shapes(kick, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top_plate, bottom_strip = plates[-1], plates[0]
    straps.append(("kick", snap((top_plate[0] + top_plate[2]) / 2), top_plate[3] - 0.3))
    straps.append(("vg", snap((bottom_strip[0] + bottom_strip[2]) / 2), bottom_strip[3] - 0.3))

    lower_channel = snap(max(nmos_ring[3], pmos_ring[3] + NWELL_OVER, kick.bounding_box()[1][1]) + 0.4)
    track_y = {net: snap(lower_channel + 0.17 + i * PITCH) for i, net in enumerate(LOWER_TRACKS)}

    # tail and diode, the pair above them, in one p+ ring over the channel
    tail_probe = Device(gdstk.Cell("probe"), cells["buf_tail"], 0.0, 0.0)
    tail_y = snap(lower_channel + len(LOWER_TRACKS) * PITCH + 0.4 + RING + TO_TAP_Y - tail_probe.core[1])
    tail = Device(cell, cells["buf_tail"], 0.0, tail_y)
    diode = Device(cell, cells["buf_dio"], tail.diff[2] + N_GAP, tail_y)
    pair_probe = Device(gdstk.Cell("probe"), cells["buf_pair"], 0.0, 0.0)
    unit_width = pair_probe.diff[2] - pair_probe.diff[0]
    pair_width = len(PAIR) * unit_width + (len(PAIR) - 1) * N_GAP
    track_y["cs"] = snap(tail.core[3] + 1.0)
    pair_y = snap(track_y["cs"] + 1.0 - pair_probe.core[1])
    x = snap((tail.diff[0] + diode.diff[2] - pair_width) / 2)
    pair = []
    for role in PAIR:
        device = Device(cell, cells["buf_pair"], x, pair_y)
        pair.append((role, device))
        x = device.diff[2] + N_GAP
    core_ring = ring(cell, "p", *inner_box([tail, diode] + [d for _, d in pair]))
    terminals.append(("VSS", snap(core_ring[0] + 0.8), core_ring[1], core_ring[1] + RING, "middle"))

    for index, strip in enumerate(tail.strips):
        net = "ts" if index % 2 == 0 else "cs"
        terminals.append((net, (strip[0] + strip[2]) / 2, strip[1], strip[3], "end"))
    for strip, net in zip(diode.strips, ("VSS", "VB", "VSS")):
        terminals.append((net, (strip[0] + strip[2]) / 2, strip[1], strip[3], "end"))
    bar = extent(tail.bottom + diode.bottom)
    rect(cell, "met1", *bar)
    terminals.append(("vg", snap((tail.diff[2] + diode.diff[0]) / 2), bar[1], bar[3], "middle"))

    for role, device in pair:
        if role == "dummy":
            x0, y0, x1, y1 = extent(device.strips + device.top + device.bottom)
            outward = core_ring[0] + RING / 2 if device is pair[0][1] else core_ring[2] - RING / 2
            rect(cell, "met1", min(x0, outward), y0, max(x1, outward), y1)
            continue
        source, gate, drain = PAIR_NETS[role]
        for strip, net in zip(device.strips, (source, drain)):
            terminals.append((net, (strip[0] + strip[2]) / 2, strip[1], strip[3], "end"))
        pad = device.top[0]
        terminals.append((gate, (pad[0] + pad[2]) / 2, pad[1], pad[3], "middle"))

    # mirror load above, units turned so that their long gates stand upright
    upper_channel = core_ring[3] + 0.4
    track_y.update({net: snap(upper_channel + 0.17 + i * PITCH) for i, net in enumerate(UPPER_TRACKS)})
    load_probe = Device(gdstk.Cell("probe"), cells["buf_load"], 0.0, 0.0, rotation=math.pi / 2)
    (bx0, _), (bx1, _) = load_probe.reference.bounding_box()
    load_pitch = snap(bx1 - bx0 + LOAD_GAP)
    load_width = (len(PAIR) - 1) * load_pitch + load_probe.diff[2] - load_probe.diff[0]
    centre = (pair[0][1].diff[0] + pair[-1][1].diff[2]) / 2
    load_ring_bottom = upper_channel + len(UPPER_TRACKS) * PITCH + 0.4 + NWELL_TO_PTAP + NWELL_OVER
    load_y = snap(load_ring_bottom + RING + TO_TAP_Y - load_probe.core[1])
    load = []
    for index, role in enumerate(PAIR):
        device = Device(cell, cells["buf_load"], snap(centre - load_width / 2 + index * load_pitch), load_y,
                        rotation=math.pi / 2)
        load.append((role, device))
    x0, y0, x1, y1 = extent([d.core for _, d in load])
    load_ring = ring(cell, "n", x0 - TO_TAP_Y, y0 - TO_TAP_Y, x1 + TO_TAP_Y, y1 + TO_TAP_Y)

    for role, device in load:
        drain, source = device.strips
        if role == "dummy":
            x0, y0, x1, y1 = extent(device.strips + device.sides)
            outward = load_ring[0] + RING / 2 if device is load[0][1] else load_ring[2] - RING / 2
            rect(cell, "met1", min(x0, outward), y0, max(x1, outward), y1)
            continue
        x = (source[0] + source[2]) / 2
        rect(cell, "met1", x - 0.115, source[1], x + 0.115, load_ring[3] - RING / 2)
        # the point of the strip farthest from the pair's stubs, which rise to the same tracks
        taken = [t[1] for t in terminals]
        spots = [snap(drain[0] + 0.3 + 0.05 * k) for k in range(int((drain[2] - drain[0] - 0.6) / 0.05) + 1)]
        spot = max(spots, key=lambda x: min(abs(x - t) for t in taken))
        terminals.append((LOAD_NETS[role], spot, drain[1], drain[3], "middle"))
    active = [d for role, d in load if role != "dummy"]
    gate_bar = extent(active[0].sides + active[-1].sides)
    middle = (gate_bar[1] + gate_bar[3]) / 2
    rect(cell, "met1", gate_bar[0], middle - 0.13, gate_bar[2], middle + 0.13)
    gap_x = snap((active[1].diff[2] + active[2].diff[0]) / 2)
    terminals.append(("d1", gap_x, middle - 0.13, middle + 0.13, "middle"))

    # supply strap from the load ring down to the lower channel
    supply_x = snap(load_ring[0] + RING / 2)
    supply_y = snap(load_ring[1] + 1.5)
    via(cell, "via1", supply_x, supply_y)
    via(cell, "via2", supply_x, supply_y)
    via(cell, "via3", supply_x, supply_y)
    box(cell, "met3", supply_x, supply_y, 0.6, 0.6)
    straps.append(("VDDA", supply_x, supply_y))

    # stubs on met2, tracks on met3
    spans = {}
    for net, x, low, high, landing in terminals:
        y = track_y[net]
        if landing == "end":
            land = snap(high - 0.16) if y > high else snap(low + 0.16)
        else:
            land = snap((low + high) / 2)
        via(cell, "via1", x, land)
        rect(cell, "met2", x - 0.1, land, x + 0.1, y)
        via(cell, "via2", x, y)
        spans.setdefault(net, []).append(x)
    for net, x, y in straps:
        rect(cell, "met4", x - 0.2, y, x + 0.2, track_y[net])
        via(cell, "via3", x, track_y[net])
        spans.setdefault(net, []).append(x)

    left = min(core_ring[0], nmos_ring[0]) - 0.5
    for net in PORTS:
        spans[net].append(left)
    for net, xs in spans.items():
        y = track_y[net]
        rect(cell, "met3", min(xs) - 0.2, y - 0.17, max(xs) + 0.2, y + 0.17)
        if net in PORTS:
            cell.add(gdstk.Label(net, (snap(left + 0.2), y), layer=PORT_TEXT[0], texttype=PORT_TEXT[1]))

    # thick-oxide marker over every device
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, "hvi", x0, y0, x1, y1)
    return cell


if __name__ == "__main__":
    write_cell("buf", draw_buf, sys.argv[1] if len(sys.argv) > 1 else "build/gds/buf.gds")
