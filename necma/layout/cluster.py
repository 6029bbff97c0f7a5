"""The 2 x 2 cluster of unit sources that makes one unary cell of a segmented array."""

import klayout.db as db

from necma.kit import rule_nm
from necma.layout import cells, devices, top
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout, snap_down, snap_up
from necma.layout.router import WIDTH

# a cluster's drains are split over the channels on its two sides
DRAIN_TRACKS = 5


def pitch(unit):
    """Place pitch (x, y) in nm of the unit cell in a matrix of clusters, with DRAIN_TRACKS in each channel."""
    cell_width = unit.ports["X"][1].x2 + 10
    pitch_x = snap_up(cell_width + top.TRACK_MARGIN + (DRAIN_TRACKS - 1) * top.TRACK_PITCH
                      + top.TRACK_TO_NEXT + 10)
    return pitch_x, top.row_pitch(unit)


def track_x(unit, column):
    """The first drain track of the channel right of a cluster column (0 or 1)."""
    pitch_x, _ = pitch(unit)
    return column * pitch_x + unit.ports["X"][1].x2 + 10 + top.TRACK_MARGIN


def gate_li(unit):
    """The li strip under a unit's IBIAS pad, which its gate contacts land on."""
    pad = unit.ports["IBIAS"][1]
    pad = db.Box(pad.x1, pad.y1, pad.x2, pad.y2)
    strips = [polygon.bbox() for polygon in db.Region(unit.cell.begin_shapes_rec(unit.layer("li"))).merged().each()
              if polygon.bbox().overlaps(pad)]
    if len(strips) != 1:
        raise LayoutError(f"{unit.cell.name}: {len(strips)} li strips lie under the IBIAS pad, not one")
    box = strips[0]
    return Box(box.left, box.bottom, box.right, box.top)


def gate_bridge(unit, left, right):
    """li from the gate strip of the unit at x = left to that of the unit at x = right, in one row."""
    strip = gate_li(unit)
    return Box(left + strip.x2 - 10, strip.y1, right + strip.x1 + 10, strip.y2)


def cluster(layout, design, unit=None):
    """Four unit sources at the matrix pitch; the left column drains to XA, the right column to XB.

    unit is the unit source cell already in layout, if there is one.
    """
    unit = unit or cells.unit_source(layout, design)
    builder = CellBuilder(layout, cells.cell_name(design.name, "cluster"))
    pitch_x, pitch_y = pitch(unit)
    for row in range(2):
        for column in range(2):
            builder.place(unit.cell, column * pitch_x, row * pitch_y)

    # one well over all four, because the rows stand closer than the well spacing
    well = db.Region(unit.cell.begin_shapes_rec(unit.layer("nwell"))).bbox()
    builder.rect("nwell", Box(well.left, well.bottom, pitch_x + well.right, pitch_y + well.top))

    # straps; the two gates of a row are joined on li, so that no IBIAS met1 lies under the drain tracks
    vdd, ibias, drain = (unit.ports[name][1] for name in ("VDD", "IBIAS", "X"))
    for row in range(2):
        y = row * pitch_y
        strap = builder.rect("met1", Box(0, vdd.y1 + y, 2 * pitch_x, vdd.y2 + y))
        builder.rect("li", gate_bridge(unit, 0, pitch_x).moved(0, y))
    bias = builder.rect("met1", ibias.moved(0, pitch_y))
    builder.port("VDD", "met1", strap)
    builder.port("IBIAS", "met1", bias)

    # the rows' straps joined on met2 over the units, clear of the drain channels
    half = WIDTH["met2"] // 2
    reach = devices.VIA // 2 + max(rule_nm("m2.5"), rule_nm("m2.4"))
    for column, port in ((0, ibias), (1, vdd)):
        x = column * pitch_x + snap_down(ibias.cx)
        for row in range(2):
            devices.via1(builder, x, row * pitch_y + snap_down(port.cy))
        builder.rect("met2", Box(x - half, port.cy - reach, x + half, pitch_y + port.cy + reach))

    # drains
    for column, name in enumerate(("XA", "XB")):
        x = track_x(unit, column)
        stubs = []
        for row in range(2):
            y = row * pitch_y + snap_down(drain.cy)
            x_drain = column * pitch_x + drain.x2
            builder.rect("met1", Box(x_drain - 10, y - top.STUB_HALF, x, y + top.STUB_HALF))
            devices.via1(builder, x, y)
            stubs.append(y)
        line = builder.rect("met2", Box(x - half, stubs[0] - reach, x + half, stubs[1] + reach))
        builder.port(name, "met2", line)
    return builder


def build(design):
    """A fresh layout holding the cluster and its unit source."""
    layout = new_layout()
    return layout, cluster(layout, design)
