"""The design record that the netlist and layout generators read."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from necma import grid, kit, records

MIN_W_UM = 0.42
MIN_L_UM = 0.15
BITS = range(4, 9)
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LEAF_CELLS = ("unit_source", "dummy", "bias_diode", "switch_pair", "driver")
SEGMENTED_CELLS = ("cluster", "ao21", "latch", "slot", "slot_b1", "slot_b0", "thermometer")
SEGMENTED_TABLES = ("gate", "latch", "unary", "order")

# leaf cells are named BLOCK_LEAF, and a bit whose unit differs from the unit source gets
# BLOCK_unit_source_bK (BLOCK_unit_source_ref for the reference)
BLOCK_LEAF = re.compile(r"(?:(?P<block>[a-z][a-z0-9_]*)_)?(?P<leaf>%s|unit_source_(?:b[0-9]+|ref))"
                        % "|".join(LEAF_CELLS + SEGMENTED_CELLS), re.IGNORECASE)


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Bit:
    index: int
    units: int
    unit: Device


@dataclass(frozen=True)
class Unary:
    cells: int
    units: int
    unit: Device


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    bits: int
    unit_current_a: float
    vdd_v: float
    unit_source: Device
    dummy: Device
    bias_diode: Device
    switch_pair: Device
    driver_nfet: Device
    driver_pfet: Device
    bit: tuple
    reference: Bit
    source: str
    unary_bits: int = 0
    unary: Unary | None = None
    gate_nfet: Device | None = None
    gate_pfet: Device | None = None
    latch_nfet: Device | None = None
    latch_pfet: Device | None = None
    order: tuple | None = None

    @property
    def binary_bits(self):
        return self.bits - self.unary_bits


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: {key} = {value!r} must be positive")
    return float(value)


def _on_grid(value_um, key, where):
    value_nm = value_um * 1000
    if abs(value_nm - round(value_nm)) > 1e-6 or round(value_nm) % kit.GRID_NM:
        raise DesignError(f"{where}: {key} = {value_um} um is off the {kit.GRID_NM} nm grid")


def _device(table, where, w_key="w_um", l_key="l_um"):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    w = _number(table, w_key, where)
    l = _number(table, l_key, where)
    _on_grid(w, w_key, where)
    _on_grid(l, l_key, where)
    if w < MIN_W_UM or l < MIN_L_UM:
        raise DesignError(f"{where}: W/L {w}/{l} um is below the 01v8 minimum {MIN_W_UM}/{MIN_L_UM} um")
    return Device(w, l)


def _table(data, key, where):
    if key not in data:
        raise DesignError(f"{where}: missing table [{key}]")
    return data[key]


def _refuse(where, text):
    raise DesignError(f"{where}: {text}" if where else text)


def check_name(name, where=None):
    """The name of a block, which is also its subcircuit, its GDS cell and its file.

    A leaf name, or any name that ends in an underscore and a leaf name, is refused in upper or
    lower case. The second kind is a leaf cell of another block (dac6_dummy is the dummy of dac6),
    and the two would clash in one chip.
    """
    if not isinstance(name, str) or not NAME.fullmatch(name):
        _refuse(where, f"name {name!r} is refused, because a name must begin with a letter and hold only "
                       "letters, digits and underscores")

    # spice names are case blind, so a block called Dac6_Driver would redefine dac6's driver
    clash = BLOCK_LEAF.fullmatch(name)
    if clash:
        leaf = clash["leaf"].lower()
        what = f"the {leaf} cell of a block called {clash['block']}" if clash["block"] else f"the leaf name {leaf}"
        _refuse(where, f"name {name!r} is refused, because it is {what}")
    return name


def check_bits(bits, where=None):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits not in BITS:
        _refuse(where, f"bits = {bits!r} is refused, because the generator serves {BITS[0]} to {BITS[-1]} bits")
    return bits


def check_unary_bits(unary_bits, bits, where=None):
    """0 for a binary record; an even count below bits, so that the unary cells fill a square grid."""
    if isinstance(unary_bits, bool) or not isinstance(unary_bits, int) \
            or not (unary_bits == 0 or (2 <= unary_bits < bits and unary_bits % 2 == 0)):
        _refuse(where, f"unary_bits = {unary_bits!r} is refused, because a segmented record of {bits} bits takes "
                       f"an even number of unary bits from 2 to {bits - 1}, and a binary record 0")
    return unary_bits


def check_order(rows, unary_bits, where=None):
    """The decode table: every place of the 2^(u/2) square grid numbered once from 1 to 2^u."""
    label = f"{where}: decode table" if where else "decode table"
    side = 2 ** (unary_bits // 2)
    if not isinstance(rows, list) or len(rows) != side:
        found = f"{len(rows)} rows" if isinstance(rows, list) else repr(rows)
        raise DesignError(f"{label}: expected {side} rows of {side} places, found {found}")
    for index, row in enumerate(rows, start=1):
        if not isinstance(row, list) or len(row) != side:
            found = f"{len(row)} places" if isinstance(row, list) else repr(row)
            raise DesignError(f"{label}: row {index} holds {found}, expected {side}")
        for column, value in enumerate(row, start=1):
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{label}: {value!r} at row {index} column {column} is not a whole number")
    try:
        checked = grid.check_grid(rows, label)
    except grid.OrderError as error:
        raise DesignError(str(error)) from None
    return tuple(tuple(int(value) for value in row) for row in checked)


def _segmented(data, where, bits, unary_bits):
    """The tables that only a segmented record holds."""
    binary_bits = bits - unary_bits
    unary = _table(data, "unary", where)
    if not isinstance(unary, dict):
        raise DesignError(f"{where}: [unary] must be a table")
    cells, units = 2 ** unary_bits - 1, 2 ** binary_bits
    for key, expected in (("cells", cells), ("units", units)):
        if unary.get(key) != expected:
            raise DesignError(f"{where}: unary {key} = {unary.get(key)!r}, expected {expected}")
    gate = _table(data, "gate", where)
    latch = _table(data, "latch", where)
    for key, table in (("gate", gate), ("latch", latch)):
        if not isinstance(table, dict):
            raise DesignError(f"{where}: [{key}] must be a table")
    decode = _table(data, "order", where)
    if not isinstance(decode, dict):
        raise DesignError(f"{where}: [order] must be a table")
    if not isinstance(decode.get("source"), str) or not decode["source"].strip():
        raise DesignError(f"{where}: decode table: [order] has no source")
    if "rows" not in decode:
        raise DesignError(f"{where}: decode table: [order] has no rows")
    return {
        "unary": Unary(cells, units, _device(unary, f"{where}: unary", "unit_w_um", "unit_l_um")),
        "gate_nfet": _device(gate, f"{where}: gate", "nfet_w_um", "nfet_l_um"),
        "gate_pfet": _device(gate, f"{where}: gate", "pfet_w_um", "pfet_l_um"),
        "latch_nfet": _device(latch, f"{where}: latch", "nfet_w_um", "nfet_l_um"),
        "latch_pfet": _device(latch, f"{where}: latch", "pfet_w_um", "pfet_l_um"),
        "order": check_order(decode["rows"], unary_bits, where),
    }


def parse(data, source="<record>"):
    where = source
    if "name" not in data:
        raise DesignError(f"{where}: missing name")
    check_name(data["name"], where)
    kit_name = data.get("kit", kit.DEFAULT_KIT)
    try:
        kit.check_kit(kit_name)
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    bits = check_bits(data.get("bits"), where)
    unary_bits = check_unary_bits(data.get("unary_bits", 0), bits, where)
    if unary_bits:
        segmented = _segmented(data, where, bits, unary_bits)
    else:
        segmented = {}
        stray = [key for key in SEGMENTED_TABLES if key in data]
        if stray:
            raise DesignError(f"{where}: [{stray[0]}] belongs to a segmented record, and unary_bits is 0")
    binary_bits = bits - unary_bits
    unit_current = _number(data, "unit_current_a", where)
    vdd = _number(data, "vdd_v", where)

    driver = _table(data, "driver", where)
    if not isinstance(driver, dict):
        raise DesignError(f"{where}: [driver] must be a table")

    bit_tables = data.get("bit")
    if not isinstance(bit_tables, list) or len(bit_tables) != binary_bits:
        raise DesignError(f"{where}: expected {binary_bits} [[bit]] tables, found {len(bit_tables or [])}")
    bit_records = []
    for position, table in enumerate(bit_tables):
        label = f"{where}: bit {position}"
        if not isinstance(table, dict):
            raise DesignError(f"{label}: expected a table")
        if table.get("index") != position:
            raise DesignError(f"{label}: index = {table.get('index')!r}, expected {position}")
        if table.get("units") != 2 ** position:
            raise DesignError(f"{label}: units = {table.get('units')!r}, expected {2 ** position}")
        unit = _device(table, label, "unit_w_um", "unit_l_um")
        bit_records.append(Bit(position, 2 ** position, unit))

    reference = _table(data, "reference", where)
    if not isinstance(reference, dict) or reference.get("units") != 1:
        raise DesignError(f"{where}: [reference] must hold units = 1")
    reference_bit = Bit(-1, 1, _device(reference, f"{where}: reference", "unit_w_um", "unit_l_um"))

    return Design(
        name=data["name"],
        kit=kit_name,
        bits=bits,
        unit_current_a=unit_current,
        vdd_v=vdd,
        unit_source=_device(_table(data, "unit_source", where), f"{where}: unit_source"),
        dummy=_device(_table(data, "dummy", where), f"{where}: dummy"),
        bias_diode=_device(_table(data, "bias_diode", where), f"{where}: bias_diode"),
        switch_pair=_device(_table(data, "switch_pair", where), f"{where}: switch_pair"),
        driver_nfet=_device(driver, f"{where}: driver", "nfet_w_um", "nfet_l_um"),
        driver_pfet=_device(driver, f"{where}: driver", "pfet_w_um", "pfet_l_um"),
        bit=tuple(bit_records),
        reference=reference_bit,
        source=source,
        unary_bits=unary_bits,
        **segmented,
    )


def load(path):
    return parse(records.read_toml(path, "design record", DesignError), str(path))


@dataclass(frozen=True)
class Decode:
    rows: tuple
    source: str


def load_order(path, unary_bits):
    """The decode table of a segmented record from the switching order that necma order writes."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"decode table {path} not found (necma order writes it)")
    data = records.read_toml(path, "decode table", DesignError)
    table = data.get("switching_order")
    if not isinstance(table, dict):
        raise DesignError(f"decode table {path} holds no [switching_order] table")
    if "rows" not in table:
        raise DesignError(f"decode table {path}: [switching_order] has no rows")
    rows = check_order(table["rows"], unary_bits, str(path))
    found = [text.format(table[key]) for key, text in (("seed", "search seed {}"), ("steps", "{} steps"))
             if key in table]
    return Decode(rows, ", ".join(["necma order"] + found))
