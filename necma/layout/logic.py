"""Logic cells of a segmented block: the decode gate, the latch and the slots that drive the switches."""

from necma.kit import rule_nm
from necma.layout import cells, devices
from necma.layout.geometry import Box, CellBuilder, LayoutError, nm, snap_down, snap_up

LICON = devices.LICON
MCON = devices.MCON
CONTACT_GAP = devices.GATE_CONTACT_GAP
SEGMENT_GAP = rule_nm("difftap.3")
ENDCAP = rule_nm("poly.8")
POLY_WIDTH = rule_nm("poly.1a")
POLY_X = rule_nm("licon.8")
POLY_Y = rule_nm("licon.8a")
LI_X = rule_nm("li.5")
LI_Y = 40
STRIP = MCON + 2 * rule_nm("m1.4")
# port pads take a via1 from met2 without growing
PAD_W = max(MCON + 2 * rule_nm("m1.5"), devices.VIA + 2 * rule_nm("via.4a"))
PAD_H = devices.VIA + 2 * rule_nm("via1.5a")
# one routing level holds a poly pad, an li wire and a met1 pad clear of the next level's
LEVEL_PITCH = snap_up(max(LICON + 2 * POLY_Y + rule_nm("poly.2"),
                          LICON + 2 * LI_Y + rule_nm("li.3"),
                          PAD_H + rule_nm("m1.2")))


def _size(device, cell, role):
    if device is None:
        raise LayoutError(f"{cell}: the design gives no {role} size")
    w, l = nm(device.w_um), nm(device.l_um)
    if w < devices.MIN_W or l < devices.MIN_L:
        raise LayoutError(f"{cell}: {role} W/L {device.w_um}/{device.l_um} um is below the 01v8 minimum "
                          f"{devices.MIN_W / 1000}/{devices.MIN_L / 1000} um")
    return w, l


class Rows:
    """An nfet row at the bottom and a pfet row above it on common gate columns, with routing levels between."""

    def __init__(self, builder, nfet, pfet, segments, levels, role):
        self.builder = builder
        self.shapes = {}
        self.draw = devices.Recorder(builder, self.shapes)
        name = builder.cell.name
        self.size = {"nfet": _size(nfet, name, f"{role} nfet"), "pfet": _size(pfet, name, f"{role} pfet")}
        self.length = max(size[1] for size in self.size.values())
        self.contacts = []
        self.longer = {}

        # columns of every segment, left to right
        self.gate_x, self.column_x, self.segments = [], [], []
        x = 0
        for count in segments:
            start = x
            self.column_x.append(x + rule_nm("licon.5"))
            x += devices.END_SD
            for index in range(count):
                self.gate_x.append(x)
                x += self.length
                self.column_x.append(x + rule_nm("licon.11"))
                if index < count - 1:
                    x += devices.MID_SD
            x += devices.END_SD
            self.segments.append((start, x))
            x += SEGMENT_GAP

        # heights
        wn, wp = self.size["nfet"][0], self.size["pfet"][0]
        self.y = {"nfet": 0}
        self.level_y = [wn + CONTACT_GAP + index * LEVEL_PITCH for index in range(levels)]
        self.y["pfet"] = self.level_y[-1] + LICON + CONTACT_GAP
        self.diff = {kind: Box(self.segments[0][0], self.y[kind], self.segments[-1][1], self.y[kind] + size[0])
                     for kind, size in self.size.items()}

    def centre(self, gate):
        return snap_down(self.gate_x[gate] + self.length // 2)

    def column_centre(self, column):
        return self.column_x[column] + LICON // 2

    def row(self, kind, nets, metal):
        """Diffusion, contacts and li of one row; the columns in metal get met1 too."""
        if len(nets) != len(self.column_x):
            raise LayoutError(f"{self.builder.cell.name}: {len(nets)} nets for {len(self.column_x)} columns")
        w = self.size[kind][0]
        y = self.y[kind]
        for x1, x2 in self.segments:
            self.draw.rect("diff", Box(x1, y, x2, y + w))
        columns = []
        for index, net in enumerate(nets):
            if net is None:
                columns.append(None)
                continue
            x = self.column_x[index]
            region = Box(x, y, x + LICON, y + w)
            span, _ = self.draw.cuts("licon", region, LICON, devices.LICON_SPACE, margin_y=rule_nm("licon.5c"))
            li = devices.li_strip(self.draw, span, floor=region)
            # met1 stays on the diffusion, so that a pad on the nearest level keeps its spacing at any width
            m1 = devices.mcon_column(self.draw, li, low=y, high=y + w) if index in metal else None
            columns.append({"net": net, "li": li, "met1": m1})
        return columns

    def gate(self, index, kind=None, y1=None, y2=None):
        """Poly of one gate across both rows, or of one row's half from y1 up or from y2 down."""
        low = self.y["nfet"] - ENDCAP
        high = self.y["pfet"] + self.size["pfet"][0] + ENDCAP
        if kind is None:
            if self.size["nfet"][1] == self.size["pfet"][1]:
                return [self._poly(index, "nfet", low, high)]
            # gates of two lengths meet halfway between the rows
            middle = snap_down((self.diff["nfet"].y2 + self.diff["pfet"].y1) // 2)
            halves = [self._poly(index, "nfet", low, middle + POLY_WIDTH), self._poly(index, "pfet", middle, high)]
            self.longer[index] = max(halves, key=lambda box: box.width)
            return halves
        if kind == "nfet":
            return [self._poly(index, kind, low, y2)]
        return [self._poly(index, kind, y1, high)]

    def _poly(self, index, kind, y1, y2):
        l = self.size[kind][1]
        x1 = self.gate_x[index] + snap_down((self.length - l) // 2)
        return self.draw.rect("poly", Box(x1, y1, x1 + l, y2))

    def footprint(self, gate):
        return self.gate_x[gate], self.gate_x[gate] + self.length

    def contact(self, gate, level):
        """Poly pad, licon and li pad on one gate at one level; returns the li pad and the poly pad."""
        y = self.level_y[level]
        x1 = snap_down(self.centre(gate) - LICON // 2)
        cut = self.draw.rect("licon", Box(x1, y, x1 + LICON, y + LICON))
        self.contacts.append(cut)
        left, right = self.footprint(gate)
        pad = self.draw.rect("poly", Box(min(cut.x1 - POLY_X, left), cut.y1 - POLY_Y,
                                         max(cut.x2 + POLY_X, right), cut.y2 + POLY_Y))
        self._close_notch(gate, pad)
        li = self.draw.rect("li", Box(cut.x1 - LI_X, cut.y1 - LI_Y, cut.x2 + LI_X, cut.y2 + LI_Y))
        return li, pad

    def bar(self, first, last, level):
        """A poly bar across gates first to last at one level, narrower than a pad."""
        y = self.level_y[level] + LICON // 2
        half = POLY_WIDTH // 2
        box = Box(self.gate_x[first], snap_down(y - half), self.gate_x[last] + self.length, snap_down(y - half) + POLY_WIDTH)
        for gate in range(first, last + 1):
            self._close_notch(gate, box)
        return self.draw.rect("poly", box)

    def _close_notch(self, gate, box):
        """Fill the poly between box and the longer half of a gate of two lengths where the gap is below poly.2."""
        longer = self.longer.get(gate)
        if longer is None:
            return
        if box.y2 < longer.y1:
            gap = Box(longer.x1, box.y2, longer.x2, longer.y1)
        elif longer.y2 < box.y1:
            gap = Box(longer.x1, longer.y2, longer.x2, box.y1)
        else:
            return
        if gap.height < rule_nm("poly.2"):
            self.draw.rect("poly", gap)

    def mcon(self, x, level):
        """An mcon centred on x over the li of one level; returns the cut."""
        y = self.level_y[level]
        x1 = snap_down(x - MCON // 2)
        cut = self.draw.rect("mcon", Box(x1, y, x1 + MCON, y + MCON))
        self.draw.rect("li", Box(x1, y - LI_Y, x1 + MCON, y + MCON + LI_Y))
        return cut

    def wire(self, x1, x2, level):
        """li along one level."""
        y = self.level_y[level]
        return self.draw.rect("li", Box(min(x1, x2), y - LI_Y, max(x1, x2), y + LICON + LI_Y))

    def pad(self, cut):
        x = cut.x1 + MCON // 2
        y = cut.y1 + MCON // 2
        return self.draw.rect("met1", Box(x - PAD_W // 2, y - PAD_H // 2, x + PAD_W // 2, y + PAD_H // 2))

    def vertical(self, lower, upper):
        """met1 from an nfet column up to the pfet column above it."""
        low, high = lower["met1"], upper["met1"]
        return self.draw.rect("met1", Box(low.x1, low.y1, low.x2, high.y2))

    def rails(self, vss, vdd):
        """Taps with their met1 rails below and above the rows, li stems to them, implants and the n-well."""
        builder = self.builder
        extent = {}
        for layer in ("poly", "li", "met1"):
            boxes = self.shapes[layer]
            extent[layer] = Box(min(box.x1 for box in boxes), min(box.y1 for box in boxes),
                                max(box.x2 for box in boxes), max(box.y2 for box in boxes))
        ndiff, pdiff = self.diff["nfet"], self.diff["pfet"]
        below = snap_down(min(ndiff.y1 - cells.TAP_GAP, extent["poly"].y1 - rule_nm("poly.5"),
                              extent["li"].y1 - rule_nm("li.3"), extent["met1"].y1 - rule_nm("m1.2")))
        above = snap_up(max(pdiff.y2 + cells.TAP_GAP, extent["poly"].y2 + rule_nm("poly.5"),
                            extent["li"].y2 + rule_nm("li.3"), extent["met1"].y2 + rule_nm("m1.2")))
        rails = {}
        for net, kind, box, columns in (("VSS", "p", Box(ndiff.x1, below - cells.TAP_HEIGHT, ndiff.x2, below), vss),
                                        ("VDD", "n", Box(pdiff.x1, above, pdiff.x2, above + cells.TAP_HEIGHT), vdd)):
            tap = devices.tap(builder, kind, box)
            # li and met1 the whole length of the tap, so that stems and neighbours land anywhere on it
            li = builder.rect("li", Box(box.x1, tap["li"].y1, box.x2, tap["li"].y2))
            rails[net] = builder.rect("met1", Box(box.x1, tap["met1"].y1, box.x2, tap["met1"].y2))
            for column in columns:
                strip = column["li"]
                builder.rect("li", Box(strip.x1, min(strip.y1, li.y1), strip.x2, max(strip.y2, li.y2)))
            rails[f"{net}_tap"] = box

        builder.rect("nsdm", ndiff.grown(rule_nm("n/psdm.5a")))
        builder.rect("psdm", pdiff.grown(rule_nm("n/psdm.5a")))
        builder.rect("nwell", pdiff.union(rails["VDD_tap"]).grown(cells.WELL))
        if self.contacts:
            band = self.contacts[0]
            for cut in self.contacts[1:]:
                band = band.union(cut)
            builder.rect("npc", band.grown(rule_nm("licon.15")))
        return rails


def ao21(layout, design):
    """Y = (A and B) or C, an AOI21 into YB and an inverter."""
    builder = CellBuilder(layout, cells.cell_name(design.name, "ao21"))
    rows = Rows(builder, design.gate_nfet, design.gate_pfet, segments=(3, 1), levels=2, role="gate")

    # gates A B C, then the inverter on YB
    n = rows.row("nfet", ["YB", None, "VSS", "YB", "VSS", "Y"], metal={0, 3, 5})
    p = rows.row("pfet", ["m", "VDD", "m", "YB", "VDD", "Y"], metal={0, 2, 3, 5})
    for gate in range(4):
        rows.gate(gate)

    # drains
    low = n[0]["met1"]
    builder.rect("met1", Box(low.x1, low.y1, n[3]["met1"].x2, low.y1 + STRIP))
    high = p[0]["met1"]
    builder.rect("met1", Box(high.x1, high.y2 - STRIP, p[2]["met1"].x2, high.y2))
    rows.vertical(n[3], p[3])
    output = rows.vertical(n[5], p[5])

    # inputs; C's pad stands over the VSS column, clear of YB
    pads = {}
    for name, gate, level in (("A", 0, 0), ("B", 1, 1)):
        rows.contact(gate, level)
        pads[name] = rows.pad(rows.mcon(rows.centre(gate), level))
    li, _ = rows.contact(2, 0)
    cut = rows.mcon(rows.column_centre(2), 0)
    rows.wire(cut.x1, li.x2, 0)
    pads["C"] = rows.pad(cut)
    li, _ = rows.contact(3, 1)
    cut = rows.mcon(rows.column_centre(3), 1)
    rows.wire(cut.x1, li.x2, 1)

    rails = rows.rails(vss=[n[2], n[4]], vdd=[p[1], p[4]])
    builder.port("VDD", "met1", rails["VDD"])
    builder.port("VSS", "met1", rails["VSS"])
    for name in ("A", "B", "C"):
        builder.port(name, "met1", pads[name])
    builder.port("Y", "met1", output)
    return builder


def latch(layout, design):
    """Q follows D while CLK is high and holds while CLK is low."""
    builder = CellBuilder(layout, cells.cell_name(design.name, "latch"))
    rows = Rows(builder, design.latch_nfet, design.latch_pfet, segments=(2, 4), levels=4, role="latch")

    # output and forward inverters, then the clock inverter, the feedback and the transmission gate
    # the feedback's clocked pair stands next to the rail, so that its pfet gate lies beside the clock gate
    n = rows.row("nfet", ["Q", "VSS", "P", "CKB", "VSS", None, "N", "D"], metal={0, 2, 3, 6, 7})
    p = rows.row("pfet", ["Q", "VDD", "P", "CKB", "VDD", None, "N", "D"], metal={0, 2, 3, 6, 7})
    for gate in (0, 1, 2, 4):
        rows.gate(gate)
    verticals = {column: rows.vertical(n[column], p[column]) for column in (0, 2, 3, 6, 7)}

    # clocked feedback halves, the pfet on CLK through a poly bar from the clock gate and the nfet on CKB
    bar = rows.bar(2, 3, 2)
    rows.gate(3, "pfet", y1=bar.y1)
    _, pad = rows.contact(3, 1)
    rows.gate(3, "nfet", y2=pad.y2)

    # transmission gate halves
    clock, pad = rows.contact(5, 0)
    rows.gate(5, "nfet", y2=pad.y2)
    inverse, pad = rows.contact(5, 1)
    rows.gate(5, "pfet", y1=pad.y1)

    # CLK
    inverter, _ = rows.contact(2, 0)
    clock_pad = rows.pad(rows.mcon(rows.column_centre(4), 0))
    rows.wire(inverter.x1, clock.x2, 0)

    # CKB
    cut = rows.mcon(rows.column_centre(3), 1)
    rows.wire(cut.x1, inverse.x2, 1)

    # P to the output and feedback gates
    first, _ = rows.contact(0, 2)
    last, _ = rows.contact(4, 2)
    rows.mcon(rows.column_centre(2), 2)
    rows.wire(first.x1, last.x2, 2)

    # N to the forward gate
    forward, _ = rows.contact(1, 3)
    cut = rows.mcon(rows.column_centre(6), 3)
    rows.wire(forward.x1, cut.x2, 3)

    # D pad on its column, kept inside the cell
    edge = verticals[7].x2
    y = rows.level_y[1] + MCON // 2
    data_pad = builder.rect("met1", Box(edge - PAD_W, y - PAD_H // 2, edge, y + PAD_H // 2))

    rails = rows.rails(vss=[n[1], n[4]], vdd=[p[1], p[4]])
    builder.port("VDD", "met1", rails["VDD"])
    builder.port("VSS", "met1", rails["VSS"])
    builder.port("D", "met1", data_pad)
    builder.port("CLK", "met1", clock_pad)
    builder.port("Q", "met1", verticals[0])
    return builder
