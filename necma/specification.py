"""Limits and signoff configuration of a generated block, scaled from dac6's specification."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from necma import design as design_record
from necma import measure, netlist, records
from necma.conditions import Conditions
from necma.layout.cells import cell_name, own_unit_name

TEMPLATE_LIMITS = Path("signoff/dac6.limits.toml")
# the ngspice start-up of every block's benches, copied into each generated block's signoff folder
SPICE_SETTING = Path("signoff/spice.toml")
TEMPLATE_DESIGN = Path("designs/dac6.toml")
TOP_KEYS = ("kind", "kit", "corner", "spec", "fault")
PYTHON = ".venv/bin/python"


class SpecificationError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    """dac6's locked limits and the record of the block they were written for."""
    limits_path: str
    design_path: str
    data: dict
    rows: dict
    name: str
    bits: int
    unit_current_a: float

    @property
    def full_scale_a(self):
        return (2 ** self.bits - 1) * self.unit_current_a

    @property
    def places(self):
        return 2 ** self.bits


def _row(template_rows, name, path):
    if name not in template_rows:
        raise SpecificationError(f"template limits file {path} has no row {name}")
    return template_rows[name]


def _number(row, key, path):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"template limits file {path}: row {row.get('name')} has no number {key} "
                                 f"(found {value!r})")
    return float(value)


def _condition(row, key, path):
    conditions = row.get("at")
    if not isinstance(conditions, dict) or key not in conditions:
        raise SpecificationError(f"template limits file {path}: row {row.get('name')} has no condition {key}")
    return conditions[key]


def load(limits_path=TEMPLATE_LIMITS, design_path=TEMPLATE_DESIGN):
    """The template, with every row that a rule below scales and no row that none does."""
    data = records.read_toml(limits_path, "template limits file", SpecificationError)
    try:
        record = design_record.load(design_path)
    except design_record.DesignError as error:
        raise SpecificationError(f"template design record: {error}") from None

    unknown = sorted(set(data) - set(TOP_KEYS))
    if unknown:
        raise SpecificationError(f"template limits file {limits_path} holds {', '.join(unknown)}, "
                                 "which necma.specification does not carry over")
    for key in ("kind", "kit"):
        if not isinstance(data.get(key), str):
            raise SpecificationError(f"template limits file {limits_path} has no {key}")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners or not all(isinstance(item, dict) for item in corners):
        raise SpecificationError(f"template limits file {limits_path} holds no [[corner]]")
    specs = data.get("spec")
    if not isinstance(specs, list) or not all(isinstance(item, dict) and "name" in item for item in specs):
        raise SpecificationError(f"template limits file {limits_path} holds no named [[spec]] rows")

    rows = {row["name"]: row for row in specs}
    extra = [name for name in rows if name not in RULES]
    if extra:
        raise SpecificationError(f"template limits file {limits_path}: no scaling rule for row "
                                 f"{', '.join(extra)}")
    for name in RULES:
        _row(rows, name, limits_path)
    template = Template(str(limits_path), str(design_path), data, rows, record.name, record.bits,
                        record.unit_current_a)

    # every number that a rule reads, so a garbled template fails here and not halfway through a file
    full = rows["full_scale"]
    if not _number(full, "min", limits_path) < _number(full, "max", limits_path):
        raise SpecificationError(f"template limits file {limits_path}: full_scale has min above max")
    for name in ("area", "area_goal"):
        _number(rows[name], "max", limits_path)
        if rows[name].get("figure") != f"{record.name}.area_um2":
            raise SpecificationError(f"template limits file {limits_path}: row {name} is not "
                                     f"{record.name}.area_um2")
    for name in ("settling_half", "settling_carry", "settling_fast", "self_measurement"):
        _ohms(_condition(rows[name], "rload", limits_path), limits_path)
    for key in ("cload", "tsettle"):
        _condition(rows["settling_half"], key, limits_path)
    vout = _condition(rows["self_measurement"], "vout", limits_path)
    if isinstance(vout, bool) or not isinstance(vout, (int, float)):
        raise SpecificationError(f"template limits file {limits_path}: self_measurement's vout {vout!r} is not "
                                 "one voltage")
    supplies = _condition(rows["saturation_supply"], "vdd", limits_path)
    if not isinstance(supplies, list) or not supplies:
        raise SpecificationError(f"template limits file {limits_path}: saturation_supply has no list of vdd")
    for name in ("dnl_yield", "inl_yield"):
        _number(rows[name], "min", limits_path)
        _number(rows[name], "samples", limits_path)
    return template


def _ohms(text, path):
    try:
        value = measure.spice_number(text)
    except measure.MeasureError as error:
        raise SpecificationError(f"template limits file {path}: rload {error}") from None
    if not value > 0:
        raise SpecificationError(f"template limits file {path}: rload {text!r} is not positive")
    return value


# scaling

def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def resistance(ohms):
    """A resistance of three significant digits, written as a SPICE value (15.2k)."""
    value = significant(ohms, 3)
    for scale, suffix in ((1e6, "meg"), (1e3, "k")):
        if value >= scale:
            return f"{significant(value / scale, 3):g}{suffix}"
    return f"{value:g}"


@dataclass(frozen=True)
class Scale:
    """What the rules need of a block against the template's."""
    name: str
    bits: int
    unit_current_a: float
    template: Template

    @classmethod
    def of(cls, record, template):
        return cls(record.name, record.bits, record.unit_current_a, template)

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def full_scale_a(self):
        return (self.codes - 1) * self.unit_current_a

    @property
    def current_ratio(self):
        return self.full_scale_a / self.template.full_scale_a

    @property
    def place_ratio(self):
        return self.codes / self.template.places

    def area_um2(self, row="area"):
        return significant(self.template.rows[row]["max"] * self.place_ratio)

    def rload_exact(self, text):
        return _ohms(text, self.template.limits_path) / self.current_ratio

    def rload(self, text):
        return resistance(self.rload_exact(text))


def _ua(value_a):
    return f"{significant(value_a * 1e6, 4):g} uA"


def _rload_words(scale, row):
    given = _condition(row, "rload", scale.template.limits_path)
    volts = _ohms(given, scale.template.limits_path) * scale.template.full_scale_a
    exact = scale.rload_exact(given)
    return (f"rload is {scale.template.name}'s {given} scaled so that full scale gives {volts:.3g} V "
            f"({given} x {_ua(scale.template.full_scale_a)} / {_ua(scale.full_scale_a)} = {exact:.1f} Ohm, "
            f"rounded to {scale.rload(given)})")


def _full_scale(scale, row):
    tolerance = (row["max"] - row["min"]) / (row["max"] + row["min"])
    new = dict(row)
    new["min"] = significant(row["min"] * scale.current_ratio)
    new["max"] = significant(row["max"] * scale.current_ratio)
    new["about"] = (f"current into IOUT with every bit on and the reference cell steered to IOUTB, both outputs "
                    f"held at vout ({scale.codes - 1} x {_ua(scale.unit_current_a)} = {_ua(scale.full_scale_a)} "
                    f"+/-{100 * tolerance:g}%, {scale.template.name}'s window scaled by the full-scale current)")
    return new


def _unchanged(words, reason="because its bound is in LSB"):
    def rule(scale, row):
        new = dict(row)
        new["about"] = words(scale, row) + f", as {scale.template.name}'s row {reason}"
        return new
    return rule


def _need(row):
    return f"{math.ceil(row['min'] * row['samples'] - 1e-9)} of {row['samples']}"


def _loaded(words):
    def rule(scale, row):
        new = dict(row)
        new["at"] = dict(row["at"], rload=scale.rload(row["at"]["rload"]))
        new["about"] = words(scale, row) + "; " + _rload_words(scale, row)
        return new
    return rule


def _area(words):
    def rule(scale, row):
        new = dict(row)
        new["figure"] = f"{scale.name}.area_um2"
        new["max"] = scale.area_um2(row["name"])
        new["about"] = (words(scale, row) + f"; {scale.template.name}'s {row['max']:g} um2 scaled by the "
                        f"{scale.codes} unit places of the core against its {scale.template.places}")
        return new
    return rule


def _supply(scale, row):
    new = dict(row)
    vdd = " V and ".join(f"{value:g}" for value in row["at"]["vdd"])
    new["about"] = f"as saturation, at {vdd} V, as {scale.template.name}'s row"
    return new


def _half(scale):
    return scale.codes // 2


RULES = {
    "full_scale": _full_scale,
    "dnl_yield": _unchanged(lambda scale, row: "share of mismatch samples whose DNL is within +/-dnl_limit LSB "
                                               f"at every code ({_need(row)})"),
    "inl_yield": _unchanged(lambda scale, row: "share of the same samples whose endpoint INL is within "
                                               f"+/-inl_limit LSB at every code ({_need(row)})"),
    "dnl_corners": _unchanged(lambda scale, row: f"largest |DNL| over all {scale.codes} codes without mismatch"),
    "inl_corners": _unchanged(lambda scale, row: f"largest endpoint |INL| over all {scale.codes} codes "
                                                 "without mismatch"),
    "settling_half": _loaded(lambda scale, row: f"|v(IOUT) - final value| tsettle after the code steps from 0 "
                                                f"to {_half(scale)}, each output loaded by rload and cload to VSS"),
    "settling_carry": _loaded(lambda scale, row: f"|v(IOUT) - final value| tsettle after the code steps from "
                                                 f"{_half(scale) - 1} to {_half(scale)}, same loads"),
    "saturation": _unchanged(lambda scale, row: f"least |vds| - vdsat over the {scale.codes} current-source "
                                                "transistors, every bit and the reference cell on, both outputs "
                                                "held at vout", "over the same output range"),
    "area": _area(lambda scale, row: "bounding box of the whole block, bias, switches, drivers and rings "
                                     "included"),
    "self_measurement": _loaded(lambda scale, row: "largest gap between each bit's error recovered from "
                                                   "correction currents, read with bit k on IOUT and the lower "
                                                   "bits and reference on IOUTB into rload, and the same error "
                                                   "measured cell by cell with the outputs held at vout"),
    "dnl_3sigma": _unchanged(lambda scale, row: "mean + 3 sigma of the largest |DNL|, at half the "
                                                "specification's window"),
    "area_goal": _area(lambda scale, row: "the block in under a quarter of the specification's area"),
    "settling_fast": _loaded(lambda scale, row: "the major-carry step settled in half the specification's time"),
    "saturation_supply": _supply,
}


def limits(scale):
    """The block's limits as a table: the template's kind, kit and corners, and every row scaled."""
    template = scale.template
    return {
        "kind": template.data["kind"],
        "kit": template.data["kit"],
        "corner": [dict(corner) for corner in template.data["corner"]],
        "spec": [RULES[row["name"]](scale, row) for row in template.data["spec"]],
    }


def conditions(scale):
    """Default parameter values for the block's decks, from the scaled rows."""
    template = scale.template
    settling = template.rows["settling_half"]["at"]
    return Conditions(vout=f"{template.rows['self_measurement']['at']['vout']:g}",
                      rload=scale.rload(settling["rload"]), cload=str(settling["cload"]),
                      tsettle=str(settling["tsettle"]))


# toml

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if value.is_integer() and abs(value) < 1e15:
            return str(int(value))
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise SpecificationError(f"no TOML for {value!r}")


def _tables(name, items):
    lines = []
    for item in items:
        lines += ["", f"[[{name}]]"] + [f"{key} = {_value(value)}" for key, value in item.items()]
    return lines


def limits_text(scale, command):
    template = scale.template
    data = limits(scale)
    lines = [f"# {scale.name} limits, generated by necma.specification from {template.limits_path} and",
             f"# {template.design_path} with the command",
             f"# {command}",
             f"# Every row is {template.name}'s, scaled to {scale.codes} codes of {_ua(scale.unit_current_a)} "
             "as its about says.",
             ""]
    if template.data.get("fault"):
        names = ", ".join(str(fault.get("name", "?")) for fault in template.data["fault"])
        lines += [f"# {template.name}'s fault {names} is not carried over, because its patch edits "
                  f"{template.name}'s own files.", ""]
    lines += [f"kind = {_value(data['kind'])}", f"kit = {_value(data['kit'])}"]
    lines += _tables("corner", data["corner"])
    lines += _tables("spec", data["spec"])
    return "\n".join(lines) + "\n"


# signoff configuration

def own_units(record):
    """Names of the unit cells that a bit of its own size needs beside the unit source."""
    return [own_unit_name(record.name, bit) for bit in netlist.own_bits(record)]


def cells(record):
    return [cell_name(record.name, leaf) for leaf in design_record.LEAF_CELLS] + own_units(record) + [record.name]


@dataclass(frozen=True)
class Paths:
    """Where a block's files lie under its folder, as signoff reads them from the project's root."""
    folder: str
    name: str

    def under(self, *parts):
        return "/".join((self.folder.rstrip("/"),) + parts)

    @property
    def design(self):
        return self.under("designs", f"{self.name}.toml")

    @property
    def limits(self):
        return self.under("signoff", f"{self.name}.limits.toml")

    @property
    def configuration(self):
        return self.under("signoff", f"{self.name}.toml")

    @property
    def setting(self):
        return self.under("signoff", SPICE_SETTING.name)

    @property
    def benches(self):
        return self.under("benches")

    @property
    def datasheet(self):
        return self.under("datasheet.rst")


def setting_text(command, root=Path(__file__).resolve().parents[1]):
    """The project's ngspice start-up, for a generated block's benches to run as the project's do."""
    return (f"# copied by necma.specification from the project's {SPICE_SETTING} for the command\n# {command}\n"
            + (root / SPICE_SETTING).read_text())


def configuration_text(record, paths, command):
    design = paths.design
    deck = f"{paths.benches}/{{name}}.sp"
    benches = [
        {"name": "transfer", "deck": deck.format(name="transfer"),
         "post": f"{PYTHON} -m necma.measure transfer transfer.txt --design {design}"},
        {"name": "linearity", "deck": deck.format(name="linearity"),
         "post": f"{PYTHON} -m necma.measure linearity linearity.txt --design {design} "
                 "--dnl-limit $SIGNOFF_DNL_LIMIT --inl-limit $SIGNOFF_INL_LIMIT"},
        {"name": "step", "deck": deck.format(name="step"),
         "post": f"{PYTHON} -m necma.measure step --design {design} --rload $SIGNOFF_RLOAD --cload $SIGNOFF_CLOAD"},
        {"name": "compliance",
         "command": f"{PYTHON} -m necma.compliance --design {design} --vout $SIGNOFF_VOUT --vdd $SIGNOFF_VDD",
         "cell": record.name},
        {"name": "selfcal", "deck": deck.format(name="selfcal"),
         "post": f"{PYTHON} -m necma.measure selfcal --design {design}"},
    ]
    lines = [f"# {record.name} signoff configuration, generated by necma.specification with the command",
             f"# {command}",
             f"# signoff run {paths.configuration} signs the block off from the project's root.",
             "",
             f"include = {_value([str(paths.limits), paths.setting])}",
             "",
             "[library]",
             f"cells = {_value(cells(record))}",
             f"layout = {_value(paths.under('gds', '{cell}.gds'))}",
             f"schematic = {_value(paths.under('spice', '{cell}.spice'))}"]
    lines += _tables("cell", [{"name": record.name, "lef": paths.under("lef", f"{record.name}.lef")}])
    lines += _tables("bench", benches)
    return "\n".join(lines) + "\n"
