"""The slots of a segmented block: decode gate, latch, driver and switch pairs, for the switch row."""

import klayout.db as db

from necma import kit, segmented
from necma.kit import rule_nm
from necma.layout import cells, devices, logic
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout, snap_down, snap_up
from necma.layout.router import RouteError, Router

EDGE = snap_up(rule_nm("difftap.3") // 2)
# rows that share a rail keep their own taps this far apart
TAP_GAP = rule_nm("difftap.3")
SPACE = rule_nm("m1.2")
HALF_SPACE = snap_up(SPACE // 2)
STRIP = rule_nm("m1.1")
WIRE = rule_nm("m2.1")
LINE = 260
IMPLANT = rule_nm("n/psdm.5b")
VIA = devices.VIA
NARROW = rule_nm("via.4a")
WIDE = rule_nm("via1.5a")
# via pad enclosures (across x, along y) on a vertical wire and on a horizontal rail
ON_VERTICAL = (NARROW, WIDE)
ON_HORIZONTAL = (WIDE, NARROW)
HALF_PAD = VIA // 2 + NARROW
PIN_DEPTH = 600
SEARCH_STEP = 5
SEARCH_REACH = 1500


def slot(layout, design):
    """The slot of a unary cell, whose decode gate takes A, B and C."""
    return Slot(layout, design, "slot").build()


def slot_b1(layout, design):
    return Slot(layout, design, "slot_b1").build()


def slot_b0(layout, design):
    """The slot of bit 0, also used for the reference cell."""
    return Slot(layout, design, "slot_b0").build()


CELLS = {"slot": slot, "slot_b1": slot_b1, "slot_b0": slot_b0}


def build(leaf, design):
    """A fresh layout holding one slot and its children."""
    layout = new_layout()
    return layout, CELLS[leaf](layout, design)


def pair_count(leaf, design):
    return {"slot": 2 ** segmented.binary_bits(design), "slot_b1": 2, "slot_b0": 1}[leaf]


def _box(box):
    return Box(box.left, box.bottom, box.right, box.top)


def _region(child, layer):
    index = child.layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(child.cell.begin_shapes_rec(index))


def _extent(child, layer):
    region = _region(child, layer)
    if region.is_empty():
        raise LayoutError(f"{child.cell.name} has nothing on {layer}")
    return _box(region.bbox())


def _tap(child, rail):
    """The tap under one of a child's rails, in the child's own place."""
    port = child.ports[rail][1]
    for polygon in _region(child, "tap").merged().each():
        box = _box(polygon.bbox())
        if box.y1 < port.y2 and port.y1 < box.y2 and box.x1 < port.x2 and port.x1 < box.x2:
            return box
    raise LayoutError(f"{child.cell.name} has no tap under its {rail} rail")


class Existing:
    """A cell already in the layout, with its ports read back from its pins and labels."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.ports = {}
        for metal in ("li", "met1", "met2", "met3"):
            labels = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
            pins = layout.find_layer(*kit.LAYERS[f"{metal}.pin"])
            if labels is None or pins is None:
                continue
            for text in cell.shapes(labels).each():
                point = text.text.trans.disp
                for pin in cell.shapes(pins).each():
                    if pin.box.contains(point):
                        self.ports[text.text.string] = (metal, _box(pin.box))

    def layer(self, name):
        return self.layout.layer(*kit.LAYERS[name])

    def bbox(self):
        return _box(self.cell.bbox())


def part(layout, design, leaf, draw):
    """A child cell of the slots, drawn unless the layout holds it already."""
    name = cells.cell_name(design.name, leaf)
    child = Existing(layout, layout.cell(name)) if layout.has_cell(name) else draw(layout, design)
    missing = set(segmented.PORTS[leaf]) - set(child.ports)
    if missing:
        raise LayoutError(f"{name} lacks the ports {', '.join(sorted(missing))}")
    return child


class Placed:
    """One instance of a child cell in the slot."""

    def __init__(self, builder, child, x, y, rotation=0, mirror=False):
        self.child = child
        self.trans = db.Trans(rotation // 90, mirror, x, y)
        builder.place(child.cell, x, y, rotation, mirror)

    def port(self, name):
        box = self.child.ports[name][1]
        return _box(db.Box(box.x1, box.y1, box.x2, box.y2).transformed(self.trans))

    def region(self, layer):
        return _region(self.child, layer).transformed(self.trans)

    def boxes(self, layer):
        index = self.child.layout.find_layer(*kit.LAYERS[layer])
        found = []
        if index is None:
            return found
        shapes = self.child.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            found.append(_box(box.transformed(self.trans)))
            shapes.next()
        return found

    def tap(self, rail):
        box = _tap(self.child, rail)
        return _box(db.Box(box.x1, box.y1, box.x2, box.y2).transformed(self.trans))

    def nets(self, names):
        """Each merged met1 piece with the slot's net of the port on it, or a name of its own."""
        pieces = []
        for index, polygon in enumerate(self.region("met1").merged().each()):
            net = f"{self.child.cell.name} {self.trans} {index}"
            for port, (metal, _) in self.child.ports.items():
                box = self.port(port)
                if metal == "met1" and polygon.inside(db.Point(snap_down(box.cx), snap_down(box.cy))):
                    net = names.get(port, port)
            pieces.append((polygon, net))
        return pieces


class Slot:
    """Rows from the bottom edge: decode gate, latch upside down, driver, and the switch pairs in two rows."""

    def __init__(self, layout, design, leaf):
        self.leaf = leaf
        self.unary = leaf == "slot"
        self.count = pair_count(leaf, design)
        if self.count not in (1, 2, 4):
            raise LayoutError(f"{leaf}: a slot holds 1, 2 or 4 switch pairs, not {self.count}")
        self.gate = part(layout, design, "ao21", logic.ao21)
        self.latch = part(layout, design, "latch", logic.latch)
        self.driver = part(layout, design, "driver", cells.driver)
        self.pair = part(layout, design, "switch_pair", cells.switch_pair)
        self.builder = CellBuilder(layout, cells.cell_name(design.name, leaf))
        self.router = Router(self.builder)
        # the binary slots take D on the gate's A, with B held high and C low
        self.inputs = {"A": "A", "B": "B", "C": "C"} if self.unary else {"A": "D", "B": "VDD", "C": "VSS"}

    def build(self):
        self.floorplan()
        self.place()
        self.wells()
        self.rails()
        self.latch_routes()
        self.driver_routes()
        self.switch_routes()
        self.input_routes()
        self.builder.rect("boundary", Box(0, 0, self.width, self.height))
        return self.builder

    # floorplan

    def floorplan(self):
        """Offsets of the children across the slot, which is as wide as its widest row."""
        pair = self.pair
        diff = _extent(pair, "diff")
        whole = pair.bbox()
        if min(pair.ports[name][1].y1 for name in ("SW", "SWB")) < diff.y2:
            raise LayoutError(f"{self.leaf}: the switch pair's gate pads must both stand above its channel")
        inner = pair.ports["IOUTB"][1].cx
        outer = pair.ports["IOUT"][1].cx

        # the second pair of a row is mirrored, so that the IOUTB columns face each other
        self.pair_x = max(EDGE - diff.x1, -whole.x1)
        self.mirror_x = self.pair_x + max(2 * diff.x2 + TAP_GAP, 2 * inner + 2 * HALF_PAD + SPACE)
        pair_width = max(self.mirror_x - diff.x1 + EDGE, self.mirror_x - outer + HALF_PAD + HALF_SPACE,
                         self.mirror_x - whole.x1)

        # a VDD strip up the left edge and a VSS strip up the right edge pass the latch
        self.reach = HALF_SPACE + STRIP + SPACE
        latch = _extent(self.latch, "met1")
        q = self.latch.ports["Q"][1]
        self.latch_x = self.reach - min(latch.x1, q.cx - HALF_PAD)
        self.gate_x = self.latch_x
        latch_width = self.latch_x + latch.x2 + self.reach
        gate_width = self.gate_x + _extent(self.gate, "met1").x2 + self.reach

        # the driver's input pad is carried left for its via
        self.data_cut = self.driver.ports["D"][1].x2 - WIDE
        driver = _extent(self.driver, "met1")
        self.driver_x = self.reach - min(driver.x1, self.data_cut - VIA - WIDE)
        driver_width = self.driver_x + max(driver.x2 + HALF_SPACE, _extent(self.driver, "diff").x2 + EDGE)

        self.width = snap_up(max(pair_width, latch_width, gate_width, driver_width))

    def place(self):
        builder = self.builder
        gate, latch, driver, pair = (
            {rail: _tap(child, rail) for rail in ("VDD", "VSS") if rail in child.ports}
            for child in (self.gate, self.latch, self.driver, self.pair))

        # logic rows, each sharing a rail with the next
        gate_y = -self.gate.bbox().y1
        latch_y = gate_y + gate["VDD"].y2 + TAP_GAP + latch["VDD"].y2
        driver_y = latch_y - latch["VSS"].y1 + TAP_GAP - driver["VSS"].y1
        low_y = driver_y + driver["VDD"].y2 + TAP_GAP - pair["VDD"].y1

        # between the pair rows: SWB along each row's pads, and the SW line
        pad = self.pair.ports["SWB"][1]
        self.join_height = max(pad.height, VIA + 2 * NARROW)
        self.sw_y = snap_up(low_y + pad.cy + self.join_height // 2 + SPACE + LINE // 2)
        high_y = snap_up(self.sw_y + LINE // 2 + SPACE + self.join_height // 2 + pad.cy)

        self.xg = Placed(builder, self.gate, self.gate_x, gate_y)
        self.xl = Placed(builder, self.latch, self.latch_x, latch_y, mirror=True)
        self.xd = Placed(builder, self.driver, self.driver_x, driver_y)
        self.switches = []
        for row, column in [(0, 0), (0, 1), (1, 0), (1, 1)][:self.count]:
            y = (low_y, high_y)[row]
            if column == 0:
                placed = Placed(builder, self.pair, self.pair_x, y, mirror=row == 1)
            else:
                # mirrored left to right, and in the upper row upside down as well
                placed = Placed(builder, self.pair, self.mirror_x, y, 180, mirror=row == 0)
            self.switches.append((row, column, placed))
        self.row_y = (low_y, high_y)

        # IOUTB and IOUT across the top, above the upper row's rail
        self.ioutb_y = high_y - self.pair.ports["VDD"][1].y1 + SPACE + LINE // 2
        self.iout_y = self.ioutb_y + LINE + SPACE
        self.height = self.iout_y + LINE // 2 + HALF_SPACE

    def row(self, index):
        return [placed for row, _, placed in self.switches if row == index]

    # wells and implants

    def wells(self):
        """Wells and implants carried to both edges for the neighbours to join, and the gaps of shared rails filled."""
        builder = self.builder
        for placed in [self.xg, self.xl, self.xd] + [item for _, _, item in self.switches]:
            for layer in ("nwell", "nsdm", "psdm"):
                for box in placed.boxes(layer):
                    builder.rect(layer, Box(0, box.y1, self.width, box.y2))

        junctions = (
            ("nsdm", self.xg.tap("VDD"), self.xl.tap("VDD")),
            ("psdm", self.xl.tap("VSS"), self.xd.tap("VSS")),
            ("nsdm", self.xd.tap("VDD"), self.row(0)[0].tap("VDD")),
        )
        for implant, below, above in junctions:
            builder.rect(implant, Box(0, below.y1 - IMPLANT, self.width, above.y2 + IMPLANT))

        # one well over both pair rows, drawn alike in every kind of slot
        well = _extent(self.pair, "nwell")
        builder.rect("nwell", Box(0, self.row_y[0] + well.y1, self.width, self.row_y[1] - well.y1))

    # rails

    def rails(self):
        router = self.router
        names = ((self.xg, {"Y": "G"} | self.inputs), (self.xl, {"D": "G"}), (self.xd, {"D": "Q"}))
        for placed, nets in names + tuple((item, {}) for _, _, item in self.switches):
            for polygon, net in placed.nets(nets):
                router.reserve("met1", polygon, net)

        width = self.width
        self.vss = router.draw("met1", Box(0, self.xg.port("VSS").y1, width, self.xg.port("VSS").y2), "VSS")
        self.vdd = router.draw("met1", Box(0, self.xd.port("VDD").y1, width, self.row(0)[0].port("VDD").y2), "VDD")
        self.vdd_top = None
        if self.row(1):
            top = self.row(1)[0].port("VDD")
            self.vdd_top = router.draw("met1", Box(0, top.y1, width, top.y2), "VDD")

        # the shared rails of the latch stop short of the strips that join the others
        self.vdd_gate = router.draw("met1", Box(HALF_SPACE, self.xg.port("VDD").y1, width - self.reach,
                                                self.xl.port("VDD").y2), "VDD")
        vss_driver = router.draw("met1", Box(self.reach, self.xl.port("VSS").y1, width - HALF_SPACE,
                                             self.xd.port("VSS").y2), "VSS")
        router.draw("met1", Box(HALF_SPACE, self.vdd_gate.y1, HALF_SPACE + STRIP, self.vdd.y2), "VDD")
        router.draw("met1", Box(width - HALF_SPACE - STRIP, self.vss.y1, width - HALF_SPACE, vss_driver.y2), "VSS")

        self.builder.port("VDD", "met1", self.vdd)
        self.builder.port("VSS", "met1", self.vss)

    # vias and wires

    def via(self, x, y, net, m1=ON_VERTICAL, m2=ON_VERTICAL):
        """A via centred on (x, y) with pads of the given enclosures on met1 and met2."""
        half = VIA // 2
        cut = Box(x - half, y - half, x + half, y + half)
        self.router.draw("met1", Box(cut.x1 - m1[0], cut.y1 - m1[1], cut.x2 + m1[0], cut.y2 + m1[1]), net)
        self.router.draw("met2", Box(cut.x1 - m2[0], cut.y1 - m2[1], cut.x2 + m2[0], cut.y2 + m2[1]), net)
        self.builder.rect("via", cut)

    def _segments(self, points):
        half = WIRE // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise RouteError(f"{self.leaf}: a step from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
            yield Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def wire(self, points, net):
        """met2 through the points, each step horizontal or vertical."""
        return [self.router.draw("met2", box, net) for box in self._segments(points)]

    def drop(self, start, end_y, net, landing=None):
        """met2 from start to end_y, straight or with one step across to the nearest free column.

        landing gives the enclosure of a via at the end, which the column must leave room for.
        """
        x, y = start
        low, high = HALF_SPACE + WIRE // 2, self.width - HALF_SPACE - WIRE // 2
        shifts = sorted(range(-SEARCH_REACH, SEARCH_REACH + 1, SEARCH_STEP), key=lambda shift: (abs(shift), shift))
        for column in (x + shift for shift in shifts if low <= x + shift <= high):
            points = [(x, y), (column, y), (column, end_y)] if column != x else [(x, y), (x, end_y)]
            boxes = list(self._segments(points))
            if landing is not None:
                half = VIA // 2
                boxes.append(Box(column - half - landing[0], end_y - half - landing[1],
                                 column + half + landing[0], end_y + half + landing[1]))
            if all(self.router.blocked("met2", box, net) is None for box in boxes):
                return self.wire(points, net), column
        raise RouteError(f"{self.leaf}: {net} finds no free met2 column from ({x}, {y}) to {end_y}")

    # latch

    def latch_routes(self):
        """G from the gate's output up to the latch's D."""
        output = self.xg.port("Y")
        start = (snap_down(output.cx), snap_down(output.y2 - VIA // 2 - WIDE))
        data = self.xl.port("D")
        end = (snap_down(data.cx), snap_down(data.cy))
        self.via(*start, "G")
        self.via(*end, "G")
        self.wire([start, (end[0], start[1]), end], "G")

    # driver

    def driver_routes(self):
        """Q from the latch to the driver's input, SW and SWB from the driver up into the rail under the pairs."""
        q = self.xl.port("Q")
        start = (snap_down(q.cx), snap_down(q.y2 - VIA // 2 - WIDE))
        self.via(*start, "Q")

        # the driver's other met1 lies 0.14 um from its input pad, so the via goes to the
        # pad's right end with the wide enclosure inside the pad, and the pad is extended left
        data = self.xd.port("D")
        x2 = self.driver_x + self.data_cut
        y1 = snap_down(data.cy - VIA // 2)
        cut = self.builder.rect("via", Box(x2 - VIA, y1, x2, y1 + VIA))
        self.router.draw("met1", Box(cut.x1 - WIDE, data.y1, data.x2, data.y2), "Q")
        self.router.draw("met2", Box(cut.x1 - NARROW, cut.y1 - WIDE, cut.x2 + NARROW, cut.y2 + WIDE), "Q")
        middle = snap_down((self.xl.port("VSS").y2 + self.xd.port("VSS").y1) // 2)
        self.wire([start, (start[0], middle), (cut.cx, middle), (cut.cx, cut.cy)], "Q")

        # SW steps across low in the rail and SWB high, each to its lead of the first pair
        first = self.row(0)[0]
        self.steps = {"SW": self.vdd.y1 + HALF_PAD, "SWB": self.vdd.y2 - HALF_PAD}
        self.leads = {}
        for net in ("SW", "SWB"):
            column = self.xd.port(net)
            start = (snap_down(column.cx), snap_down(column.y2 - VIA // 2 - WIDE))
            self.via(*start, net)
            self.leads[net] = snap_down(first.port(net).cx)
            self.wire([start, (start[0], self.steps[net]), (self.leads[net], self.steps[net])], net)

    # switch pairs

    def switch_routes(self):
        router = self.router
        rows = [index for index in (0, 1) if self.row(index)]

        # SWB along each row's pads, and SW on a line between the rows
        joins = []
        for index in rows:
            pads = [placed.port("SWB") for placed in self.row(index)]
            middle = pads[0].cy
            joins.append(router.draw("met1", Box(min(pad.x1 for pad in pads), middle - self.join_height // 2,
                                                 max(pad.x2 for pad in pads), middle + self.join_height // 2), "SWB"))
        pads = [placed.port("SW") for _, _, placed in self.switches]
        x_sw, x_swb = self.leads["SW"], self.leads["SWB"]
        reach = VIA // 2 + WIDE
        line = router.draw("met1", Box(min([pad.x1 for pad in pads] + [x_sw - reach]), self.sw_y - LINE // 2,
                                       max([pad.x2 for pad in pads] + [x_sw + reach]), self.sw_y + LINE // 2), "SW")
        for pad in pads:
            router.draw("met1", Box(pad.x1, min(pad.y1, line.y1), pad.x2, max(pad.y2, line.y2)), "SW")
        self.via(x_sw, self.sw_y, "SW", m1=ON_HORIZONTAL)
        self.wire([(x_sw, self.steps["SW"]), (x_sw, self.sw_y)], "SW")
        stops = [snap_down(join.cy) for join in joins]
        for y in stops:
            self.via(x_swb, y, "SWB", m1=ON_HORIZONTAL)
        self.wire([(x_swb, self.steps["SWB"]), (x_swb, stops[-1])], "SWB")

        # drain columns up to the lines
        lines = {}
        for net, y in (("IOUTB", self.ioutb_y), ("IOUT", self.iout_y)):
            lines[net] = router.draw("met1", Box(0, y - LINE // 2, self.width, y + LINE // 2), net)
            self.builder.port(net, "met1", lines[net])
        x_columns = []
        for column in sorted({column for _, column, _ in self.switches}):
            stack = [placed for _, c, placed in self.switches if c == column]
            for net in ("IOUT", "X", "IOUTB"):
                x = snap_down(stack[0].port(net).cx)
                stops = [snap_down(placed.port(net).cy) for placed in stack]
                for y in stops:
                    self.via(x, y, net)
                if net == "X":
                    x_columns.append(x)
                    self.wire([(x, stops[0]), (x, self.iout_y)], net)
                else:
                    self.via(x, lines[net].cy, net, m1=ON_HORIZONTAL)
                    self.wire([(x, stops[0]), (x, lines[net].cy)], net)

        # X across the top for the fan-out to land on
        half = WIRE // 2
        low, high = min(x_columns) - half, max(x_columns) + half
        if high - low < PIN_DEPTH:
            low, high = (low + high) // 2 - PIN_DEPTH // 2, (low + high) // 2 + PIN_DEPTH // 2
        self.builder.port("X", "met2", router.draw("met2", Box(low, self.iout_y - half, high, self.iout_y + half), "X"))

        # the upper row's rail joins the lower one in the place that a second SW lead would take
        if self.vdd_top is not None:
            second = [placed for row, column, placed in self.switches if (row, column) == (0, 1)][0]
            x = snap_down(second.port("SW").cx)
            low_y, high_y = snap_down(second.tap("VDD").cy), snap_down(self.vdd_top.cy)
            self.via(x, low_y, "VDD", m1=ON_HORIZONTAL)
            self.via(x, high_y, "VDD", m1=ON_HORIZONTAL)
            self.wire([(x, low_y), (x, high_y)], "VDD")

    # inputs

    def input_routes(self):
        """The gate's inputs and CLK down to pads at the bottom edge, or a tied input to its rail."""
        bottom = HALF_SPACE + WIRE // 2
        pads = []
        for name in ("A", "C", "B"):
            pad = self.xg.port(name)
            start = (snap_down(pad.cx), snap_down(pad.cy))
            net = self.inputs[name]
            self.via(*start, net)
            if net in ("VDD", "VSS"):
                rail = self.vdd_gate if net == "VDD" else self.vss
                _, column = self.drop(start, snap_down(rail.cy), net, landing=ON_VERTICAL)
                self.via(column, snap_down(rail.cy), net, m1=ON_HORIZONTAL)
            else:
                wires, _ = self.drop(start, bottom, net)
                pads.append((net, wires[-1]))

        clock = self.xl.port("CLK")
        start = (snap_down(clock.cx), snap_down(clock.cy))
        self.via(*start, "CLK")
        wires, _ = self.drop(start, bottom, "CLK")
        pads.append(("CLK", wires[-1]))

        for net, wire in pads:
            self.builder.port(net, "met2", Box(wire.x1, HALF_SPACE, wire.x2, HALF_SPACE + PIN_DEPTH))
