import math
from pathlib import Path

import gdstk

from units import generate

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, and the pads it needs on the metal below and above
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "mcon": (0.17, 0.17, 0.29),
    "via1": (0.15, 0.32, 0.32),
    "via2": (0.20, 0.37, 0.50),
    "via3": (0.20, 0.50, 0.50),
}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def load_unit(lib, units, name):
    """Read a generated device, centred on its origin, as one flat cell named after the unit."""
    for cell in lib.cells:
        if cell.name == name:
            return cell
    source = gdstk.read_gds(str(units / f"{name}.gds"))
    top = next(cell for cell in source.top_level() if cell.name == name)
    device = top.references[0].cell
    cell = gdstk.Cell(name)
    # magic's outline layer marks the unit only, not the block
    cell.add(*[polygon.copy() for polygon in device.polygons if (polygon.layer, polygon.datatype) != (235, 4)])
    lib.add(cell)
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x, y, bottom, top):
    """One cut on each level from metal bottom to metal top, with square pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut = CUT_ABOVE[METALS[level]]
        size, below, above = CUTS[cut]
        box(cell, cut, x, y, size, size)
        if level > low or METALS[level] != "li":
            box(cell, METALS[level], x, y, below, below)
        box(cell, METALS[level + 1], x, y, above, above)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def shapes(reference, layer):
    """Bounding boxes of one layer of a placed unit, in the parent's coordinates."""
    boxes = []
    for polygon in reference.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append(tuple(snap(value) for value in (x0, y0, x1, y1)))
    return boxes


def outline(reference, layer):
    boxes = shapes(reference, layer)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Switch:
    """One placed g5v0d10v5 unit and the metal-1 landings the block wires to."""

    def __init__(self, cell, unit, x, y):
        self.reference = gdstk.Reference(unit, (x, y))
        cell.add(self.reference)
        self.x, self.y = x, y
        metal = shapes(self.reference, "met1")
        strips = sorted((b for b in metal if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
        pads = sorted((b for b in metal if b[3] - b[1] <= b[2] - b[0]), key=lambda b: b[1])
        self.strips = {"left": strips[0], "right": strips[1]}
        self.pads = {"bottom": pads[0], "top": pads[-1]}
        self.ring = outline(self.reference, "tap")

    def strip_x(self, side):
        x0, _, x1, _ = self.strips[side]
        return snap((x0 + x1) / 2)

    def land_strip(self, cell, side):
        """A via1 on the middle of a source or drain strip, with the met1 it needs."""
        x, y = self.strip_x(side), self.y
        box(cell, "met1", x, y, 0.26, 0.32)
        box(cell, "via1", x, y, 0.15, 0.15)
        return x, y

    def land_gate(self, cell, end, track_x):
        """Carry a gate pad sideways on met1 to a via1 under a vertical track."""
        x0, y0, x1, y1 = self.pads[end]
        y = snap((y0 + y1) / 2)
        rect(cell, "met1", min(x0, track_x - 0.16), y - 0.13, max(x1, track_x + 0.16), y + 0.13)
        box(cell, "via1", track_x, y, 0.15, 0.15)
        return y

    def ring_contacts(self, cell, side):
        """Mcons along the top or bottom of the guard ring; returns the li centre line."""
        x0, y0, x1, y1 = self.ring
        y = snap(y1 - 0.145) if side == "top" else snap(y0 + 0.145)
        count = int((x1 - x0 - 0.9) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            box(cell, "mcon", snap(start + i * 0.36), y, 0.17, 0.17)
        return y


def draw_cds(lib: gdstk.Library, units: Path) -> tuple[gdstk.Cell, dict]:
    hold_w = 12.7
    hold_l = 12.7

    coupling_side = 29.3
    clamp_w, sample_w, channel = 1.5, 0.6, 0.5
    track = 0.4
    rail = 2.0
    col_width = 1.0
    keepout = 1.5
    capm_to_metal3 = 1.34
    row_gap = 1.3
    gate_reach = 1.4

    # units
    units = Path(units)
    specs = {
        "cds_clamp_n": ("nfet_g5v0d10v5", {"w": clamp_w, "l": channel, "nf": 1}),
        "cds_clamp_p": ("pfet_g5v0d10v5", {"w": clamp_w, "l": channel, "nf": 1}),
        "cds_sample_n": ("nfet_g5v0d10v5", {"w": sample_w, "l": channel, "nf": 1}),
        "cds_sample_p": ("pfet_g5v0d10v5", {"w": sample_w, "l": channel, "nf": 1}),
        "cds_coupling": ("cap_mim_m3_1", {"w": coupling_side, "l": coupling_side}),
        "cds_hold": ("cap_mim_m3_1", {"w": hold_w, "l": hold_l}),
    }
    generate(specs, units)
    unit = {name: load_unit(lib, units, name) for name in specs}
    cell = gdstk.Cell("cds")

    # hold capacitor, bottom-left, its vss strip turned to the left edge
    hold = gdstk.Reference(unit["cds_hold"], rotation=math.pi)
    x0, y0, _, _ = outline(hold, "met3")
    hold.origin = (-x0, -y0)
    cell.add(hold)
    hold_metal3 = outline(hold, "met3")
    hold_capm = outline(hold, "capm")
    hold_plate = max(shapes(hold, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))

    # pin columns: supplies at the left, then the clamp and sample gates beside the switches
    vss_x = rail / 2
    vdda_x = vss_x + rail + 0.6
    clamp_x = snap(vdda_x + rail / 2 + 0.6 + track / 2 + gate_reach + 0.8)
    sample_x = snap(clamp_x + 2 * gate_reach + 1.0)

    # switch rows: nfets on top, pfets below in one n-well; the sample units line up with
    # the clamp units on the ring side that carries the supply bus
    probe = {name: gdstk.Reference(unit[name]) for name in ("cds_clamp_n", "cds_clamp_p", "cds_sample_n", "cds_sample_p")}
    ring = {name: outline(reference, "tap") for name, reference in probe.items()}
    well = outline(probe["cds_clamp_p"], "nwell")
    n_hvi = outline(probe["cds_clamp_n"], "hvi")
    row_pitch = snap(ring["cds_clamp_p"][3] - ring["cds_clamp_n"][1] + row_gap)
    sample_n_shift = snap(ring["cds_clamp_n"][3] - ring["cds_sample_n"][3])
    sample_p_shift = snap(ring["cds_clamp_p"][1] - ring["cds_sample_p"][1])

    # the s landing sits above the hold plate, clear of its capm
    island = 0.5
    s_island_y = snap(hold_capm[3] + capm_to_metal3 + island / 2 + 0.05)
    lowest_p = snap(s_island_y + island / 2 + 0.5 - well[1])

    # height follows the coupling capacitor or the switch stack, whichever is taller
    coupling = gdstk.Reference(unit["cds_coupling"], rotation=math.pi / 2)
    cx0, cy0, cx1, cy1 = outline(coupling, "met3")
    capm_margin = outline(coupling, "capm")[0] - cx0
    stack_top = lowest_p + row_pitch + n_hvi[3]
    height = snap(math.ceil((max(cy1 - cy0, stack_top) + keepout + 0.05) / 0.05) * 0.05)
    n_y = snap(height - keepout - 0.05 - n_hvi[3])
    p_y = snap(n_y - row_pitch)

    clamp_n = Switch(cell, unit["cds_clamp_n"], clamp_x, n_y)
    clamp_p = Switch(cell, unit["cds_clamp_p"], clamp_x, p_y)
    sample_n = Switch(cell, unit["cds_sample_n"], sample_x, snap(n_y + sample_n_shift))
    sample_p = Switch(cell, unit["cds_sample_p"], sample_x, snap(p_y + sample_p_shift))

    wells = [outline(s.reference, "nwell") for s in (clamp_p, sample_p)]
    rect(cell, "nwell", wells[0][0], min(w[1] for w in wells), wells[1][2], max(w[3] for w in wells))
    rect(cell, "hvi", min(wells[0][0], outline(clamp_n.reference, "hvi")[0]), min(w[1] for w in wells),
         max(wells[1][2], outline(sample_n.reference, "hvi")[2]), outline(clamp_n.reference, "hvi")[3])

    # coupling capacitor right of everything, its col strip turned to the top
    switch_right = wells[1][2]
    coupling_left = snap(max(hold_capm[2] + capm_to_metal3, hold_metal3[2] + capm_to_metal3 - capm_margin,
                             switch_right + 0.6) + 0.05)
    # raised to the switch rows' height when they stand taller, so that node a still lands on its plate
    lift = snap(max(0.0, stack_top - (cy1 - cy0)))
    coupling.origin = (coupling_left - cx0, lift - cy0)
    cell.add(coupling)
    coupling_capm = outline(coupling, "capm")
    coupling_plate = max(shapes(coupling, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    coupling_strip = min(shapes(coupling, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))

    # gate and signal tracks
    shr_x = snap(clamp_x - gate_reach)
    # SHRB left of SHR, away from node a, whose coupling to it stepped the column at clamp release
    shrb_x = snap(clamp_x - gate_reach - 0.8)
    shs_x = snap(sample_x - gate_reach)
    shsb_x = snap(sample_x + gate_reach)
    vcl_x = clamp_n.strip_x("left")
    s_x = sample_n.strip_x("right")

    def met2_track(x, y_low, y_high, width=track):
        rect(cell, "met2", x - width / 2, y_low, x + width / 2, y_high)

    shr_y = clamp_n.land_gate(cell, "top", shr_x)
    shs_y = sample_n.land_gate(cell, "top", shs_x)
    shrb_y = clamp_p.land_gate(cell, "bottom", shrb_x)
    shsb_y = sample_p.land_gate(cell, "bottom", shsb_x)
    for x, y in ((shr_x, shr_y), (shs_x, shs_y), (shrb_x, shrb_y), (shsb_x, shsb_y)):
        met2_track(x, y - 0.2, height)

    clamp_n.land_strip(cell, "left")
    _, vcl_low = clamp_p.land_strip(cell, "left")
    met2_track(vcl_x, vcl_low - 0.2, height)

    sample_n.land_strip(cell, "right")
    sample_p.land_strip(cell, "right")
    via_stack(cell, s_x, s_island_y, "met2", "met4")
    met2_track(s_x, s_island_y - 0.2, height)
    rect(cell, "met4", s_x - 0.25, hold_plate[3] - 0.5, s_x + 0.25, s_island_y + 0.25)

    # node a: short met2 risers joined by one met1 run to a stack beside the coupling plate
    a_y = snap((clamp_n.ring[1] + clamp_p.ring[3]) / 2)
    a_low = [clamp_p.land_strip(cell, "right"), sample_p.land_strip(cell, "left")]
    a_high = [clamp_n.land_strip(cell, "right"), sample_n.land_strip(cell, "left")]
    for (x, y_low), (_, y_high) in zip(a_low, a_high):
        met2_track(x, y_low - 0.2, y_high + 0.2, 0.3)
        box(cell, "via1", x, a_y, 0.15, 0.15)
    a_island_x = snap(coupling_capm[0] - capm_to_metal3 - island / 2 - 0.05)
    rect(cell, "met1", a_low[0][0] - 0.16, a_y - 0.13, a_island_x, a_y + 0.13)
    via_stack(cell, a_island_x, a_y, "met1", "met4")
    rect(cell, "met4", a_island_x - 0.25, a_y - 0.25, coupling_plate[0] + 0.5, a_y + 0.25)

    # col: via2 row on the coupling capacitor's bottom plate, between its capm and strip
    col_x = snap(coupling_left + 1.5)
    col_y = snap((coupling_capm[3] + coupling_strip[1]) / 2)
    for dx in (-0.2, 0.2):
        box(cell, "via2", col_x + dx, col_y, 0.2, 0.2)
    rect(cell, "met2", col_x - col_width / 2, col_y - 0.2, col_x + col_width / 2, height)

    # vss: rail down the left edge, tied to the hold strip and the nfet rings
    rect(cell, "met2", vss_x - rail / 2, 0, vss_x + rail / 2, height)
    via_left = snap(outline(hold, "met4")[0] + 0.85)
    via_columns = [x for x in (via_left, snap(via_left + 0.4)) if x + 0.25 < min(hold_capm[0], rail)]
    rows = int((hold_metal3[3] - hold_metal3[1] - 0.8) / 0.4) + 1
    for x in via_columns:
        for i in range(rows):
            box(cell, "via2", x, snap(hold_metal3[1] + 0.4 + i * 0.4), 0.2, 0.2)
    vss_y = clamp_n.ring_contacts(cell, "top")
    sample_n.ring_contacts(cell, "top")
    rect(cell, "met1", 0.1, vss_y - 0.16, sample_n.ring[2] - 0.06, vss_y + 0.16)
    for i in range(4):
        box(cell, "via1", 0.4 + i * 0.4, vss_y, 0.15, 0.15)

    # vdda: rail from its pin down to the pfet rings, which bias the n-well
    vdda_y = clamp_p.ring_contacts(cell, "bottom")
    sample_p.ring_contacts(cell, "bottom")
    rect(cell, "met2", vdda_x - rail / 2, vdda_y - 0.3, vdda_x + rail / 2, height)
    rect(cell, "met1", vdda_x - rail / 2 + 0.1, vdda_y - 0.16, sample_p.ring[2] - 0.06, vdda_y + 0.16)
    for i in range(4):
        box(cell, "via1", vdda_x - 0.6 + i * 0.4, vdda_y, 0.15, 0.15)

    # pins
    pins = {
        "COL": (col_x, col_width), "VCL": (vcl_x, track), "S": (s_x, track),
        "SHR": (shr_x, track), "SHRB": (shrb_x, track), "SHS": (shs_x, track),
        "SHSB": (shsb_x, track), "VDDA": (vdda_x, rail), "VSS": (vss_x, rail),
    }
    for name, (x, width) in pins.items():
        rect(cell, "met2", x - width / 2, height - 1.0, x + width / 2, height)
        label(cell, name, "met2", x, height - 0.5)
    return cell, pins
