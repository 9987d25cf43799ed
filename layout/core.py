import sys

import gdstk

from boost import draw_boost
from cds import draw_cds
from sink import draw_sink
from units import write_cell

MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)

# blocks left to right, each block's pins renamed to the core's nets
BLOCKS = [
    ("sink", draw_sink, {"COL": "COLS"}),
    ("boost", draw_boost, {"VG": "VGA"}),
    ("cds", draw_cds, {}),
]
GAP = 3.0

# one met3 track a net above the blocks, nearest first; supplies get wide tracks
TRACKS = ["X", "VG", "VGA", "COLS", "COL", "IBN", "EN", "ENB", "VBP", "VBN", "VCN", "VREF",
          "VCL", "S", "SHR", "SHRB", "SHS", "SHSB", "VSS", "VDDA"]
SUPPLY_TRACK = 2.0
SIGNAL_TRACK = 0.4
SPACE = 0.5

# the core's ports; X stays inside
PORTS = [net for net in TRACKS if net != "X"]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def draw_core(lib, units):
    core = gdstk.Cell("core")

    # blocks in a row, bottoms aligned, labels moved up to the core
    risers = []
    x = 0.0
    for name, draw, rename in BLOCKS:
        cell, pins = draw(lib, units)
        if cell not in lib.cells:
            lib.add(cell)
        cell.remove(*cell.labels)
        (x0, y0), (x1, y1) = cell.bounding_box()
        core.add(gdstk.Reference(cell, (x - x0, -y0)))
        for pin, (px, width) in pins.items():
            risers.append((rename.get(pin, pin), px + x - x0, width, y1 - y0))
        x += x1 - x0 + GAP
    blocks_top = max(top for *_, top in risers)

    # tracks above the tallest block, clear of its top metal
    track_y = {}
    y = blocks_top + 1.5
    for net in TRACKS:
        width = SUPPLY_TRACK if net in ("VSS", "VDDA") else SIGNAL_TRACK
        track_y[net] = (y + width / 2, width)
        y += width + SPACE

    # met2 risers from each pin to its track, via2 on the track
    for net, px, width, top in risers:
        yc, track = track_y[net]
        rect(core, MET2, px - width / 2, top - 1.0, px + width / 2, yc + track / 2)
        columns = max(1, int((width - 0.2) / 0.5))
        rows = max(1, int((track - 0.2) / 0.5))
        for i in range(columns):
            for j in range(rows):
                vx = px + (i - (columns - 1) / 2) * 0.5
                vy = yc + (j - (rows - 1) / 2) * 0.5
                rect(core, VIA2, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)

    for net, (yc, track) in track_y.items():
        xs = [px for n, px, width, _ in risers if n == net]
        half = max(0.5, max(width for n, _, width, _ in risers if n == net) / 2 + 0.1)
        rect(core, MET3, min(xs) - half, yc - track / 2, max(xs) + half, yc + track / 2)
        if net in PORTS:
            core.add(gdstk.Label(net, (round(min(xs), 3), round(yc, 3)), layer=MET3_LABEL[0],
                                 texttype=MET3_LABEL[1]))
    return core


if __name__ == "__main__":
    write_cell("core", draw_core, sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
