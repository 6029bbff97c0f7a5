"""The 3-bit thermometer decoder: eight ao21 gates in one row, wired over the row on met2 and met3."""

from necma import segmented
from necma.kit import rule_nm
from necma.layout import cells, devices, logic
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout, snap_down, snap_up
from necma.layout.router import SPACING, WIDTH, Channel, Router

# gates left to right; in this order the local nets S, T2 and T6 share one track
ORDER = ("XT6", "XT7", "XT2", "XT1", "XT3", "XS", "XT5", "XT4")
TRACKS = 4
TRACK_PITCH = WIDTH["met3"] + SPACING["met3"]

# layers whose strips run the whole width of a gate and are carried across the gaps
BRIDGED = ("tap", "nsdm", "psdm", "nwell", "li", "met1")
GAPS = {"diff": rule_nm("difftap.3"), "poly": rule_nm("poly.2"), "li": rule_nm("li.3"), "met1": rule_nm("m1.2")}

# via pads: the short enclosure across the wire, the long one along it
VIA1_PAD = (devices.VIA + 2 * rule_nm("via.4a"), devices.VIA + 2 * rule_nm("via1.5a"))
VIA2_PAD_M2 = devices.VIA2 + 2 * rule_nm("via2.4")
VIA2_PAD_M3 = devices.VIA2 + 2 * rule_nm("m3.5")
PORT_PAD = (VIA2_PAD_M2, devices.VIA2 + 2 * rule_nm("via2.5"))
# met2 columns are as wide as a via2 pad, so that two pads close on one column leave no notch
COLUMN_WIDTH = VIA2_PAD_M2
COLUMN_STEP = COLUMN_WIDTH + SPACING["met2"]


def _gate(layout, design, gate):
    """The ao21 cell to place and a builder that holds its geometry."""
    if gate is not None:
        return gate.cell, gate
    name = cells.cell_name(design.name, "ao21")
    if layout.has_cell(name):
        # the cell is reused; its geometry is read from a copy drawn apart
        return layout.cell(name), logic.ao21(new_layout(), design)
    gate = logic.ao21(layout, design)
    return gate.cell, gate


def _boxes(gate, layer):
    boxes = []
    for shape in gate.cell.shapes(gate.layer(layer)).each():
        box = shape.bbox()
        boxes.append(Box(box.left, box.bottom, box.right, box.top))
    return boxes


def _extent(boxes):
    return Box(min(box.x1 for box in boxes), min(box.y1 for box in boxes),
               max(box.x2 for box in boxes), max(box.y2 for box in boxes))


def pitch(gate):
    """Gate pitch in the row, with every layer clear of the neighbour's."""
    need = 0
    for layer, gap in GAPS.items():
        extent = _extent(_boxes(gate, layer))
        need = max(need, extent.width + gap)
    return snap_up(need)


def _bridge(builder, gate, step, count):
    """Rails, taps, implants and the n-well of the gates joined into strips the length of the row."""
    diff = _extent(_boxes(gate, "diff"))
    strips = {}
    for layer in BRIDGED:
        for box in _boxes(gate, layer):
            if box.x1 <= diff.x1 and box.x2 >= diff.x2:
                strip = Box(box.x1, box.y1, (count - 1) * step + box.x2, box.y2)
                strips.setdefault(layer, []).append(builder.rect(layer, strip))
    return strips


class _Wiring:
    def __init__(self, builder):
        self.builder = builder
        self.router = Router(builder)

    def via1(self, x, y, net, met1=False):
        width, height = VIA1_PAD
        half = devices.VIA // 2
        self.builder.rect("via", Box(x - half, y - half, x + half, y + half))
        if met1:
            self.router.draw("met1", Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2), net)
        half = COLUMN_WIDTH // 2
        self.router.draw("met2", Box(x - half, y - height // 2, x + half, y + height // 2), net)

    def via2(self, x, y, net):
        cut, m2, m3 = devices.via2_pads(x, y)
        self.builder.rect("via2", cut)
        self.router.draw("met2", m2, net)
        self.router.draw("met3", m3, net)

    def vertical(self, x, y1, y2, net):
        if y1 != y2:
            self.router.vertical("met2", x, y1, y2, net, width=COLUMN_WIDTH)

    def jog(self, x1, x2, y, net):
        self.router.horizontal("met2", y, x1, x2, net)


def thermometer(layout, design, gate=None):
    """Eight ao21 gates of segmented.THERMOMETER; gate is the ao21 builder already in layout, if there is one."""
    cell, gate = _gate(layout, design, gate)
    builder = CellBuilder(layout, cells.cell_name(design.name, "thermometer"))
    wiring = _Wiring(builder)
    rows = {row[0]: row[1:] for row in segmented.THERMOMETER}
    if sorted(rows) != sorted(ORDER):
        raise LayoutError(f"{builder.cell.name}: the row order {ORDER} does not hold the gates {sorted(rows)}")

    step = pitch(gate)
    for position in range(len(ORDER)):
        builder.place(cell, position * step, 0)
    strips = _bridge(builder, gate, step, len(ORDER))

    # pin places of one gate
    pins = {name: box for name, (_, box) in gate.ports.items()}
    a, b, c, y, vdd, vss = (pins[name] for name in ("A", "B", "C", "Y", "VDD", "VSS"))
    column_b = snap_down(y.cx - COLUMN_STEP)
    column_c = column_b - COLUMN_STEP
    if column_c - COLUMN_STEP < c.cx:
        raise LayoutError(f"{builder.cell.name}: no room for the met2 columns between C and Y of the ao21")
    y_via = y.y2 - VIA1_PAD[1] // 2
    if y_via - VIA1_PAD[1] // 2 < y.y1:
        raise LayoutError(f"{builder.cell.name}: the ao21 output strip is too short for a via")

    # pins of every gate, and the met2 column that each signal pin takes
    columns = []
    for position, name in enumerate(ORDER):
        x0 = position * step
        net_a, net_b, net_c, net_y = rows[name]
        wiring.via1(x0 + a.cx, a.cy, net_a)
        columns.append(("A", net_a, x0 + a.cx, a.cy))

        wiring.via1(x0 + b.cx, b.cy, net_b)
        if net_b == "VDD":
            wiring.vertical(x0 + b.cx, b.cy, vdd.cy, net_b)
            wiring.via1(x0 + b.cx, vdd.cy, net_b)
        else:
            wiring.jog(x0 + b.cx, x0 + column_b, b.cy, net_b)
            columns.append(("B", net_b, x0 + column_b, b.cy))

        wiring.via1(x0 + c.cx, c.cy, net_c)
        if net_c == "VSS":
            wiring.vertical(x0 + c.cx, c.cy, vss.cy, net_c)
            wiring.via1(x0 + c.cx, vss.cy, net_c)
        else:
            wiring.jog(x0 + c.cx, x0 + column_c, c.cy, net_c)
            columns.append(("C", net_c, x0 + column_c, c.cy))

        wiring.via1(x0 + y.cx, y_via, net_y, met1=True)
        columns.append(("Y", net_y, x0 + y.cx, y_via))

    # the first A or Y column of a signal port carries its pad up to the top edge
    ports = {}
    for pin, net, x, _ in columns:
        if pin in "AY" and net in segmented.PORTS["thermometer"]:
            ports.setdefault(net, x)

    # tracks from the VSS rail up; I2 is claimed first, so that it takes the lowest track and the C
    # column of XT3 stays under the B jog above it
    heights = [vss.cy + index * TRACK_PITCH for index in range(TRACKS)]
    channel = Channel(builder.cell.name, heights)
    reach = VIA2_PAD_M3 // 2 + SPACING["met3"] // 2
    spans = {}
    for _, net, x, _ in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    shared = [net for net in spans if sum(1 for column in columns if column[1] == net) > 1]
    tracks = {}
    for net in sorted(shared, key=lambda net: (net != "I2", not net.startswith("I"), net)):
        low, high = spans[net]
        tracks[net] = channel.claim(low - reach, high + reach, net)
        wiring.router.horizontal("met3", tracks[net], low - VIA2_PAD_M3 // 2, high + VIA2_PAD_M3 // 2, net)

    # port pads on the top edge, clear of the tracks below them
    top = max(gate.bbox().y2, max(heights) + WIDTH["met3"] // 2 + SPACING["met3"] + PORT_PAD[1])
    for _, net, x, start in columns:
        ends = [start]
        if net in tracks:
            wiring.via2(x, tracks[net], net)
            ends.append(tracks[net])
        if ports.get(net) == x:
            pad = wiring.router.draw("met2", Box(x - PORT_PAD[0] // 2, top - PORT_PAD[1], x + PORT_PAD[0] // 2, top), net)
            builder.port(net, "met2", pad)
            ends.append(pad.cy)
        wiring.vertical(x, min(ends), max(ends), net)

    for net, rail in (("VDD", vdd), ("VSS", vss)):
        strip = next(box for box in strips["met1"] if box.y1 == rail.y1 and box.y2 == rail.y2)
        builder.port(net, "met1", strip)
    missing = set(segmented.PORTS["thermometer"]) - set(builder.ports)
    if missing:
        raise LayoutError(f"{builder.cell.name}: no pin for {', '.join(sorted(missing))}")
    return builder
