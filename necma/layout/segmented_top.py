"""The segmented block: cluster matrix, fan-out channel, slot rows, decoders, guard rings and routing."""

import bisect
from dataclasses import dataclass, field

import klayout.db as db

from necma import kit, segmented
from necma.kit import rule_nm
from necma.layout import cells, cluster, devices, logic, placement, slot, thermometer, top
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout, snap_down, snap_up
from necma.layout.router import SPACING, WIDTH, Channel, RouteError, Router

UPPER, LOWER = "upper", "lower"
ABOVE, BELOW = "above", "below"

# the binary cluster: bit 1 down the left column, bit 0 below the reference cell in the right column
BINARY_UNITS = {(0, 0): "b1", (1, 0): "b1", (0, 1): "b0", (1, 1): "ref"}
BINARY_SLOTS = {bit: (data, leaf) for bit, _, data, leaf in segmented.BINARY_CLUSTER}

VIA = devices.VIA
NARROW = rule_nm("via.4a")
WIDE = rule_nm("via1.5a")
HALF_PAD = VIA // 2 + WIDE
_, VIA2_M2, VIA2_M3 = devices.via2_pads(0, 0)

# input lines of the slot rows on met1, wide enough to take a via1 across them
LINE = VIA + 2 * NARROW
LINE_PITCH = LINE + SPACING["met1"]
LINE_END = HALF_PAD + SPACING["met1"] // 2
FAN_PITCH = WIDTH["met3"] + SPACING["met3"]
FAN_END = VIA2_M3.x2 + SPACING["met3"] // 2
# a drain landing keeps its wire and pads clear of every line coming down from the matrix
LANDING_CLEAR = 2 * VIA2_M2.x2 + SPACING["met2"]
LANDING_STEP = 5
# wider stubs of the slots' pads would meet their neighbours' vias
STUB = rule_nm("m2.1")
# only the slots' metal this near their edges meets the block's wiring
SLOT_BAND = 1200
SLOT_MARGIN = WIDTH["met2"] // 2
CLOCK_CLEAR = 500
PIN_DEPTH = top.PIN_DEPTH
# a decoder stands this far from the end of its slot row, so that their wells keep apart
ROW_GAP = rule_nm("nwell.2a") + 200
END_GAP = 400
# drain lines run on below the matrix to their fan-out tracks
LOW = -10 ** 9


@dataclass(frozen=True)
class Arrangement(placement.Placement):
    """The core's places by owner: unary cells u1 upwards, then bit 1, bit 0 and the reference cell."""

    cells: int = 0

    def names(self):
        return [f"u{cell}" for cell in range(1, self.cells + 1)] + ["b1", "b0", placement.REFERENCE]


@dataclass
class Drain:
    net: str
    x: int
    y: int


@dataclass
class Seat:
    """One slot of a row, with the drain net it switches and the nets of its pads."""

    net: str
    leaf: str
    inputs: dict
    row: str = UPPER
    x: int = 0
    landing: int = 0


@dataclass
class Pin:
    """A pad on the input lines: a slot's port (seat and port name) or a decoder's (instance and port name)."""

    net: str
    x: int
    width: int
    side: str
    owner: object
    port: str

    @property
    def reach(self):
        return max(self.width, VIA + 2 * NARROW) // 2


@dataclass
class Lines:
    """The input lines between the slot rows: each net's track and the pins it joins."""

    pins: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    left: dict = field(default_factory=dict)
    right: dict = field(default_factory=dict)


def pack(spans, apart=(), above=()):
    """Tracks for spans (net to (low, high)), filled one at a time from track 0 by low end.

    No two nets of a pair in apart take neighbouring tracks, and the first net of a
    pair in above takes a lower track number than the second.
    """
    channel = Channel("packing", list(range(len(spans))))
    tracks = {}
    kept, over = {}, {}
    for one, other in apart:
        kept.setdefault(one, set()).add(other)
        kept.setdefault(other, set()).add(one)
    for one, other in above:
        over.setdefault(other, set()).add(one)
    waiting = sorted(spans, key=lambda net: (spans[net], net))
    for index in range(len(spans)):
        for net in waiting:
            if net in tracks or any(tracks.get(other, index) >= index for other in over.get(net, ())):
                continue
            near = {tracks.get(other) for other in kept.get(net, ())}
            if channel.free(index, *spans[net], net) and index - 1 not in near and index + 1 not in near:
                tracks[net] = channel.claim(*spans[net], net, index=index)
    missing = [net for net in spans if net not in tracks]
    if missing:
        raise RouteError(f"{', '.join(missing)} find no track, because the nets that must pass above them form a loop")
    return tracks


def _clear(x, others, distance=LANDING_CLEAR):
    """Whether x keeps distance from every value of the sorted list others."""
    index = bisect.bisect_left(others, x)
    return all(abs(x - others[place]) >= distance for place in (index - 1, index) if 0 <= place < len(others))


def _region(child, layer):
    index = child.layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(child.cell.begin_shapes_rec(index))


def pieces(child):
    """Merged met1 and met2 of a cell, each piece with the port joined to it through the cell's vias, or None."""
    found = [(layer, polygon) for layer in ("met1", "met2") for polygon in _region(child, layer).merged().each()]
    owner = list(range(len(found)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    for cut in _region(child, "via").each():
        box = cut.bbox()
        joined = [index for index, (_, polygon) in enumerate(found) if polygon.touches(box)]
        for index in joined[1:]:
            owner[root(index)] = root(joined[0])
    names = {}
    for port, (metal, box) in child.ports.items():
        point = db.Point(snap_down(box.cx), snap_down(box.cy))
        for index, (layer, polygon) in enumerate(found):
            if layer == metal and polygon.inside(point):
                names[root(index)] = port
    return [(layer, polygon, names.get(root(index))) for index, (layer, polygon) in enumerate(found)]


def leaves(layout, design):
    """Every cell of the block, drawn once into layout."""
    unit = cells.unit_source(layout, design)
    drawn = {
        "unit_source": unit,
        "dummy": cells.dummy(layout, design),
        "bias_diode": cells.bias_diode(layout, design),
        "cluster": cluster.cluster(layout, design, unit),
        "ao21": logic.ao21(layout, design),
        "latch": logic.latch(layout, design),
        "driver": cells.driver(layout, design),
        "switch_pair": cells.switch_pair(layout, design),
    }
    for leaf in slot.CELLS:
        drawn[leaf] = slot.CELLS[leaf](layout, design)
    drawn["thermometer"] = thermometer.thermometer(layout, design, drawn["ao21"])
    return drawn


class Block(top.Block):
    """The matrix of clusters in its dummy ring, two slot rows facing their input lines, and the decoders."""

    def __init__(self, design, layout=None):
        if not getattr(design, "unary_bits", 0) or getattr(design, "order", None) is None:
            raise LayoutError(f"{design.name}: the segmented block needs a record with unary bits and a decode table")
        if design.bits - design.unary_bits != 2:
            raise LayoutError(f"{design.name}: the binary cluster holds two binary bits, not "
                              f"{design.bits - design.unary_bits}")
        self.design = design
        self.layout = layout or new_layout()
        self.leaf = leaves(self.layout, design)
        self.top = CellBuilder(self.layout, design.name)
        self.router = Router(self.top)
        self.side = len(design.order)
        self.binary = self.side ** 2
        self.rows = self.columns = 2 * self.side
        unit = self.leaf["unit_source"]
        self.unit_ports = unit.ports
        self.cell_width = unit.ports["X"][1].x2 + 10
        self.pitch_x, self.pitch_y = cluster.pitch(unit)
        self.channel_tracks = cluster.DRAIN_TRACKS
        self.channels = {}
        self.ports = {}
        self.offset = (0, 0)
        self.metal = {}
        self.diode_column = 2 * (self.side // 2) + 1
        self.placement = self.arrange()

    # the matrix

    def grid(self, row, column):
        """Matrix row and column of the lower left unit of the cluster at a place of the decode table."""
        return 1 + 2 * (self.side - 1 - row), 1 + 2 * column

    def arrange(self):
        core = {}
        for row, numbers in enumerate(self.design.order):
            for column, number in enumerate(numbers):
                base_row, base_column = self.grid(row, column)
                for (up, right), bit in BINARY_UNITS.items():
                    owner = bit if number == self.binary else f"u{number}"
                    core[(base_row - 1 + up, base_column - 1 + right)] = owner
        ring = {}
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                inside = 1 <= row <= self.rows and 1 <= column <= self.columns
                ring[(row, column)] = core[(row - 1, column - 1)] if inside else placement.DUMMY
        ring[(0, self.diode_column)] = placement.DIODE
        return Arrangement(core, ring, self.design.bits, self.rows, self.columns, cells=self.binary - 1)

    def place(self, child, x, y, nets, mirror=False, band=None):
        """Place child and reserve its metal, each piece under its port's net; band keeps only the pieces near
        the cell's edges, in the cell's own frame."""
        self.top.place(child.cell, x, y, mirror=mirror)
        trans = db.Trans(0, mirror, x, y)
        name = child.cell.name
        if name not in self.metal:
            self.metal[name] = pieces(child)
        for layer, polygon, port in self.metal[name]:
            region = db.Region(polygon)
            if band is not None:
                region &= band
                if region.is_empty():
                    continue
            net = nets.get(port, port) if port else f"{name} interior"
            self.router.reserve(layer, region.transformed(trans), net)

    def place_matrix(self):
        self.clusters = {}
        self.binary_place = None
        for row, numbers in enumerate(self.design.order):
            for column, number in enumerate(numbers):
                base_row, base_column = self.grid(row, column)
                if number == self.binary:
                    self.binary_place = (base_row, base_column)
                    for (up, right), bit in BINARY_UNITS.items():
                        x, y = self.origin(base_row + up, base_column + right)
                        self.place(self.leaf["unit_source"], x, y, {"X": f"X_{bit}"})
                else:
                    net = segmented.cell_net(number)
                    self.clusters[number] = (base_row, base_column)
                    self.place(self.leaf["cluster"], *self.origin(base_row, base_column), {"XA": net, "XB": net})
        kinds = {placement.DUMMY: "dummy", placement.DIODE: "bias_diode"}
        for (row, column), owner in sorted(self.placement.ring.items()):
            if owner in kinds:
                self.place(self.leaf[kinds[owner]], *self.origin(row, column), {})

    def straps(self):
        """VDD across every row on met1, and IBIAS from gate to gate on li under a VDD shield in each channel.

        A met1 IBIAS strap across the channels would pass under every drain track on its way
        down, so the gates are joined on li, and a tongue of the VDD strap above covers the li
        wherever a channel crosses it.
        """
        unit = self.leaf["unit_source"]
        vdd, ibias, drain = (self.unit_ports[name][1] for name in ("VDD", "IBIAS", "X"))
        left, right = self.ring_inner.x1, self.ring_inner.x2
        for row in range(self.rows + 2):
            self.router.draw("met1", Box(left, vdd.y1 + row * self.pitch_y, right, vdd.y2 + row * self.pitch_y), "VDD")
        inside = {(row + up, column) for row, column in self.clusters.values() for up in (0, 1)}
        space = SPACING["met1"]
        for row in range(1, self.rows + 1):
            y = row * self.pitch_y
            for column in range(1, self.columns):
                x, x_next = self.origin(row, column)[0], self.origin(row, column + 1)[0]
                if (row, column) not in inside:
                    self.top.rect("li", cluster.gate_bridge(unit, x, x_next).moved(0, y))
                self.router.draw("met1", Box(x + ibias.x2 + space, y + drain.y2 + space, x_next + ibias.x1 - space,
                                             y + self.pitch_y + vdd.y2), "VDD")

    # drain lines down the channels

    def drain_y(self, row):
        return row * self.pitch_y + snap_down(self.unit_ports["X"][1].cy)

    def join_y(self, row):
        """Height of a met3 join between core rows row and row + 1, midway between their gates' poly, so that
        the join crosses no gate."""
        poly = _region(self.leaf["unit_source"], "poly").bbox()
        return row * self.pitch_y + snap_down((poly.top + self.pitch_y + poly.bottom) // 2)

    def drain_lines(self):
        """A channel track for every drain net, from where its cell joins it down to the fan-out channel.

        A cluster's drains are joined on met3 across its lower drain row. The binary cluster's
        nets are claimed first in their column, because their stubs reach one channel only.
        Its column holds one net more than its channels do, so the reference cell, claimed
        last, takes a track of a neighbouring column when its own are full.
        """
        reach = VIA // 2 + max(rule_nm("m2.5"), rule_nm("m2.4"))
        for number, (row, column) in self.clusters.items():
            net = segmented.cell_net(number)
            for channel in (column, column + 1):
                self.channel(channel).claim(self.drain_y(row) - reach, self.drain_y(row + 1) + reach, net, index=0)

        self.drains = {}
        by_column = {}
        for number, (row, column) in self.clusters.items():
            by_column.setdefault(column, []).append((-row, number))
        binary_column = self.binary_place[1]
        for column in sorted(set(by_column) | {binary_column}):
            if column == binary_column:
                self.binary_stubs()
            for _, number in sorted(by_column.get(column, [])):
                self.join_cluster(number)
            if column == binary_column:
                self.reference_stub()

    def claim(self, channels, y, net):
        for channel in channels:
            try:
                return self.channel(channel).claim(LOW, y, net)
            except RouteError:
                continue
        names = ", ".join(f"right of column {channel}" for channel in channels)
        raise RouteError(f"{net} finds no free track from {y} down in the channels {names}")

    def join_cluster(self, number):
        row, column = self.clusters[number]
        net = segmented.cell_net(number)
        y = self.join_y(row)
        x = self.claim((column, column + 1), y, net)
        drains = [self.channel(channel).positions[0] for channel in (column, column + 1)]
        for place in sorted(set(drains + [x])):
            self.via2(place, y, net)
        self.router.draw("met3", self._bar(min(drains + [x]), max(drains + [x]), y), net)
        self.drains[net] = Drain(net, x, y)

    def stub(self, row, column, x, net):
        """met1 from a unit's drain to x, with a via1 onto the channel there."""
        y = self.drain_y(row)
        drain = self.origin(row, column)[0] + self.unit_ports["X"][1].x2
        self.router.draw("met1", Box(drain - 10, y - top.STUB_HALF, x, y + top.STUB_HALF), net)
        self.via1(x, y, net)

    def binary_stubs(self):
        row, column = self.binary_place
        for bit, channel, rows in (("b1", column, (row, row + 1)), ("b0", column + 1, (row,))):
            net = f"X_{bit}"
            x = self.claim((channel,), self.drain_y(max(rows)), net)
            for place in rows:
                self.stub(place, channel, x, net)
            self.drains[net] = Drain(net, x, self.drain_y(max(rows)))

    def reference_stub(self):
        row, column = self.binary_place
        net = "X_ref"
        y = self.drain_y(row + 1)
        try:
            x = self.claim((column + 1,), y, net)
        except RouteError:
            x = None
        if x is not None:
            self.stub(row + 1, column + 1, x, net)
            self.drains[net] = Drain(net, x, y)
            return

        # its stub lands on the free end of the drain track, which rises to the gap above the
        # cell, and met3 there, clear of the gates and above the other clusters' joins, carries
        # it to the nearest neighbouring channel
        join = self.join_y(row + 1)
        neighbours = [channel for channel in (column + 2, column - 1) if 1 <= channel <= self.columns]
        x = self.claim(neighbours, join, net)
        start = self.channel(column + 1).claim(y - HALF_PAD, join + HALF_PAD, net, index=0)
        self.stub(row + 1, column + 1, start, net)
        self.router.vertical("met2", start, y, join, net)
        self.via2(start, join, net)
        self.via2(x, join, net)
        self.router.draw("met3", self._bar(start, x, join), net)
        self.drains[net] = Drain(net, x, join)

    # rings

    def n_ring(self):
        """The n-tap ring on VDD around the matrix."""
        matrix_top = (self.rows + 1) * self.pitch_y + self.unit_ports["IBIAS"][1].y2
        bottom = self.unit_ports["VDD"][1].y1 - top.RING_GAP - 100
        inner = Box(self.ring_inner.x1, bottom, self.ring_inner.x2, matrix_top + top.RING_GAP)
        self.n_ring_box = self._ring("n", inner, "VDD")
        self.top.rect("nwell", self.n_ring_box.grown(top.WELL))

    def spine(self):
        """IBIAS on met2 from the diode up through every core row's strap, on to below the VDD band."""
        pad = self.unit_ports["IBIAS"][1]
        x = self.origin(0, self.diode_column)[0] + snap_down(pad.cx)
        y_top = snap_down(self.n_ring_box.y2 - top.RING_WIDTH - SPACING["met2"] - VIA2_M2.y2)
        self.router.vertical("met2", x, snap_down(pad.cy) - HALF_PAD, y_top, "IBIAS")
        for row in range(self.rows + 1):
            self.via1(x, row * self.pitch_y + snap_down(pad.cy), "IBIAS")
        self.via2(x, y_top, "IBIAS")
        self.spine_top = (x, y_top)

    def p_ring(self):
        """The p-tap ring on VSS around everything, with the VSS rails of the rows and decoders run onto it."""
        inner = self.top.bbox().grown(top.RING_GAP)
        self.p_ring_box = self._ring("p", inner, "VSS")
        for box in self.vss_left:
            self.router.draw("met1", Box(inner.x1 - 10, box.y1, box.x1, box.y2), "VSS")
        for box in self.vss_right:
            self.router.draw("met1", Box(box.x2, box.y1, inner.x2 + 10, box.y2), "VSS")

    # floorplan below the matrix

    def floorplan(self):
        slots = {leaf: self.leaf[leaf].bbox() for leaf in slot.CELLS}
        if len({(box.width, box.height) for box in slots.values()}) != 1:
            raise LayoutError(f"{self.design.name}: the slots differ in size {slots}")
        self.slot_width, self.slot_height = slots["slot"].width, slots["slot"].height

        # left end: the VDD strap on the n-tap ring's corner, then IOUTB and IOUT on met3
        self.x_vdd = self.n_ring_box.x1 + top.RING_WIDTH // 2
        self.x_ioutb = snap_up(self.x_vdd + HALF_PAD + SPACING["met2"] + VIA2_M2.x2)
        self.x_iout = self.x_ioutb + snap_up(2 * VIA2_M3.x2 + SPACING["met3"])
        self.row_x = {UPPER: snap_up(self.x_iout + HALF_PAD + SPACING["met2"])}
        self.row_x[LOWER] = self.row_x[UPPER] + self.row_shift()
        self.seats = self.seat()
        self.fan_tracks = self.fan_out_tracks()

        # rows down from the fan-out channel, the upper row's well clear of the n-tap ring's
        self.y_drop = min(self.fan_tracks.values(), default=self.fan_top) - FAN_PITCH
        upper_top = min(self.y_drop - VIA2_M2.y2 - SPACING["met2"] + self.clearance("met2", top=True),
                        self.n_ring_box.y1 - top.WELL - rule_nm("nwell.2a") + self.clearance("nwell", top=True))
        self.upper_y = upper_top - self.slot_height
        self.decoders_x()
        self.lines = self.input_lines()
        self.line_y = self.upper_y + self.clearance("met1") - SPACING["met1"] - LINE // 2
        count = max(self.lines.tracks.values()) + 1
        self.lower_top = self.line_y - (count - 1) * LINE_PITCH - LINE // 2 - SPACING["met1"] + self.clearance("met1")
        self.lower_y = self.lower_top - self.slot_height
        self.y_land = self.lower_y + self.clearance("met2", top=True) - SPACING["met2"] - VIA2_M2.y2

    def clearance(self, layer, top=False):
        """How near every slot's shapes on layer come to its lower edge, or to its upper edge."""
        extents = [_region(self.leaf[leaf], layer).bbox() for leaf in slot.CELLS]
        if top:
            return min(self.slot_height - extent.top for extent in extents)
        return min(extent.bottom for extent in extents)

    def row_shift(self):
        """The lower row's offset from the upper one that keeps their input pads furthest apart."""
        width = self.slot_width
        pads = sorted({snap_down(box.cx) for leaf in slot.CELLS
                       for name, (_, box) in self.leaf[leaf].ports.items() if name in ("A", "B", "C", "D", "CLK")})

        def apart(shift):
            return min(min(abs(one + shift - other) % width, width - abs(one + shift - other) % width)
                       for one in pads for other in pads)

        shifts = range(0, width, LANDING_STEP)
        return max(shifts, key=lambda shift: (apart(shift), -abs(shift - width // 2)))

    def seat(self):
        """A slot for every drain net, the nets taken in the order of their lines and the slots in the order of
        their places along the rows, so that the fan-out wires stay short."""
        drains = sorted(self.drains.values(), key=lambda drain: (drain.x, drain.net))
        upper = (len(drains) + 1) // 2
        places = [(self.row_x[UPPER] + index * self.slot_width, UPPER) for index in range(upper)]
        places += [(self.row_x[LOWER] + index * self.slot_width, LOWER) for index in range(len(drains) - upper)]
        places.sort()
        seats = []
        for drain, (x, row) in zip(drains, places):
            seat = self.seat_of(drain.net)
            seat.row, seat.x = row, x
            seats.append(seat)

        # the narrowest drain pads choose first
        def width(seat):
            pad = self.leaf[seat.leaf].ports["X"][1]
            return pad.width, seat.x

        clock = {leaf: [(polygon.bbox().left, polygon.bbox().right) for _, polygon, port in pieces(self.leaf[leaf])
                        if port == "CLK"] for leaf in slot.CELLS}
        taken = []
        self.fan_above = set()
        for seat in sorted(seats, key=width):
            drain = self.drains[seat.net]
            pad = self.leaf[seat.leaf].ports["X"][1]
            low, high = seat.x + pad.x1 + SLOT_MARGIN, seat.x + pad.x2 - SLOT_MARGIN
            # a landing on the drain's own line takes it straight down, unless another landing
            # already relies on this line ending on a track above its own
            straight = not any(upper == seat.net for upper, _ in self.fan_above)
            free = [place for place in range(snap_up(low), high + 1, LANDING_STEP) if _clear(place, taken)
                    and (abs(place - drain.x) >= LANDING_CLEAR or (place == drain.x and straight))]
            if not free:
                raise RouteError(f"{drain.net} finds no landing on its slot at {seat.x} clear of its neighbours'")

            # a landing under another net's line makes that line's track pass above this net's
            def crossed(place):
                return [other.net for other in drains
                        if other.net != drain.net and abs(other.x - place) < LANDING_CLEAR]

            # a lower row's drain runs over its own slot on met3, so it keeps clear of the slot's clock
            def near_clock(place):
                reach = WIDTH["met3"] // 2 + CLOCK_CLEAR
                return seat.row == LOWER and any(place - reach < seat.x + right and seat.x + left < place + reach
                                                 for left, right in clock[seat.leaf])

            seat.landing = min(free, key=lambda place: (len(crossed(place)), near_clock(place), abs(place - drain.x),
                                                        place))
            self.fan_above.update((other, drain.net) for other in crossed(seat.landing))
            bisect.insort(taken, seat.landing)
        return seats

    def seat_of(self, net):
        if net.startswith("X_"):
            data, leaf = BINARY_SLOTS[net[2:]]
            return Seat(net, leaf, {"D": data, "CLK": "CLK", "X": net})
        a, b, c = segmented.slot_inputs(int(net[1:]))
        return Seat(net, "slot", {"A": a, "B": b, "C": c, "CLK": "CLK", "X": net})

    def fan_out_tracks(self):
        self.fan_top = snap_down(self.n_ring_box.y1 - FAN_PITCH)
        spans = {}
        for seat in self.seats:
            drain = self.drains[seat.net]
            if seat.landing != drain.x:
                spans[seat.net] = (min(drain.x, seat.landing) - FAN_END, max(drain.x, seat.landing) + FAN_END)
        tracks = pack(spans, above=sorted(self.fan_above))
        return {net: self.fan_top - index * FAN_PITCH for net, index in tracks.items()}

    def decoders_x(self):
        """The row decoder beside the upper row and the column decoder beside the lower row, with their pads apart."""
        gate = self.leaf["thermometer"]
        pads = sorted((snap_down(box.cx), box.width) for metal, box in gate.ports.values() if metal == "met2")
        apart = max(width for _, width in pads) + SPACING["met2"]
        left = gate.bbox().x1
        rows = snap_up(self.row_x[UPPER] + len(self.upper_seats()) * self.slot_width + ROW_GAP - left)
        columns = snap_up(self.row_x[LOWER] + len(self.lower_seats()) * self.slot_width + ROW_GAP - left)
        while not all(_clear(columns + pad, [rows + other for other, _ in pads], apart) for pad, _ in pads):
            columns += LANDING_STEP
        self.decoder_x = {"XROWS": rows, "XCOLUMNS": columns}
        self.x_end = snap_up(max(self.decoder_x.values()) + gate.bbox().x2 + END_GAP)
        self.x_vdd_right = snap_up(self.x_end + HALF_PAD + END_GAP)

    def upper_seats(self):
        return [seat for seat in self.seats if seat.row == UPPER]

    def lower_seats(self):
        return [seat for seat in self.seats if seat.row == LOWER]

    def input_lines(self):
        """Pins of the slots and decoders on the input lines, and the tracks of the lines, from the top."""
        lines = Lines()
        for seat in self.seats:
            ports = self.leaf[seat.leaf].ports
            for name, net in seat.inputs.items():
                if name == "X":
                    continue
                box = ports[name][1]
                side = ABOVE if seat.row == UPPER else BELOW
                lines.pins.setdefault(net, []).append(Pin(net, seat.x + snap_down(box.cx), STUB, side, seat, name))
        gate = self.leaf["thermometer"]
        for name, bits, prefix, side in (("XROWS", segmented.ROW_BITS, "R", ABOVE),
                                         ("XCOLUMNS", segmented.COLUMN_BITS, "C", BELOW)):
            nets = self.decoder_nets(bits, prefix)
            for port, (metal, box) in gate.ports.items():
                if metal == "met2":
                    net = nets[port]
                    x = self.decoder_x[name] + snap_down(box.cx)
                    lines.pins.setdefault(net, []).append(Pin(net, x, box.width, side, name, port))

        # VSS and VDD are fed from the left end, the data and clock inputs leave at the right end
        lines.left = {"VSS": self.x_vdd, "VDD": self.x_vdd}
        exits = ["CLK"] + [data for data, _ in BINARY_SLOTS.values()] + list(segmented.ROW_BITS + segmented.COLUMN_BITS)
        lines.right = {net: self.x_end for net in exits}
        spans = {}
        for net, pins in lines.pins.items():
            xs = [pin.x for pin in pins] + ([lines.left[net]] if net in lines.left else []) + \
                 ([lines.right[net]] if net in lines.right else [])
            spans[net] = (min(xs) - LINE_END, max(xs) + LINE_END)

        every = [pin for pins in lines.pins.values() for pin in pins]
        apart = set()
        for one in every:
            for other in every:
                if one.net < other.net and abs(one.x - other.x) < one.reach + other.reach + SPACING["met2"]:
                    if one.side != other.side:
                        raise LayoutError(f"the pins of {one.net} and {other.net} at {one.x} and {other.x} face each "
                                          "other across the input lines")
                    apart.add((one.net, other.net))
        lines.tracks = pack(spans, apart=sorted(apart))
        return lines

    def decoder_nets(self, bits, prefix):
        nets = {f"I{index}": bit for index, bit in enumerate(reversed(bits))}
        nets.update({f"T{index}": f"{prefix}{index}" for index in range(1, 8)})
        return nets

    # the rows and their wiring

    def slot_port(self, seat, name):
        box = self.leaf[seat.leaf].ports[name][1]
        if seat.row == UPPER:
            return box.moved(seat.x, self.upper_y)
        return Box(seat.x + box.x1, self.lower_top - box.y2, seat.x + box.x2, self.lower_top - box.y1)

    def place_rows(self):
        bands = db.Region()
        bands.insert(db.Box(0, 0, self.slot_width, SLOT_BAND))
        bands.insert(db.Box(0, self.slot_height - SLOT_BAND, self.slot_width, self.slot_height))
        for seat in self.seats:
            nets = dict(seat.inputs)
            child = self.leaf[seat.leaf]
            if seat.row == UPPER:
                self.place(child, seat.x, self.upper_y, nets, band=bands)
            else:
                self.place(child, seat.x, self.lower_top, nets, mirror=True, band=bands)

        gate = self.leaf["thermometer"]
        pad_top = max(box.y2 for metal, box in gate.ports.values() if metal == "met2")
        self.decoders = {}
        for name, bits, prefix in (("XROWS", segmented.ROW_BITS, "R"), ("XCOLUMNS", segmented.COLUMN_BITS, "C")):
            nets = self.decoder_nets(bits, prefix)
            x = self.decoder_x[name]
            if name == "XROWS":
                y, mirror = self.upper_y + pad_top, True
            else:
                y, mirror = self.lower_top - pad_top, False
            self.place(gate, x, y, nets, mirror=mirror)
            self.decoders[name] = db.Trans(0, mirror, x, y)

    def decoder_port(self, name, port):
        box = self.leaf["thermometer"].ports[port][1]
        moved = db.Box(box.x1, box.y1, box.x2, box.y2).transformed(self.decoders[name])
        return Box(moved.left, moved.bottom, moved.right, moved.top)

    def via(self, x, y, net, met1=slot.ON_VERTICAL, met2=slot.ON_VERTICAL):
        """A via1 with pads of the given enclosures (across x, along y)."""
        half = VIA // 2
        cut = Box(x - half, y - half, x + half, y + half)
        self.router.draw("met1", Box(cut.x1 - met1[0], cut.y1 - met1[1], cut.x2 + met1[0], cut.y2 + met1[1]), net)
        self.router.draw("met2", Box(cut.x1 - met2[0], cut.y1 - met2[1], cut.x2 + met2[0], cut.y2 + met2[1]), net)
        self.top.rect("via", cut)

    def via2(self, x, y, net):
        cut, m2, m3 = devices.via2_pads(x, y)
        self.router.draw("met2", m2, net)
        self.router.draw("met3", m3, net)
        self.top.rect("via2", cut)

    def fan_out(self):
        """Each drain line down to its track, across on met3, and down to its slot; the lower row's
        drains cross the upper row on met3 and come up into their slots from below."""
        for seat in self.seats:
            drain = self.drains[seat.net]
            net = seat.net
            y = self.fan_tracks.get(net, drain.y)
            if net in self.fan_tracks:
                self.router.vertical("met2", drain.x, y, drain.y, net)
                self.via2(drain.x, y, net)
                self.via2(seat.landing, y, net)
                self.router.horizontal("met3", y, min(drain.x, seat.landing) - VIA2_M3.x2,
                                       max(drain.x, seat.landing) + VIA2_M3.x2, net)
            pad = self.slot_port(seat, "X")
            if seat.row == UPPER:
                self.router.vertical("met2", seat.landing, pad.cy, y, net)
                continue
            self.router.vertical("met2", seat.landing, self.y_drop, y, net)
            self.via2(seat.landing, self.y_drop, net)
            self.router.vertical("met3", seat.landing, self.y_land, self.y_drop, net)
            self.via2(seat.landing, self.y_land, net)
            self.router.vertical("met2", seat.landing, self.y_land, pad.cy, net)

    def input_wiring(self):
        """The input lines on met1 between the rows, with a met2 stub up or down to every pad."""
        self.exits = {}
        for net, index in sorted(self.lines.tracks.items()):
            y = self.line_y - index * LINE_PITCH
            pins = self.lines.pins[net]
            xs = [pin.x for pin in pins] + [self.lines.left.get(net, pins[0].x), self.lines.right.get(net, pins[0].x)]
            self.router.draw("met1", Box(min(xs) - HALF_PAD, y - LINE // 2, max(xs) + HALF_PAD, y + LINE // 2), net)
            for pin in pins:
                pad = self.pin_pad(pin)
                half = pin.width // 2
                if pin.side == ABOVE:
                    stub = Box(pin.x - half, y, pin.x + half, pad.cy)
                else:
                    stub = Box(pin.x - half, pad.cy, pin.x + half, y)
                self.router.draw("met2", stub, net)
                self.via(pin.x, y, net, met1=slot.ON_HORIZONTAL, met2=(pin.reach - VIA // 2, WIDE))
            if net in self.lines.right:
                self.via(self.x_end, y, net, met1=slot.ON_HORIZONTAL, met2=slot.ON_HORIZONTAL)
                self.exits[net] = y
        self.vss_left = [self.line_box("VSS")]

    def line_box(self, net):
        y = self.line_y - self.lines.tracks[net] * LINE_PITCH
        pins = self.lines.pins[net]
        return Box(min(pin.x for pin in pins) - HALF_PAD, y - LINE // 2, max(pin.x for pin in pins) + HALF_PAD,
                   y + LINE // 2)

    def pin_pad(self, pin):
        if isinstance(pin.owner, Seat):
            return self.slot_port(pin.owner, pin.port)
        return self.decoder_port(pin.owner, pin.port)

    # the ends of the rows

    def row_rail(self, row, name):
        """A rail of a whole slot row in the block."""
        seats = [seat for seat in self.seats if seat.row == row]
        first, last = self.slot_port(seats[0], name), self.slot_port(seats[-1], name)
        return Box(first.x1, first.y1, last.x2, first.y2)

    def stack(self, x, y, net):
        self.via(x, y, net, met1=slot.ON_HORIZONTAL)
        self.via2(x, y, net)

    def left_end(self):
        """VDD down from the n-tap ring to the rows' VDD rails, and IOUT and IOUTB joined on met3."""
        x = self.x_vdd
        y_ring = self.n_ring_box.y1 + top.RING_WIDTH // 2
        rails = [self.row_rail(row, "VDD") for row in (UPPER, LOWER)]
        self.via(x, y_ring, "VDD")
        for rail in rails:
            self.router.draw("met1", Box(x - HALF_PAD, rail.y1, rail.x1, rail.y2), "VDD")
            self.via(x, snap_down(rail.cy), "VDD", met1=slot.ON_HORIZONTAL)
        self.router.vertical("met2", x, min(snap_down(rail.cy) for rail in rails), y_ring, "VDD")
        self.via(x, snap_down(self.line_box("VDD").cy), "VDD", met1=slot.ON_HORIZONTAL)

        columns = {"IOUT": self.x_iout, "IOUTB": self.x_ioutb}
        ends = {net: [] for net in columns}
        for net, x in columns.items():
            for row in (UPPER, LOWER):
                rail = self.row_rail(row, net)
                self.router.draw("met1", Box(x - HALF_PAD, rail.y1, rail.x1, rail.y2), net)
                self.stack(x, snap_down(rail.cy), net)
                ends[net].append(snap_down(rail.cy))

        # IOUT rises above the IOUTB column, which it crosses on its way to the edge
        above = max(ends["IOUTB"]) + VIA2_M3.y2 + SPACING["met3"] + WIDTH["met3"] // 2
        ports = {"IOUT": max(ends["IOUT"] + [above]), "IOUTB": min(ends["IOUTB"])}
        self.outputs = {}
        for net, x in columns.items():
            y = ports[net]
            self.router.vertical("met3", x, min(ends[net] + [y]), max(ends[net] + [y]), net)
            self.outputs[net] = (x, y)

        self.vss_left += [self.row_rail(row, "VSS") for row in (UPPER, LOWER)]

    def right_end(self):
        """VDD from the n-tap ring's corner down to the decoders' VDD rails on met3."""
        x = self.x_vdd_right
        ring = self.n_ring_box
        y_ring = ring.y1 + top.RING_WIDTH // 2
        self.router.draw("met1", Box(ring.x2 - 10, ring.y1, x + HALF_PAD, ring.y1 + top.RING_WIDTH), "VDD")
        self.stack(x, y_ring, "VDD")
        ends = [y_ring]
        self.vss_right = []
        for name in self.decoders:
            rail = self.decoder_port(name, "VDD")
            self.router.draw("met1", Box(rail.x2, rail.y1, x + HALF_PAD, rail.y2), "VDD")
            self.stack(x, snap_down(rail.cy), "VDD")
            ends.append(snap_down(rail.cy))
            self.vss_right.append(self.decoder_port(name, "VSS"))
        self.router.vertical("met3", x, min(ends), max(ends), "VDD")

    # the whole block

    def draw(self):
        self.place_matrix()
        self.straps()
        self.drain_lines()
        self.n_ring()
        self.floorplan()
        self.place_rows()
        self.fan_out()
        self.input_wiring()
        self.spine()
        self.left_end()
        self.right_end()
        self.p_ring()
        self.edge = self.top.bbox()
        return self

    # ports on the edge

    def output_ports(self):
        half = WIDTH["met3"] // 2
        for net, (x, y) in self.outputs.items():
            self.router.draw("met3", Box(self.edge.x1, y - half, x + half, y + half), net)
            self.ports[net] = ("met3", Box(self.edge.x1, y - half, self.edge.x1 + PIN_DEPTH, y + half), "left")

    def data_ports(self):
        half = WIDTH["met2"] // 2
        for net, y in self.exits.items():
            self.router.draw("met2", Box(self.x_end, y - half, self.edge.x2, y + half), net)
            self.ports[net] = ("met2", Box(self.edge.x2 - PIN_DEPTH, y - half, self.edge.x2, y + half), "right")

    def bias_port(self):
        x, y = self.spine_top
        half = WIDTH["met3"] // 2
        line = self.router.draw("met3", Box(x - half, y - half, x + half, self.edge.y2), "IBIAS")
        self.ports["IBIAS"] = ("met3", Box(line.x1, line.y2 - PIN_DEPTH, line.x2, line.y2), "top")


def build(design, layout=None):
    block = Block(design, layout).build()
    return block.layout, block.top, block
