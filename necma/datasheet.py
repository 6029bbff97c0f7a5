"""The datasheet, written from the folders of a block's signoff runs and its design record."""

import csv
import functools
import hashlib
import itertools
import json
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from necma import benches, design, lef, measure, patches, plots, records
from necma.layout import picture


class DatasheetError(Exception):
    pass


HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
CURRENT = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}
PARAMETER_UNITS = {"vout": "V", "vdd": "V", "temp": "C"}
WINDOWS = ("dnl_limit", "inl_limit")
NUMBER = re.compile(r"^-?[0-9][0-9.]*(e-?[0-9]+)?[a-zA-Z]?$")
WHERE = re.compile(r"^(?P<corner>\S+)(?P<parameters>(?: \w+=\S+)*)(?:, (?P<statistic>\w+) of (?P<count>\d+) samples)?$")

# equal units leave only numerical residue in DNL and INL without mismatch
RESIDUE_LSB = 1e-6
RESIDUE_FIGURES = ("transfer.dnl_lsb", "transfer.inl_lsb")

MAKE_SIGNOFF = "run make signoff first"


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int

    @property
    def place(self):
        match = WHERE.match(self.where)
        if not match:
            return None
        parameters = tuple(tuple(item.split("=", 1)) for item in match.group("parameters").split())
        return match.group("corner"), parameters

    @property
    def count(self):
        match = WHERE.match(self.where)
        return int(match.group("count")) if match and match.group("count") else None


@dataclass
class Run:
    folder: Path
    root: Path
    report: dict
    values: list
    config_path: Path
    config: dict
    limits_path: Path
    corners: list
    specs: dict
    faults: list
    design_path: Path
    record: design.Design
    prediction: dict
    commit: str
    changed: list

    @property
    def name(self):
        return self.record.name

    @property
    def configuration(self):
        return self.report["name"]

    @functools.cached_property
    def selfcal_samples(self):
        """The cells and the samples of each place of the self-measurement bench, read once for the page and its
        maps."""
        return _self_measurement_samples(self)

    @property
    def bench_names(self):
        return [bench.get("name") for bench in self.config.get("bench", [])]

    def show(self, path):
        path = Path(path)
        try:
            return str(path.resolve().relative_to(self.root.resolve()))
        except ValueError:
            return str(path)

    def item(self, row):
        for item in self.report["checks"]["spec"].get("items", []):
            if item.get("name") == row:
                return item
        raise DatasheetError(f"report.json holds no spec item {row}, which {self.show(self.limits_path)} lists; "
                             "the run is older than the limits file")

    def figure(self, row):
        return self.report.get("figures", {}).get(f"spec.{row}")

    def rows(self, row):
        return [value for value in self.values if value.row == row]

    def on_bench(self, bench):
        return [name for name, spec in self.specs.items() if spec["figure"].split(".")[0] == bench]

    def measured(self, bench):
        return any(self.figure(row) is not None for row in self.on_bench(bench))

    def spec_for(self, figure):
        found = [name for name, spec in self.specs.items() if spec["figure"] == figure and not spec.get("stretch")]
        if not found:
            raise DatasheetError(f"{self.show(self.limits_path)} holds no row on the figure {figure}")
        return found[0]

    def benches(self):
        cells = set(self.config.get("library", {}).get("cells", [])) | {self.name}
        return [bench for bench in dict.fromkeys(spec["figure"].split(".")[0] for spec in self.specs.values())
                if bench not in cells]

    def place_of_folder(self, name):
        corner = max((corner for corner in self.corners if name == corner or name.startswith(corner + "_")),
                     key=len, default=None)
        if corner is None:
            raise DatasheetError(f"run folder {name} starts with no corner of {self.show(self.limits_path)}")
        parameters, key = [], []
        for token in name[len(corner) + 1:].split("_") if name != corner else []:
            if key and NUMBER.match(token):
                parameters.append(("_".join(key), token))
                key = []
            else:
                key.append(token)
        if key:
            raise DatasheetError(f"run folder {name}: unparsed place")
        return corner, tuple(parameters)


# loading

def _read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path} not found; {MAKE_SIGNOFF}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    for key in ("name", "verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise DatasheetError(f"{path} holds no {key}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: unknown verdict {report['verdict']!r}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path} holds no spec check")
    return report


def _read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} not found; {MAKE_SIGNOFF}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        try:
            if len(fields) != len(HEADER):
                raise ValueError
            value = float(fields[2])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed line {','.join(fields)!r}") from None
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4], number))
    if not values:
        raise DatasheetError(f"{path} holds no rows; {MAKE_SIGNOFF}")
    return values


def _read_specs(config_path, config, root):
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not included:
        raise DatasheetError(f"{config_path} includes no limits file")
    limits_path = root / included[0]
    tables = [records.read_toml(root / name, "limits file", DatasheetError) for name in included] + [config]
    specs, corners, faults = {}, [], []
    for table in tables:
        corners += [corner["name"] for corner in table.get("corner", [])]
        faults += table.get("fault", [])
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{limits_path}: a [[spec]] without name or figure")
            specs[spec["name"]] = spec
    if not corners or not specs:
        raise DatasheetError(f"{limits_path} holds no corners or no spec rows")
    return limits_path, corners, specs, faults


def _git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH, and the datasheet must name the commit of its run") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def _check_inputs(root, inputs):
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("report.json lists no inputs, so its figures can't be tied to a commit")
    differ = []
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file():
            differ.append(f"{name} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
    if differ:
        raise DatasheetError(f"{len(differ)} of the run's {len(inputs)} inputs differ in {root} from their hashes in "
                             f"report.json: {', '.join(differ)}; the figures would not belong to this tree, "
                             "so run make signoff again")


def load(folder, design_path, root=None, config_path=None):
    folder, root = Path(folder), Path(root or ".")
    report = _read_json(folder / "report.json")
    values = _read_values(folder / "spec" / "values.csv")

    config_path = root / (config_path or Path("signoff") / f"{report['name']}.toml")
    config = records.read_toml(config_path, "signoff configuration", DatasheetError)
    limits_path, corners, specs, faults = _read_specs(config_path, config, root)

    try:
        record = design.load(design_path)
    except design.DesignError as error:
        raise DatasheetError(str(error)) from None
    blocks = {report["name"]} | {cell.get("name") for cell in config.get("cell", [])}
    if record.name not in blocks:
        raise DatasheetError(f"the design record {design_path} is {record.name}, the run is {report['name']}")
    prediction = records.read_toml(design_path, "design record", DatasheetError).get("prediction", {})

    _check_inputs(root, report["inputs"])
    commit = _git(root, "rev-parse", "HEAD").strip()
    watched = sorted(report["inputs"]) + ["designs", str(config_path.relative_to(root)), str(limits_path.relative_to(root))]
    if Path(design_path).resolve().is_relative_to(root.resolve()):
        watched.append(str(Path(design_path).resolve().relative_to(root.resolve())))
    changed = [line[3:] for line in _git(root, "status", "--porcelain", "--", *watched).splitlines() if line.strip()]

    return Run(folder, root, report, values, config_path, config, limits_path, corners, specs, faults,
               Path(design_path), record, prediction, commit, changed)


def load_runs(folder, design_path, root=None, config_path=None, monte_carlo=None, monte_carlo_config=None):
    """The run of the block and, where given, the run of its Monte Carlo rows outside it."""
    runs = [load(folder, design_path, root, config_path)]
    if monte_carlo is None:
        return runs
    runs.append(load(monte_carlo, design_path, root, monte_carlo_config))
    first, second = runs
    if first.configuration == second.configuration:
        raise DatasheetError(f"{first.show(first.folder)} and {second.show(second.folder)} hold runs of the same "
                             f"configuration, {first.configuration}")
    if first.limits_path != second.limits_path:
        raise DatasheetError(f"{first.show(first.config_path)} and {second.show(second.config_path)} include "
                             "different limits files")
    shared = sorted(set(first.bench_names) & set(second.bench_names))
    if shared:
        raise DatasheetError(f"both configurations run the bench {_listing(shared)}, so the page cannot take its "
                             "figures from one run")

    # a bench that gave nothing would otherwise drop its section from the page
    for run in runs:
        for bench in run.bench_names:
            if not run.measured(bench):
                raise DatasheetError(f"{run.show(run.folder)} holds no figure of the bench {bench}, which "
                                     f"{run.show(run.config_path)} runs")
    return runs


def _measuring(runs, bench):
    return next((run for run in runs if run.measured(bench)), None)


def _holding(runs, bench):
    """The run whose configuration holds a bench; a row on the block itself goes to the first."""
    return next((run for run in runs if bench in run.bench_names), runs[0])


# wording

def verdict_line(report):
    # signoff prints this line to its standard output and keeps no copy in the run folder
    checks = report["checks"]

    def named(*states):
        return [name for name, check in checks.items() if check.get("status") in states]

    failed, still_open, passed = named("fail", "error"), named("open"), named("pass")
    verdict = report["verdict"]
    parts = [f"{len(passed)} passed" + ", and a run that judges nothing fails" * (verdict == "FAIL" and not passed and not failed)]
    for words, names in (("failed", failed), ("open", still_open), ("not applicable", named("n/a")),
                         ("not run", report.get("not_run", []))):
        if names:
            parts.append(f"{words}: {', '.join(names)}")
    return f"SIGNOFF {verdict} {report['name']}{'' if verdict == 'PASS' else ' (not signed off)'}: {'; '.join(parts)}"


def _listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _compact(value):
    return f"{value:.5g}"


def _bound(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{_compact(spec['min'])} to {_compact(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {_compact(spec['min'])}{unit}"
    return f"at most {_compact(spec['max'])}{unit}"


def _meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def _parameter(key, value):
    unit = PARAMETER_UNITS.get(key)
    return f"{key} = {value} {unit}" if unit else f"{key} = {value}"


def _place_text(place):
    corner, parameters = place
    return ", ".join([corner] + [_parameter(key, value) for key, value in parameters])


def _heading(text, rule="-"):
    return [text, rule * len(text), ""]


def rst_table(header, body, title=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def _source(*runs):
    """The title of a table: the run folders that its figures come from, and their commit."""
    commits = _listing(dict.fromkeys(run.commit[:12] for run in runs))
    return f"{_listing(run.show(run.folder) for run in runs)} at commit {commits}"


def _article(number):
    return "an" if str(number).startswith("8") or number in (11, 18) else "a"


def _varying(places):
    """Parameter keys whose value differs between places, in the order the places name them."""
    keys = list(dict.fromkeys(key for _, parameters in places for key, _ in parameters))
    return [key for key in keys if len({dict(parameters).get(key) for _, parameters in places}) > 1]


def _column(key):
    unit = PARAMETER_UNITS.get(key)
    return f"{key} ({unit})" if unit else key


def _power(value):
    return re.sub(r"e([+-])0*(\d)", lambda match: "e" + match.group(1).replace("+", "") + match.group(2),
                  f"{value:.0e}")


def _residue(value):
    return f"< {_power(RESIDUE_LSB)}" if abs(value) < RESIDUE_LSB else f"{value:.2g}"


def _netlists(runs):
    kinds = {value.netlist for run in runs for value in run.values}
    if kinds == {"layout"}:
        return "the netlist extracted from the layout"
    if kinds == {"schematic"}:
        return "the schematic netlist"
    return "the netlists named in values.csv (" + ", ".join(sorted(kinds)) + ")"


def full_scale_error(current_a, record):
    """(measured full scale - (2^N - 1) unit currents) in units of the unit current, the nominal LSB."""
    nominal = (2 ** record.bits - 1) * record.unit_current_a
    return (current_a - nominal) / record.unit_current_a


def _samples(run, folder):
    try:
        groups = plots.samples(folder)
        return {run.place_of_folder(where): [measure.read_codes(path) for path in paths]
                for where, paths in groups.items()}
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# sections

def _description(record):
    unit_ua = record.unit_current_a * 1e6
    devices = f"{record.kit.upper()} {record.vdd_v:g} V devices"
    steering = (f"from a unit current of {unit_ua:g} uA set by the current drawn out of IBIAS. The reference cell, "
                "one more unit, is steered by REF.")
    if not record.unary_bits:
        units = [bit.units for bit in record.bit]
        weighting = ("binary-weighted" if units == [2 ** index for index in range(record.bits)]
                     else f"{sum(units)}-unit")
        return (f"{record.name} is {_article(record.bits)} {record.bits}-bit {weighting} current-steering DAC in "
                f"{devices}. It sources current from VDD into IOUT for every bit whose input is high and into IOUTB "
                f"for every other bit, {steering}")
    binary = record.binary_bits
    lower = (f"its lower {binary} bits stay binary-weighted" if binary > 1 else "its lowest bit stays a single unit")
    return (f"{record.name} is {_article(record.bits)} {record.bits}-bit segmented current-steering DAC in {devices}. "
            f"Its upper {record.unary_bits} bits switch {record.unary.cells} unary cells of {record.unary.units} units "
            f"each through a thermometer decoder, and {lower}. Every cell sources current from VDD into IOUT while it "
            f"is on and into IOUTB while it is off, {steering} Latches ahead of the switches follow the inputs while "
            "CLK is high and hold them while CLK is low.")


def _invocation(run):
    return (f"``signoff run {run.show(run.config_path)}``, signoff "
            f"{run.report.get('version', 'of unknown version')}")


def overview(runs):
    run = runs[0]
    changed = sorted({name for one in runs for name in one.changed})
    inputs = {name for one in runs for name in one.report["inputs"]}
    clean = ("The working tree held no change to these inputs, to designs/ or to the signoff configuration "
             "when this page was written." if not changed else
             "When this page was written the working tree held changes to " + _listing(changed) +
             ", which the run's inputs do not cover.")
    lines = _heading(f"{run.name} datasheet", "=") + [
        f".. generated by necma datasheet (necma/datasheet.py) from "
        f"{_listing(one.show(one.folder) for one in runs)}; do not edit",
        "",
        _description(run.record),
        "",
    ]
    if len(runs) == 1:
        lines += [
            f"Every figure below is from the signoff run in {run.show(run.folder)} ({_invocation(run)}) "
            f"on {_netlists(runs)} and the design record {run.show(run.design_path)}. The run is of commit "
            f"{run.commit}, and it ended with this verdict:",
            "",
            f"   ``{verdict_line(run.report)}``",
            "",
            f"Each of the {len(inputs)} inputs listed in its report.json hashes the same in the working tree. {clean}",
            "",
        ]
        return lines
    second = runs[1]
    benches = second.bench_names
    lines += [
        f"Every figure below is from one of two signoff runs of commit {run.commit}, on {_netlists(runs)} "
        f"and the design record {run.show(run.design_path)}. The run in {second.show(second.folder)} "
        f"({_invocation(second)}) gives the rows of its {_listing(benches)} "
        f"{'bench' if len(benches) == 1 else 'benches'}, and the run in {run.show(run.folder)} ({_invocation(run)}) "
        "every other row. The runs ended with these verdicts:",
        "",
    ]
    for one in runs:
        lines += [f"   ``{verdict_line(one.report)}``", ""]
    lines += [
        "Each run also lists the rows whose bench is in the other configuration, as failed or open for want of "
        "that bench, and every row below is taken from the run that holds its bench.",
        "",
        f"Each of the {len(inputs)} inputs listed in the report.json files hashes the same in the working tree. "
        f"{clean}",
        "",
    ]
    return lines


def _status(run, name, spec, figure, shown):
    if spec.get("stretch"):
        status = "not measured" if figure is None else "met" if _meets(spec, figure) else "missed"
        return status + " (stretch)"
    item = run.item(name)
    if "pending" in item:
        return "not measured" if figure is None else "open"
    if item.get("status") == "pass":
        if figure is None or not _meets(spec, figure):
            raise DatasheetError(f"report.json of {run.show(run.folder)} passes {name} at {shown or 'no figure'}, "
                                 f"outside {_bound(spec)} of {run.show(run.limits_path)}")
        return "met"
    if item.get("status") == "error":
        return "could not run"
    return "missed"


def specification(runs):
    specs = {}
    for run in runs:
        specs |= {name: spec for name, spec in run.specs.items() if name not in specs}
    body = []
    for name, spec in specs.items():
        run = _holding(runs, spec["figure"].split(".")[0])
        figure = run.figure(name)
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        if figure is None:
            shown = ""
        elif spec["figure"] in RESIDUE_FIGURES:
            shown = _residue(figure) + unit
        else:
            shown = _compact(figure) + unit
        status = _status(run, name, spec, figure, shown)
        body.append([name, _bound(spec)] + ([run.configuration] if len(runs) > 1 else []) + [shown, status])

    first = runs[0]
    own = [run.show(run.config_path) for run in runs if run.config.get("spec")]
    lines = _heading("Specification")
    lines += [f"The rows are those of {_listing([first.show(first.limits_path)] + own)}, each at every corner of the "
              "limits file and at every condition of the row, and the figure is the run's worst. "
              + ("The run column names the configuration whose run gives the row's figure and status. " if len(runs) > 1
                 else "") + "A stretch row gates nothing.", ""]
    header = ["row", "limit"] + (["run"] if len(runs) > 1 else []) + ["figure" if len(runs) > 1 else "run", "status"]
    return lines + rst_table(header, body, _source(*runs))


def _why(run, name):
    """What report.json says of a row that values.csv lacks, where it failed."""
    items = [item for item in run.report["checks"]["spec"].get("items", []) if item.get("name") == name]
    if not items or items[0].get("status") == "pass":
        return ""
    return f"; report.json gives {items[0].get('status')}: {items[0].get('text', '')}"


def corners(run):
    names = [run.spec_for(f"transfer.{figure}") for figure in ("fs_ua", "dnl_lsb", "inl_lsb")]
    full_scale, dnl, inl = names
    table = {}
    for name in names:
        for value in run.rows(name):
            if value.place is None:
                raise DatasheetError(f"values.csv:{value.line}: unparsed place {value.where!r}")
            table.setdefault(value.place, {})[name] = value
    if not table:
        raise DatasheetError(f"values.csv holds no {full_scale} row{_why(run, full_scale)}")
    unknown = sorted({corner for corner, _ in table} - set(run.corners))
    if unknown:
        raise DatasheetError(f"values.csv names corners {', '.join(unknown)} that are not in {run.show(run.limits_path)}")
    conditions = list(dict.fromkeys(parameters for _, parameters in table))
    for corner, parameters in itertools.product(run.corners, conditions):
        for name in names:
            if name not in table.get((corner, parameters), {}):
                raise DatasheetError(f"values.csv holds no {name} figure at {_place_text((corner, parameters))}"
                                     f"{_why(run, name)}")

    record = run.record
    top = 2 ** record.bits - 1
    unit_ua = record.unit_current_a * 1e6
    varying = _varying(list(table))
    places = sorted(table, key=lambda place: (run.corners.index(place[0]), conditions.index(place[1])))
    body, errors = [], {}
    for place in places:
        figures = table[place]
        scale = CURRENT.get(figures[full_scale].unit)
        if scale is None:
            raise DatasheetError(f"values.csv:{figures[full_scale].line}: {full_scale} in unknown unit "
                                 f"{figures[full_scale].unit!r}")
        current_ua = figures[full_scale].value * scale * 1e6
        errors[place] = full_scale_error(figures[full_scale].value * scale, record)
        parameters = dict(place[1])
        body.append([place[0]] + [parameters[key] for key in varying] +
                    [f"{current_ua:.3f}", f"{errors[place]:+.3f}", _residue(figures[dnl].value),
                     _residue(figures[inl].value)])

    about = re.sub(r"\s*\([^)]*\)$", "", run.specs[full_scale].get("about", f"current at code {top}"))
    conditions_text = _listing(sorted({_parameter(key, dict(place[1])[key]) for place in table for key in varying}))
    least, most = min(errors, key=errors.get), max(errors, key=errors.get)
    statuses = {name: run.item(name).get("status") for name in names}
    missed = [name for name, status in statuses.items() if status != "pass"]
    verdict = (f"signoff finds {_listing(names)} met at every corner." if not missed else
               " ".join(f"signoff finds {name} {statuses[name]}: {run.item(name).get('text', '')}." for name in missed))

    lines = _heading("Figures at the corners")
    lines += [
        f"The transfer bench sweeps the code from 0 to {top} at the {len(run.corners)} corners of "
        f"{run.show(run.limits_path)} ({_listing(run.corners)})" + (f", each at {conditions_text}. " if varying else ". ") +
        f"Full scale is the {about}. The full-scale error is the full scale less its nominal value of "
        f"(2^{record.bits} - 1) x {unit_ua:g} uA = {top * unit_ua:g} uA, divided by the nominal LSB of {unit_ua:g} uA, "
        "the unit current of the design record. DNL and INL are the largest over all codes without mismatch, in "
        f"LSB of (I({top}) - I(0)) / {top}. Because the units are then equal, what remains is numerical, and a "
        f"figure below {_power(RESIDUE_LSB)} LSB is shown as a bound.",
        "",
    ]
    lines += rst_table(["corner"] + [_column(key) for key in varying] +
                    ["full scale (uA)", "full-scale error (LSB)", "largest \\|DNL\\| (LSB)", "largest \\|INL\\| (LSB)"],
                    body, _source(run))
    lines += [
        f"The full-scale error lies between {errors[least]:+.3f} LSB ({_place_text(least)}) and "
        f"{errors[most]:+.3f} LSB ({_place_text(most)}). {verdict}",
        "",
    ]
    return lines


def _summary(place, dnl, inl):
    """Pass counts and spreads of the largest |DNL| and |INL| of each sample at a place."""
    parameters = dict(place[1])
    for window in WINDOWS:
        if window not in parameters:
            raise DatasheetError(f"the linearity runs at {_place_text(place)} name no {window}")
    dnl, inl = np.array(dnl, dtype=float), np.array(inl, dtype=float)
    return {"count": len(dnl), "dnl": dnl, "inl": inl,
            "dnl_pass": int((dnl <= float(parameters["dnl_limit"])).sum()),
            "inl_pass": int((inl <= float(parameters["inl_limit"])).sum())}


def _check_counts(run, bench, summaries):
    rows = [value for name in run.on_bench(bench) for value in run.rows(name) if value.count is not None]
    for place, summary in summaries.items():
        counted = {value.count for value in rows if value.place == place}
        if not counted:
            raise DatasheetError(f"values.csv holds no {bench} figure at {_place_text(place)}")
        if counted != {summary["count"]}:
            raise DatasheetError(f"the {bench} folder holds {summary['count']} samples at {_place_text(place)}, "
                                 f"values.csv counts {_listing(str(count) for count in sorted(counted))}")


def _spread(values):
    return f"{values.mean():.3f} / {values.std(ddof=1):.3f} / {values.max():.3f}"


def _three_sigma(values):
    return values.mean() + 3 * values.std(ddof=1)


def largest(values, samples):
    """The value of greatest magnitude, sign kept, and its sample; of two equal magnitudes, the lower sample."""
    if len(values) == 0 or len(values) != len(samples):
        raise DatasheetError(f"{len(values)} values for {len(samples)} samples")
    index = min(range(len(values)), key=lambda position: (-abs(values[position]), samples[position]))
    return float(values[index]), samples[index]


def _signed_spread(values, samples):
    value, sample = largest(values, samples)
    return f"{values.mean():+.3f} / {values.std(ddof=1):.3f} / {value:+.3f} (sample {sample})"


def _stretch(run, bench):
    lines = []
    for name in run.on_bench(bench):
        spec, figure = run.specs[name], run.figure(name)
        if not spec.get("stretch") or figure is None:
            continue
        met = _meets(spec, figure)
        lines += [f"The stretch row {name} asks for {_bound(spec)}, and the run gives {_compact(figure)}, "
                  f"so it is {'met' if met else 'missed'}.", ""]
    return lines


def _linearity(run):
    """The summary of each place of the linearity bench, from the figures that its samples printed."""
    summaries = {}
    for place, members in sorted(_sample_groups(run, run.folder / "spec" / "linearity").items()):
        found = [_read_printed(path / "post.log", ("dnl_lsb", "inl_lsb")) for _, path in members]
        summaries[place] = _summary(place, [figures["dnl_lsb"] for figures in found],
                                    [figures["inl_lsb"] for figures in found])
    return summaries


def mismatch(run):
    summaries = _linearity(run)
    _check_counts(run, "linearity", summaries)
    for summary in summaries.values():
        if summary["count"] < 2:
            raise DatasheetError("a sigma needs at least two mismatch samples at every place")

    places = list(summaries)
    varying = [key for key in _varying(places) if key not in WINDOWS]
    counts = sorted({summary["count"] for summary in summaries.values()})
    sample_corners = list(dict.fromkeys(corner for corner, _ in places))
    windows = {key: sorted({dict(parameters)[key] for _, parameters in places}) for key in WINDOWS}
    labels = {place: ", ".join(_parameter(key, dict(place[1])[key]) for key in varying) or place[0] for place in places}

    lines = _heading("Mismatch")
    lines += [
        f"The linearity bench runs {_listing(str(count) for count in counts)} mismatch samples of the kit's models "
        f"at {_listing(sample_corners)}" + (f" for every {_listing(varying)}" if varying else "") +
        ", with signoff's fixed seeds. A sample passes the DNL count where its largest \\|DNL\\| is within "
        f"{_listing(windows['dnl_limit'])} LSB and the INL count where its largest \\|INL\\| is within "
        f"{_listing(windows['inl_limit'])} LSB.",
        "",
    ]
    body = []
    for place, summary in summaries.items():
        dnl, inl = summary["dnl"], summary["inl"]
        body.append([place[0]] + [dict(place[1])[key] for key in varying] +
                    [str(summary["count"]), str(summary["dnl_pass"]), str(summary["inl_pass"]), _spread(dnl),
                     f"{_three_sigma(dnl):.3f}", _spread(inl), f"{_three_sigma(inl):.3f}"])
    lines += rst_table(["corner"] + [_column(key) for key in varying] +
                    ["samples", "DNL pass", "INL pass", "largest \\|DNL\\| mean / sigma / max (LSB)",
                     "\\|DNL\\| mean + 3 sigma (LSB)", "largest \\|INL\\| mean / sigma / max (LSB)",
                     "\\|INL\\| mean + 3 sigma (LSB)"], body, _source(run))

    wanted = ("dnl_yield", "inl_yield", "dnl_mean_lsb", "dnl_3sigma_lsb", "sigma_i_pct", "a_vt_mv_um")
    absent = [key for key in wanted if key not in run.prediction]
    if absent:
        raise DatasheetError(f"the design record {run.show(run.design_path)} holds no prediction of {', '.join(absent)}")
    prediction = run.prediction
    measured = {
        "DNL yield": (prediction["dnl_yield"], lambda summary: f"{summary['dnl_pass'] / summary['count']:.3f}"),
        "INL yield": (prediction["inl_yield"], lambda summary: f"{summary['inl_pass'] / summary['count']:.3f}"),
        "mean largest \\|DNL\\| (LSB)": (prediction["dnl_mean_lsb"], lambda summary: f"{summary['dnl'].mean():.3f}"),
        "mean + 3 sigma of the largest \\|DNL\\| (LSB)": (
            prediction["dnl_3sigma_lsb"], lambda summary: f"{_three_sigma(summary['dnl']):.3f}"),
    }
    # older records predict no INL spread
    if "inl_mean_lsb" in prediction and "inl_3sigma_lsb" in prediction:
        measured["mean largest \\|INL\\| (LSB)"] = (prediction["inl_mean_lsb"],
                                                   lambda summary: f"{summary['inl'].mean():.3f}")
        measured["mean + 3 sigma of the largest \\|INL\\| (LSB)"] = (
            prediction["inl_3sigma_lsb"], lambda summary: f"{_three_sigma(summary['inl']):.3f}")
    body = [[name, f"{predicted:g}"] + [show(summary) for summary in summaries.values()]
            for name, (predicted, show) in measured.items()]
    corner = f" at {prediction['sigma_corner']}" if "sigma_corner" in prediction else ""
    method = "Segmented blocks" if run.record.unary_bits else "Method"
    lines += [
        f"The sizing predicts the figures below from sigma(I)/I = {prediction['sigma_i_pct']:g}%{corner} with "
        f"A_VT = {prediction['a_vt_mv_um']:g} mV um (Sizing, {method}).",
        "",
    ]
    lines += rst_table(["figure", "predicted"] + [f"run, {labels[place]}" for place in places], body, _source(run))

    lines += _stretch(run, "linearity")
    lines += [f"``necma plot-linearity --runs {run.show(run.folder / 'spec' / 'linearity')}`` draws DNL and INL per "
              "code of every sample of the run into build/plots.", ""]
    return lines


def _patched_record(run, patch):
    targets = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    record_name = run.show(run.design_path)
    if record_name not in targets:
        return None
    with tempfile.TemporaryDirectory() as scratch:
        for target in targets:
            source = run.root / target
            if source.is_file():
                (Path(scratch) / target).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(source, Path(scratch) / target)
        try:
            patches.apply_exactly(scratch, patch)
        except patches.PatchError as error:
            raise DatasheetError(f"{run.show(patch)} does not apply to {record_name}: {error}") from None
        try:
            return design.load(Path(scratch) / record_name)
        except design.DesignError as error:
            raise DatasheetError(f"{run.show(patch)}: {error}") from None


def _proportional_dnl(record, faulted, index):
    """DNL at the carry into bit index if every bit's current followed its unit's W/L."""
    weights = np.array([bit.units * (new.unit.w_um / new.unit.l_um) / (bit.unit.w_um / bit.unit.l_um)
                        for bit, new in zip(record.bit, faulted.bit)])
    codes = np.arange(2 ** record.bits)
    current = ((codes[:, None] >> np.arange(record.bits)) & 1) @ weights
    _, dnl, _ = measure.linearity(current)
    return float(dnl[2 ** index - 1])


def _fault(run, item):
    name = item.get("name", "")
    entries = [entry for entry in run.faults if entry.get("name") == name]
    if not entries:
        raise DatasheetError(f"report.json names the fault {name}, which the signoff configuration does not list")
    entry = entries[0]
    patch = run.root / entry["patch"]
    row = entry.get("fails", "").removeprefix("spec:")
    lines = _heading(f"Planted fault {name}", "~")
    check = f"The faults check of the run reports {item.get('status')}: {item.get('text', '')}."

    faulted = _patched_record(run, patch)
    changed = [] if faulted is None else [
        (bit, new) for bit, new in zip(run.record.bit, faulted.bit) if bit.unit != new.unit]
    if len(changed) != 1 or row not in run.specs or run.specs[row]["figure"].split(".")[0] != "linearity":
        lines += [f"The patch {run.show(patch)} is applied to a copy of the project and makes the row {row} fail. "
                  + check, ""]
        return lines

    bit, new = changed[0]
    carry = 2 ** bit.index
    if new.unit.l_um == bit.unit.l_um:
        sizes = f"W = {new.unit.w_um:g} um in place of {bit.unit.w_um:g} um, at L = {bit.unit.l_um:g} um"
        measure_name = "width"
    else:
        sizes = f"W/L = {new.unit.w_um:g}/{new.unit.l_um:g} um in place of {bit.unit.w_um:g}/{bit.unit.l_um:g} um"
        measure_name = "W/L"
    ratio = (new.unit.w_um / new.unit.l_um) / (bit.unit.w_um / bit.unit.l_um)
    expected = _proportional_dnl(run.record, faulted, bit.index)

    folder = run.folder / "faults" / name / "run" / "spec" / "linearity"
    samples = _samples(run, folder)
    summaries = {place: _summary(place, [np.abs(dnl).max() for dnl, _ in codes],
                                 [np.abs(inl).max() for _, inl in codes])
                 for place, codes in sorted(samples.items())}
    varying = [key for key in _varying(list(summaries)) if key not in WINDOWS]
    body, means = [], []
    for place, summary in summaries.items():
        steps = np.array([dnl[carry - 1] for dnl, _ in samples[place]])
        means.append(steps.mean())
        spread = f"{steps.mean():+.3f} / {steps.std(ddof=1):.3f}" if len(steps) > 1 else f"{steps.mean():+.3f}"
        body.append([place[0]] + [dict(place[1])[key] for key in varying] +
                     [str(summary["count"]), str(summary["dnl_pass"]), spread])

    shift = float(np.mean(means))
    if abs(shift) < abs(expected):
        compared = ("The run moves it less, because a narrower unit carries more current per um of width "
                    "(Sizing, gm/ID tables).")
    else:
        compared = "The run moves it at least as far."
    lines += [
        f"The patch {run.show(patch)} draws the {bit.units} units of bit {bit.index} at {sizes}, {ratio:.3f} of its "
        f"{measure_name}, in both views. Were the current in "
        f"proportion to W/L, DNL at code {carry}, the carry into that bit, would be {expected:+.3f} LSB. {compared}",
        "",
    ]
    lines += rst_table(["corner"] + [_column(key) for key in varying] +
                    ["samples", "DNL pass", f"DNL({carry}) mean / sigma (LSB)"], body,
                    f"{run.show(run.folder / 'faults' / name)} at commit {run.commit[:12]}")
    return lines + [check, ""]


def faults(runs):
    lines = _heading("Planted faults")
    planted = []
    for run in runs:
        check = run.report["checks"].get("faults") or {}
        items = check.get("items", [])
        unreported = [fault.get("name") for fault in run.faults
                      if fault.get("name") not in {item.get("name") for item in items}]
        if unreported:
            raise DatasheetError(f"{run.show(run.config_path)} plants {_listing(unreported)}, and report.json of "
                                 f"{run.show(run.folder)} holds no faults item of "
                                 f"{'it' if len(unreported) == 1 else 'them'}")
        planted += [(run, item) for item in items]
    if not planted:
        check = runs[0].report["checks"].get("faults")
        notes = "; ".join(check.get("notes", [])) if check else "the run holds no faults check"
        return lines + [f"No fault is planted in this run ({notes}).", ""]
    lines += ["Each fault is a deliberate bug, applied by signoff to a copy of the project, which one row of the "
              "specification must catch.", ""]
    for run, item in planted:
        lines += _fault(run, item)
    return lines


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def _printed(run, bench, log, names):
    """Figures that each run of a bench printed into its log, by place."""
    folder = run.folder / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{run.show(folder)} not found; {MAKE_SIGNOFF}")
    found = {run.place_of_folder(path.name): _read_printed(path / log, names)
             for path in sorted(item for item in folder.iterdir() if item.is_dir())}
    if not found:
        raise DatasheetError(f"{run.show(folder)} holds no run")
    return found


# the supply, ground, bias and clock ports by name; data ports are the rest
PORT_ROLES = {"VDD": "supply", "VSS": "ground", "IBIAS": "bias", "IOUT": "output", "IOUTB": "output",
              "CLK": "clock"}


def _side(box, width, height):
    sides = [name for name, touches in (("left", box.left == 0), ("right", box.right == width),
                                        ("bottom", box.bottom == 0), ("top", box.top == height)) if touches]
    return ", ".join(sides) or "inside"


def layout_path(run):
    pattern = run.config.get("library", {}).get("layout")
    if not pattern:
        raise DatasheetError(f"{run.show(run.config_path)} names no layout")
    return run.root / pattern.replace("{cell}", run.name)


def output_top_a(record):
    """The most current that one output carries: every cell and the reference cell."""
    return 2 ** record.bits * record.unit_current_a


def ports(runs):
    run = runs[0]
    macro = lef.abstract(layout_path(run))
    record = run.record
    saturation = run.specs.get(run.spec_for("compliance.margin_mv"), {})
    vout = sorted(float(value) for value in np.atleast_1d(saturation.get("at", {}).get("vout", [])))
    if not vout:
        raise DatasheetError(f"{run.show(run.limits_path)} gives the saturation row no vout")
    unit_ua = record.unit_current_a * 1e6
    full_ua = output_top_a(record) * 1e6
    words = {
        "supply": (f"{record.vdd_v:g} V", "the supply; also the n-well and the n-tap guard ring"),
        "ground": ("0 V", "ground; also the substrate and the p-tap guard ring"),
        "bias": (f"{unit_ua:g} uA drawn out", "a current sink of the unit current to VSS, which sets every cell"),
        "output": (f"0 to {full_ua:g} uA out", f"held between {vout[0]:g} V and {vout[-1]:g} V, by a source or a "
                                                "load to VSS, for the sources to stay in saturation"
                   + ("; the settling figures need the load given under Settling" if _measuring(runs, "step")
                      else "")),
        "data": (f"0 V or {record.vdd_v:g} V", "a logic driver, changed while CLK is low" if record.unary_bits
                 else "a logic driver; high steers the group to IOUT"),
        "clock": (f"0 V or {record.vdd_v:g} V", "a logic driver; the latches follow the inputs while it is high "
                                                "and hold them while it is low"),
    }
    body = []
    for pin in macro.pins:
        level, needs = words[PORT_ROLES.get(pin.name, "data")]
        body.append([pin.name, pin.direction.lower(), level, needs,
                     f"{_side(pin.box, macro.width, macro.height)}, {pin.layer}"])
    named = [cell.get("lef") for cell in run.config.get("cell", []) if cell.get("name") == run.name]
    abstract = named[0] if named and named[0] else f"{run.name}.lef"
    lines = _heading("Ports")
    lines += [f"The block is {macro.width / 1000:g} x {macro.height / 1000:g} um with its origin at the lower left "
              "corner and a boundary (235/4) over it. Every port lies on the block's edge, on the metal named below, "
              f"and the LEF abstract that necma.lef writes from the GDS ({abstract}) covers every other metal "
              f"with obstructions. The block's schematic is one file, {run.name}.spice, which holds every leaf "
              "subcircuit and leaves the devices to the kit's models.", ""]
    lines += rst_table(["port", "direction", "level or current", "needs", "side, layer"], body, _source(run))
    lines += [f".. image:: {picture_name(run)}", f"   :alt: layout of {run.name}", "   :width: 100%", ""]
    return lines


def picture_name(run):
    return f"{run.name}_layout.png"


# steps outside the step bench's conditions that miss 0.5 LSB at 200 ns on the extracted block, by block and
# the bench's load (design review, DF1); the figures stay off the page, which carries only the project's runs
OUTSIDE_BENCH = {
    ("dac6", "15k"): "Nearer 1.2 V the switches leave saturation and the bias net recovers slowly: with 18.75k to "
                     "VSS, the step from 32 to 0, which takes IOUTB to full scale, fails 0.5 LSB at 200 ns at "
                     "ss_hot, ff_hot and fs.",
    ("dac8s", "3.7k"): "With 3.7k the step from 128 to 0, which takes IOUTB to full scale, fails 0.5 LSB at 200 ns "
                       "at ff_hot, and with 4.69k to VSS, which takes an output to 1.2 V, the step from 0 to 128 "
                       "fails it at every corner but ss_cold.",
}


def settling(run):
    names = ("half_error_lsb", "carry_error_lsb", "half_settle_ns", "carry_settle_ns", "glitch_peak_lsb",
             "glitch_lsb_ns")
    found = _printed(run, "step", "post.log", names)
    conditions = {(dict(parameters).get("rload"), dict(parameters).get("cload")) for _, parameters in found}
    if len(conditions) != 1 or None in next(iter(conditions)):
        raise DatasheetError("the step runs do not share one rload and cload")
    rload, cload = next(iter(conditions))
    tau_ns = 1e9 * measure.spice_number(rload) * measure.spice_number(cload)

    # errors at every tsettle; times and glitch from the longest run
    by_corner = {}
    for (corner, parameters), figures in found.items():
        tsettle = dict(parameters).get("tsettle")
        if tsettle is None:
            raise DatasheetError(f"the step run at {corner} names no tsettle")
        by_corner.setdefault(corner, {})[tsettle] = figures
    times = sorted({tsettle for runs in by_corner.values() for tsettle in runs}, key=measure.spice_number,
                   reverse=True)
    body = []
    for corner in sorted(by_corner, key=run.corners.index):
        runs = by_corner[corner]
        if set(runs) != set(times):
            raise DatasheetError(f"the step runs at {corner} lack tsettle {', '.join(sorted(set(times) - set(runs)))}")
        longest = runs[times[0]]
        body.append([corner] + [f"{runs[tsettle]['half_error_lsb']:.4f}" for tsettle in times]
                    + [f"{runs[tsettle]['carry_error_lsb']:.4f}" for tsettle in times]
                    + [f"{longest['half_settle_ns']:.1f}", f"{longest['carry_settle_ns']:.1f}",
                       f"{longest['glitch_peak_lsb']:.2f}", f"{longest['glitch_lsb_ns']:.1f}"])
    half = max(runs[times[0]]["half_settle_ns"] for runs in by_corner.values())
    glitch = max(by_corner, key=lambda corner: by_corner[corner][times[0]]["glitch_lsb_ns"])
    _, top, below, half_code = benches.step_codes(run.record.bits)
    if run.record.unary_bits:
        edge = "the rising edge of CLK that releases the new code"
        path = (" and latches, each step in its own transient that starts at the operating point of its first "
                "code")
    else:
        edge, path = "the data edge", ""
    top_v = measure.spice_number(rload) * output_top_a(run.record)
    held = (f"These figures hold for a load that keeps each output at or below {top_v:.2f} V, as {rload} does, and "
            f"for steps that end at code {half_code}.")
    if (run.name, rload) in OUTSIDE_BENCH:
        held += " " + OUTSIDE_BENCH[run.name, rload]
    lines = _heading("Settling")
    lines += [
        f"The step bench loads each output with {rload} and {cload} to VSS (a time constant of {tau_ns:.3g} ns) and "
        f"steps the code from 0 to {half_code} and from {below} to {half_code}, the major carry, through the block's "
        f"own drivers{path}. {held} The error is \\|v(IOUT) - V({half_code})\\| at tsettle after {edge}, in LSB of "
        f"(V({top}) - V(0)) / {top} into the same load. Settling times count from the middle of {edge} until "
        "the output stays within 0.5 LSB. The "
        "glitch is the major carry's departure from a single-pole step of the same size, as its peak and as its "
        f"area (Benches, Step). Times and glitch are those of the {times[0]} runs.",
        "",
    ]
    half_step, carry = f"0 to {half_code}", f"{below} to {half_code}"
    lines += rst_table(["corner"] + [f"error {half_step} at {tsettle} (LSB)" for tsettle in times]
                    + [f"error {carry} at {tsettle} (LSB)" for tsettle in times]
                    + [f"settling {half_step} (ns)", f"settling {carry} (ns)", "glitch peak (LSB)",
                       "glitch area (LSB ns)"],
                    body, _source(run))
    lines += [
        f"The half-scale step settles within {half:.1f} ns at every corner, where a single pole of the load alone "
        f"takes tau ln({top + 1}) = {tau_ns * math.log(top + 1):.1f} ns. The largest glitch is "
        f"{by_corner[glitch][times[0]]['glitch_lsb_ns']:.1f} LSB ns with a peak of "
        f"{by_corner[glitch][times[0]]['glitch_peak_lsb']:.2f} LSB, at {glitch}.",
        "",
    ]
    return lines + _stretch(run, "step")


def _self_measurement_samples(run):
    """Sample numbers, printed figures and cell errors of each place of the self-measurement bench."""
    record = run.record
    cells = measure.cell_names(record.bits, record.unary_bits)
    names = ["recovery_error_lsb"] + [f"{kind}_{cell}_lsb" for cell in cells for kind in ("recovered", "direct")]
    places = {}
    for place, members in _sample_groups(run, run.folder / "spec" / "selfcal").items():
        if len(members) < 2:
            raise DatasheetError(f"a sigma needs at least two self-measurement samples, and {_place_text(place)} "
                                 "has one")
        samples = [sample for sample, _ in members]
        printed = [_read_printed(path / "post.log", names) for _, path in members]

        # by sample, as necma plot-selfcal takes them
        errors = {}
        for sample, figures in zip(samples, printed):
            recovered = [figures[f"recovered_{cell}_lsb"] for cell in cells]
            direct = [figures[f"direct_{cell}_lsb"] for cell in cells]
            errors[sample] = (recovered, direct, [found - measured for found, measured in zip(recovered, direct)])
        places[place] = (samples, printed, errors)
    return cells, places


def _map_name(run, places, place):
    number = f"_{list(places).index(place) + 1}" if len(places) > 1 else ""
    return f"{run.name}_selfcal_grid{number}.png"


def cell_maps(run):
    """The picture name, cells and errors of the map of every place of a segmented block's self-measurement."""
    cells, places = run.selfcal_samples
    return [(_map_name(run, places, place), cells, errors) for place, (_, _, errors) in places.items()]


def self_measurement(run):
    record = run.record
    top = 2 ** record.bits - 1
    cells, places = run.selfcal_samples
    row = run.spec_for("selfcal.recovery_error_lsb")
    spec = run.specs[row]
    lines = _heading("Self-measurement")
    if record.unary_bits:
        units = record.unary.units
        lines += [
            "The self-measurement bench follows the report on self-correcting converters (section 4(2), item 1). "
            "Every correction is taken from two readings with both outputs loaded by rload. Bit k of the binary "
            "bits is read on IOUT with the bits below it and the reference cell on IOUTB, then with the two groups "
            f"swapped. Unary cell j is read in the same way against the group of the {record.binary_bits} binary "
            f"bits and the reference cell, {units} units against {units}, with cells 1 to j - 1 on IOUT in both "
            "readings. Half the difference of the two readings' output-current differences is the correction, and "
            "the recursion of the report gives each bit's error against 2^k reference cells and each unary cell's "
            f"against {units}. The same errors are measured directly with both outputs held at vout, a bit as its "
            "group alone and a unary cell as the step in IOUT where it switches on, and the largest gap between "
            "the two is the row's figure (Benches, Self-measurement). Errors are in LSB of the full scale over "
            f"{top}. The largest error of a cell is the one of greatest magnitude over the samples, given with its "
            "sign and the number of its sample.",
            "",
        ]
    else:
        lines += [
            "The self-measurement bench follows the report on self-correcting converters (section 4(2), item 1) with "
            "the bits above the one under test held low. For each bit k, two readings are taken with both outputs "
            "loaded by rload: bit k on IOUT with the bits below it and the reference cell on IOUTB, then the two "
            "groups swapped. Half the difference of the two readings' output-current differences is the correction "
            "dI_E(k), and the recursion of the report gives each bit's error against 2^k reference cells. The same "
            "errors are measured directly, each group alone with both outputs held at vout, and the largest gap "
            "between the two is the row's figure (Benches, Self-measurement). Errors are in LSB of the full scale "
            f"over {top}. The largest error of a bit is the one of greatest magnitude over the samples, given with "
            "its sign and the number of its sample.",
            "",
        ]
    lines += [
        "On a chip the correction currents would be read by an error detector, which is the chopper block and not "
        f"part of {run.name}. Here the bench reads them from the output currents directly.",
        "",
    ]
    for place, (samples, printed, errors) in places.items():
        body = []
        for index, cell in enumerate(cells):
            recovered = np.array([errors[sample][0][index] for sample in samples])
            direct = np.array([errors[sample][1][index] for sample in samples])
            gap = np.abs(recovered - direct)
            body.append([cell if record.unary_bits else cell[1:], _signed_spread(recovered, samples),
                         _signed_spread(direct, samples), f"{gap.max():.2g}"])
        worst = np.array([figures["recovery_error_lsb"] for figures in printed])
        lines += [f"{len(samples)} mismatch samples at {_place_text(place)}:", ""]
        lines += rst_table(["cell" if record.unary_bits else "bit", "recovered error mean / sigma / largest (LSB)",
                            "direct error mean / sigma / largest (LSB)", "largest gap (LSB)"], body, _source(run))
        status = "met" if _meets(spec, worst.max()) else "missed"
        lines += [f"The largest gap over the samples is {worst.max():.2g} LSB (mean {worst.mean():.2g} LSB) against "
                  f"the row {row}, {_bound(spec)}, so the row is {status} here.", ""]
        if record.order:
            lines += _cell_map(run, _map_name(run, places, place), cells, errors)
    return lines


def _cell_map(run, name, cells, errors):
    side = len(run.record.order)
    lines = [
        f"The map shows every cluster of the {side} x {side} grid at its place in the order table, with the recovered "
        "and the direct error of greatest magnitude over the samples. The place numbered "
        f"{side * side} holds the binary bits and the reference cell, and shows the bit of greater error. "
        "``necma plot-selfcal`` draws the same map from the readings of the samples.",
        "",
        f".. image:: {name}",
        f"   :alt: recovered and direct error of every cluster of {run.name}",
        "   :width: 100%",
        "",
        "The cells below have the largest gaps between the recovered and the direct error, each at the sample of "
        "its largest gap and with its sign.",
        "",
    ]
    body = [[cell, str(sample), f"{recovered:+.4f}", f"{direct:+.4f}", f"{gap:+.5f}"]
            for cell, sample, recovered, direct, gap in plots.worst_cells(cells, errors)]
    return lines + rst_table(["cell", "sample", "recovered (LSB)", "direct (LSB)", "gap (LSB)"], body, _source(run))


def _sample_groups(run, folder):
    if not folder.is_dir():
        raise DatasheetError(f"{run.show(folder)} not found; {MAKE_SIGNOFF}")
    groups = {}
    for path in sorted(item for item in folder.iterdir() if item.is_dir()):
        match = plots.SAMPLE.match(path.name)
        if not match:
            raise DatasheetError(f"{run.show(path)} is no sample folder")
        groups.setdefault(run.place_of_folder(match.group("where")), []).append((int(match.group("sample")), path))
    if not groups:
        raise DatasheetError(f"{run.show(folder)} holds no sample")
    return {place: sorted(members) for place, members in groups.items()}


def _read_printed(path, names):
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: unparsed figure {line!r}") from None
    absent = [name for name in names if name not in figures]
    if absent:
        raise DatasheetError(f"{path} prints no {', '.join(absent)}")
    return figures


def _corner_supply(run):
    corners = records.read_toml(run.limits_path, "limits file", DatasheetError).get("corner", [])
    return {corner["name"]: corner.get("vdd") for corner in corners}


def saturation(run):
    found = _printed(run, "compliance", "command.log", ("margin_mv", "fs_change_lsb"))
    supply = _corner_supply(run)
    rows = {}
    for (corner, parameters), figures in found.items():
        parameters = dict(parameters)
        vdd = float(parameters.get("vdd", supply.get(corner, "nan")))
        rows[(corner, vdd, float(parameters["vout"]))] = figures
    places = sorted(rows, key=lambda key: (run.corners.index(key[0]), key[1], key[2]))
    body = [[corner, f"{vdd:g}", f"{vout:g}", f"{rows[(corner, vdd, vout)]['margin_mv']:.0f}",
             f"{rows[(corner, vdd, vout)]['fs_change_lsb']:+.3f}"] for corner, vdd, vout in places]
    least = min(places, key=lambda key: rows[key]["margin_mv"])
    nominal = [key for key in places if key[1] == supply.get(key[0])]
    least_nominal = min(nominal, key=lambda key: rows[key]["margin_mv"]) if nominal else None
    change = max(places, key=lambda key: abs(rows[key]["fs_change_lsb"]))
    lines = _heading("Saturation margin")
    lines += [
        f"The compliance bench finds the {2 ** run.record.bits} current sources of the extracted block by their "
        "terminals and takes, at one operating point with every input high (REF included) and both outputs held at "
        "vout, the least \\|v(VDD) - v(drain)\\| - \\|vdsat\\| over them. At that point the reference cell "
        "adds one unit to IOUT. The full-scale change is therefore taken with REF low, as the specification "
        "defines full scale, and is the fall of the current into IOUT from vout = 0.3 V to 1.2 V at the same "
        f"corner and supply, in LSB of the full scale at 0.3 V over {2 ** run.record.bits - 1} "
        "(Benches, Compliance).",
        "",
    ]
    lines += rst_table(["corner", "vdd (V)", "vout (V)", "least margin (mV)", "full-scale change (LSB)"], body,
                       _source(run))
    if least_nominal is not None:
        corner, vdd, vout = least_nominal
        lines += [f"At the specification's supply the least margin is {rows[least_nominal]['margin_mv']:.0f} mV "
                  f"({corner}, vout = {vout:g} V)."]
    corner, vdd, vout = least
    text = (f"Over every supply it is {rows[least]['margin_mv']:.0f} mV ({corner}, vdd = {vdd:g} V, "
            f"vout = {vout:g} V).")
    corner, vdd, _ = change
    text += (f" The largest full-scale change is {rows[change]['fs_change_lsb']:+.3f} LSB ({corner}, "
             f"vdd = {vdd:g} V).")
    return lines + [text, ""] + _stretch(run, "compliance")


def block(run):
    areas = [name for name, spec in run.specs.items()
             if spec["figure"] == f"{run.name}.area_um2" and not spec.get("stretch")]
    if not areas:
        raise DatasheetError(f"{run.show(run.limits_path)} holds no row on {run.name}.area_um2")
    rows = run.rows(areas[0])
    if not rows:
        raise DatasheetError(f"values.csv holds no {areas[0]} figure")
    figures = run.report["figures"]
    cells = list(dict.fromkeys(key.rsplit(".", 1)[0] for key in figures
                               if key.endswith(".area_um2") and not key.startswith("spec.")))
    body = [[cell, f"{figures[f'{cell}.area_um2']:.2f}",
             f"{figures[f'{cell}.wiring_fF']:.1f}" if f"{cell}.wiring_fF" in figures else ""] for cell in cells]
    lines = _heading("Block")
    lines += [f"The bounding box of {run.name} is {rows[0].value:.1f} {rows[0].unit}, bias, switches, drivers and "
              "rings included. The cells of the library measure as follows, with the wiring capacitance that "
              "extraction finds in each.", ""]
    return lines + rst_table(["cell", "area (um2)", "wiring (fF)"], body, _source(run)) + _stretch(run, run.name)


def uncharacterised(runs):
    body = []
    for bench in dict.fromkeys(bench for run in runs for bench in run.benches()):
        if _measuring(runs, bench) is not None:
            continue
        run = _holding(runs, bench)
        rows = run.on_bench(bench)
        reasons = []
        for name in rows:
            if run.specs[name].get("stretch"):
                continue
            item = run.item(name)
            reasons.append(item.get("pending") or f"{item.get('status')}: {item.get('text', '')}")
        body.append([bench, ", ".join(rows), "; ".join(dict.fromkeys(reasons)) or "not measured"])
    if not body:
        return []
    lines = _heading("Not characterised")
    lines += ["The benches below are not in the run, so the datasheet gives no figure for their rows. The reason "
              "is the run's open item for each row.", ""]
    return lines + rst_table(["bench", "rows", "open item"], body, _source(*runs))


# a section takes every run, the first run, or the run that measured the bench named here
SECTIONS = (
    ("every", overview),
    ("every", specification),
    ("every", ports),
    ("transfer", corners),
    ("linearity", mismatch),
    ("step", settling),
    ("compliance", saturation),
    ("selfcal", self_measurement),
    ("every", faults),
    ("first", block),
    ("every", uncharacterised),
)


def render(folder, design_path, root=None, config_path=None, monte_carlo=None, monte_carlo_config=None):
    return _render(load_runs(folder, design_path, root, config_path, monte_carlo, monte_carlo_config))


def _render(runs):
    lines = []
    for scope, section in SECTIONS:
        if scope == "every":
            lines += section(runs)
        elif scope == "first":
            lines += section(runs[0])
        elif (run := _measuring(runs, scope)) is not None:
            lines += section(run)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def write(folder, design_path, out, root=None, config_path=None, monte_carlo=None, monte_carlo_config=None):
    """The page, and beside it the pictures that it shows: the layout and, for a segmented block, the map of
    its self-measurement."""
    runs = load_runs(folder, design_path, root, config_path, monte_carlo, monte_carlo_config)
    text = _render(runs)
    out = Path(out)
    picture.render(layout_path(runs[0]), out.parent / picture_name(runs[0]))
    run = _measuring(runs, "selfcal")
    if run is not None and run.record.order:
        for name, cells, errors in cell_maps(run):
            plots.selfcal_map(cells, errors, run.record, out.parent / name)
    out.write_text(text)
    return out
