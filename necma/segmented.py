"""Schematic SPICE of the cells of a segmented block, written from the design record alone."""

from pathlib import Path

from necma import netlist
from necma.layout import cells
from necma.netlist import NFET, PFET

ROW_BITS = ("D7", "D6", "D5")
COLUMN_BITS = ("D4", "D3", "D2")

PORTS = {
    "unit_source": netlist.PORTS["unit_source"],
    "dummy": netlist.PORTS["dummy"],
    "bias_diode": netlist.PORTS["bias_diode"],
    "switch_pair": netlist.PORTS["switch_pair"],
    "driver": netlist.PORTS["driver"],
    "cluster": ["VDD", "IBIAS", "XA", "XB"],
    "ao21": ["VDD", "VSS", "A", "B", "C", "Y"],
    "latch": ["VDD", "VSS", "D", "CLK", "Q"],
    "slot": ["VDD", "VSS", "A", "B", "C", "CLK", "X", "IOUT", "IOUTB"],
    "slot_b1": ["VDD", "VSS", "D", "CLK", "X", "IOUT", "IOUTB"],
    "slot_b0": ["VDD", "VSS", "D", "CLK", "X", "IOUT", "IOUTB"],
    "thermometer": ["VDD", "VSS", "I0", "I1", "I2"] + [f"T{index}" for index in range(1, 8)],
}

# ao21 instances of the thermometer decoder as (name, A, B, C, Y)
THERMOMETER = (
    ("XS", "I1", "VDD", "I0", "S"),
    ("XT1", "I0", "VDD", "T2", "T1"),
    ("XT2", "I1", "VDD", "I2", "T2"),
    ("XT3", "I1", "I0", "I2", "T3"),
    ("XT4", "I2", "VDD", "VSS", "T4"),
    ("XT5", "I2", "S", "VSS", "T5"),
    ("XT6", "I2", "I1", "VSS", "T6"),
    ("XT7", "T6", "I0", "VSS", "T7"),
)


def _n(name, drain, gate, source, device):
    return netlist._device(name, drain, gate, source, "VSS", NFET, device)


def _p(name, drain, gate, source, device):
    return netlist._device(name, drain, gate, source, "VDD", PFET, device)


def _name(design, leaf):
    return cells.cell_name(design.name, leaf)


def cluster(design):
    unit = _name(design, "unit_source")
    return [f"XU{index} VDD IBIAS {drain} {unit}" for index, drain in enumerate(("XA", "XA", "XB", "XB"))]


def ao21(design):
    n, p = design.gate_nfet, design.gate_pfet
    return [
        _n("MN1", "YB", "A", "n1", n), _n("MN2", "n1", "B", "VSS", n), _n("MN3", "YB", "C", "VSS", n),
        _p("MP1", "m", "A", "VDD", p), _p("MP2", "m", "B", "VDD", p), _p("MP3", "YB", "C", "m", p),
        _n("MN4", "Y", "YB", "VSS", n), _p("MP4", "Y", "YB", "VDD", p),
    ]


def latch(design):
    n, p = design.latch_nfet, design.latch_pfet
    return [
        _n("MN1", "CKB", "CLK", "VSS", n), _p("MP1", "CKB", "CLK", "VDD", p),
        _n("MN2", "N", "CLK", "D", n), _p("MP2", "N", "CKB", "D", p),
        _n("MN3", "P", "N", "VSS", n), _p("MP3", "P", "N", "VDD", p),
        # the feedback's clocked pair is next to the rails, in the order the layout draws it
        _n("MN4", "N", "P", "f1", n), _n("MN5", "f1", "CKB", "VSS", n),
        _p("MP4", "N", "P", "f2", p), _p("MP5", "f2", "CLK", "VDD", p),
        _n("MN6", "Q", "P", "VSS", n), _p("MP6", "Q", "P", "VDD", p),
    ]


def _slot(design, inputs, pairs):
    a, b, c = inputs
    gate, store, driver, switch = (_name(design, leaf) for leaf in ("ao21", "latch", "driver", "switch_pair"))
    lines = [f"XG VDD VSS {a} {b} {c} G {gate}", f"XL VDD VSS G CLK Q {store}", f"XD VDD VSS Q SW SWB {driver}"]
    lines += [f"XS{index} VDD X SW SWB IOUT IOUTB {switch}" for index in range(pairs)]
    return lines


def slot(design):
    return _slot(design, ("A", "B", "C"), 2 ** binary_bits(design))


def slot_b1(design):
    return _slot(design, ("D", "VDD", "VSS"), 2)


def slot_b0(design):
    return _slot(design, ("D", "VDD", "VSS"), 1)


def thermometer(design):
    gate = _name(design, "ao21")
    return [f"{name} VDD VSS {a} {b} {c} {y} {gate}" for name, a, b, c, y in THERMOMETER]


WRITERS = {
    "unit_source": netlist.unit_source,
    "dummy": netlist.dummy,
    "bias_diode": netlist.bias_diode,
    "switch_pair": netlist.switch_pair,
    "driver": netlist.driver,
    "cluster": cluster,
    "ao21": ao21,
    "latch": latch,
    "slot": slot,
    "slot_b1": slot_b1,
    "slot_b0": slot_b0,
    "thermometer": thermometer,
}

CHILDREN = {
    "cluster": ("unit_source",),
    "slot": ("ao21", "latch", "driver", "switch_pair"),
    "slot_b1": ("ao21", "latch", "driver", "switch_pair"),
    "slot_b0": ("ao21", "latch", "driver", "switch_pair"),
    "thermometer": ("ao21",),
}

LEAVES = tuple(WRITERS)


def binary_bits(design):
    return design.bits - design.unary_bits


def subcircuit(leaf, design):
    lines = [f".subckt {_name(design, leaf)} {' '.join(PORTS[leaf])}"]
    lines += WRITERS[leaf](design)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def text(leaf, design):
    """A cell's subcircuit after those of the cells it places, so that the file stands alone."""
    return "".join(subcircuit(child, design) for child in CHILDREN.get(leaf, ())) + subcircuit(leaf, design)


def write(leaf, design, folder):
    cell = _name(design, leaf)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} of {design.name}, written by necma.segmented from {design.source}\n"
                    + text(leaf, design))
    return path


# decoding

def row_line(index):
    """R(j): the upper three data bits, as a number, are j or more; R(0) is always high and R(8) never."""
    if index <= 0:
        return "VDD"
    if index >= 8:
        return "VSS"
    return f"R{index}"


def column_line(index):
    return "VDD" if index <= 0 else f"C{index}"


def slot_inputs(cell):
    """The A, B and C lines of the decode gate of unary cell m = 8a + b: R(a+1) or (R(a) and C(b))."""
    if not 1 <= cell <= 63:
        raise ValueError(f"unary cell {cell} is outside 1 to 63")
    row, column = divmod(cell, 8)
    return row_line(row), column_line(column), row_line(row + 1)


def decoders(design):
    """The row and column thermometer decoders on D7 to D2."""
    decoder = _name(design, "thermometer")
    rows = " ".join(f"R{index}" for index in range(1, 8))
    columns = " ".join(f"C{index}" for index in range(1, 8))
    return [f"XROWS VDD VSS {ROW_BITS[2]} {ROW_BITS[1]} {ROW_BITS[0]} {rows} {decoder}",
            f"XCOLUMNS VDD VSS {COLUMN_BITS[2]} {COLUMN_BITS[1]} {COLUMN_BITS[0]} {columns} {decoder}"]


def decode_chain(design):
    """Decoders, and the decode gate and latch of every unary cell, with latch outputs Q1 to Q63."""
    gate, store = _name(design, "ao21"), _name(design, "latch")
    ports = ["VDD", "VSS", *ROW_BITS, *COLUMN_BITS, "CLK"] + [f"Q{cell}" for cell in range(1, 64)]
    lines = [f".subckt {design.name}_decode_chain {' '.join(ports)}"] + decoders(design)
    for cell in range(1, 64):
        a, b, c = slot_inputs(cell)
        lines.append(f"XG{cell} VDD VSS {a} {b} {c} G{cell} {gate}")
        lines.append(f"XL{cell} VDD VSS G{cell} CLK Q{cell} {store}")
    lines.append(".ends")
    children = "".join(subcircuit(leaf, design) for leaf in ("ao21", "latch", "thermometer"))
    return children + "\n".join(lines) + "\n"


# the block

def top_ports(design):
    data = [f"D{index}" for index in range(design.bits)]
    return ["VDD", "VSS", "IBIAS"] + data + ["CLK", "REF", "IOUT", "IOUTB"]


def cell_net(cell):
    return f"X{cell}"


# the cluster numbered 64 by the order table: its left column is bit 1, its right column bit 0 and the reference
BINARY_CLUSTER = (("b1", 2, "D1", "slot_b1"), ("b0", 1, "D0", "slot_b0"), ("ref", 1, "REF", "slot_b0"))


def block(design):
    """The whole array from the record: every unit and dummy its own instance, a slot for every cell."""
    side = 2 ** (design.unary_bits // 2)
    dummies = (2 * side + 2) ** 2 - (2 * side) ** 2 - 1
    name = {leaf: _name(design, leaf) for leaf in LEAVES}
    lines = [f".subckt {design.name} {' '.join(top_ports(design))}", f"XDIODE VDD IBIAS {name['bias_diode']}"]
    lines += [f"XDUMMY{index} VDD {name['dummy']}" for index in range(dummies)]
    lines += decoders(design)
    for cell in range(1, 2 ** design.unary_bits):
        a, b, c = slot_inputs(cell)
        net = cell_net(cell)
        lines.append(f"XC{cell} VDD IBIAS {net} {net} {name['cluster']}")
        lines.append(f"XSL{cell} VDD VSS {a} {b} {c} CLK {net} IOUT IOUTB {name['slot']}")
    for bit, units, data, slot_kind in BINARY_CLUSTER:
        for index in range(units):
            lines.append(f"XU{bit}_{index} VDD IBIAS X_{bit} {name['unit_source']}")
        lines.append(f"XSL{bit} VDD VSS {data} CLK X_{bit} IOUT IOUTB {name[slot_kind]}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_block(design, folder):
    """The block's subcircuit after every cell subcircuit it calls, so that the file stands alone."""
    path = Path(folder) / f"{design.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {design.name}, written by necma.segmented from {design.source}\n"
                    "* every subcircuit of the block is in this file; the kit's transistors come from its "
                    "model library\n" + "".join(subcircuit(leaf, design) for leaf in LEAVES) + block(design))
    return path
