"""necma dac: a block from a resolution and a unit current, ready for signoff."""

import math
import os
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from necma import benches, datasheet, gmid, kit, pelgrom, sizing, specification, spice, views
from necma import design as design_record

DEFAULT_TABLES = Path("build/tables")
BUILD = Path("build")
KEPT = ("designs", "signoff")


class GenerateError(Exception):
    pass


@dataclass(frozen=True)
class Request:
    bits: int
    unit_current_a: float
    name: str
    out: Path
    kit: str = kit.DEFAULT_KIT

    @property
    def command(self):
        return f"necma dac --bits {self.bits} --unit-current {benches.amps(self.unit_current_a)} --name {self.name}"

    @property
    def paths(self):
        return specification.Paths(self.out.as_posix(), self.name)


def _inside(path, folder):
    path, folder = Path(os.path.abspath(path)), Path(os.path.abspath(folder))
    return path == folder or folder in path.parents


def check(bits, unit_current_a, name=None, out=None, kit_name=kit.DEFAULT_KIT):
    """What can be refused without the tables. The unit current's range is the sizing's to check, because it
    depends on the resolution's sigma(I)/I limit."""
    design_record.check_bits(bits)
    name = design_record.check_name(f"dac{bits}" if name is None else name)
    kit.check_kit(kit_name)
    if isinstance(unit_current_a, bool) or not isinstance(unit_current_a, (int, float)) \
            or not math.isfinite(unit_current_a):
        raise GenerateError(f"a unit current of {unit_current_a!r} is refused, because it is not a number of amperes")
    out = Path(out) if out is not None else BUILD / name
    for folder in KEPT:
        if _inside(out, folder):
            raise GenerateError(f"output folder {out} is refused, because {folder}/ holds the project's own "
                                "records and configurations")
    return Request(bits, float(unit_current_a), name, out, kit_name)


def build_tables(folder, corners, workers=None, show=print):
    """Build the gm/ID tables and the mismatch record that the folder lacks, as necma tables would."""
    folder = Path(folder)
    missing = [(device, corner) for device in gmid.DEVICES for corner in corners
               if not (folder / f"{device}_{corner.name}.npz").is_file()]
    mismatch = folder / "pelgrom.json"
    if not missing and mismatch.is_file():
        return []
    workers = workers or spice.cores()
    parts = [f"{len(missing)} gm/ID table{'s' if len(missing) > 1 else ''}"] if missing else []
    parts += [] if mismatch.is_file() else ["the mismatch record"]
    show(f"building {' and '.join(parts)} that {folder} lacks, on {workers} cores")

    # one sweep for each table, so that each is reported as it ends
    written = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(gmid.build, folder, [corner], devices=(device,), workers=1): (device, corner)
                for device, corner in missing}
        try:
            for job in as_completed(jobs):
                device, corner = jobs[job]
                for path in job.result():
                    show(f"{device} at {corner.name}: {path}")
                    written.append(path)
        except BaseException:
            for job in jobs:
                job.cancel()
            raise

    if not mismatch.is_file():
        results = pelgrom.extract_all(folder / "pelgrom", workers=workers)
        failed = [result.device for result in results if not result.agrees]
        if failed:
            raise GenerateError(f"the extracted mismatch of {', '.join(failed)} disagrees with the kit's constant, "
                                f"so {mismatch} is not written")
        pelgrom.write(results, mismatch)
        for result in results:
            show(f"{result.device} mismatch, A_VT {1e3 * result.pooled_kit.a_vt:.3f} mV um: {mismatch}")
        written.append(mismatch)
    return written


def size(request, template, tables=DEFAULT_TABLES):
    """The sizing of the request, with the area bound of the block's own limits."""
    folder = Path(tables)
    corners = spice.corners(template.limits_path)
    tables = gmid.Tables(folder)
    for device in gmid.DEVICES:
        for corner in corners:
            tables.get(device, corner.name)
    mismatch = folder / "pelgrom.json"
    if not mismatch.is_file():
        raise sizing.SizingError(f"mismatch record {mismatch} not found (make tables writes it)")
    coefficients = {result.device: result for result in pelgrom.load(mismatch)}
    if "pfet" not in coefficients:
        raise sizing.SizingError(f"{mismatch} holds no pfet coefficient")

    scale = specification.Scale(request.name, request.bits, request.unit_current_a, template)
    goals = sizing.goals_from_limits(template.limits_path, bits=request.bits, unit_current_a=request.unit_current_a,
                                     max_block_area_um2=scale.area_um2())
    # the upper end of the interval, so that an estimate low by chance does not undersize the unit
    a_vt = coefficients["pfet"].pooled_kit.high * 1e3
    return sizing.size(tables, corners, goals, a_vt)


def record_text(result, request):
    text = sizing.record_text(result, name=request.name, kit_name=request.kit, command="dac")
    record = design_record.parse(tomllib.loads(text), request.paths.design)
    return text, record


# datasheet stub

PREDICTIONS = {
    "a_vt_mv_um": ("A_VT of the pfet", "mV um"),
    "unit_gm_id": ("gm/ID of the unit at tt", "1/V"),
    "sigma_i_pct": ("sigma(I)/I of the unit", "%"),
    "sigma_limit_pct": ("largest sigma(I)/I for the yield target", "%"),
    "target_yield": ("yield target of each linearity row", ""),
    "dnl_yield": ("DNL yield", ""),
    "inl_yield": ("INL yield", ""),
    "dnl_mean_lsb": ("mean of the largest \\|DNL\\|", "LSB"),
    "dnl_3sigma_lsb": ("mean + 3 sigma of the largest \\|DNL\\|", "LSB"),
    "margin_mv": ("least saturation margin", "mV"),
    "margin_corner": ("corner of the least margin", ""),
    "margin_vout": ("vout of the least margin", "V"),
    "supply_margin_mv": ("least margin at the supply stretch", "mV"),
    "supply_margin_vdd": ("supply of that margin", "V"),
    "core_area_um2": ("matrix area, dummies included", "um2"),
    "block_area_um2": ("block area as drawn", "um2"),
    "driver_load_ff": ("switch gate load of the MSB driver", "fF"),
}


def _size(device):
    return f"{device.w_um:g} / {device.l_um:g}"


def datasheet_text(record, prediction, request, template_name):
    paths = request.paths
    unit = benches.amps(record.unit_current_a).replace("u", " uA")
    top = record.bits - 1
    lines = [record.name, "=" * len(record.name), "",
             f".. generated by necma.generate with the command {request.command}", "",
             f"{record.name} is a {record.bits}-bit binary-weighted current-steering DAC in SKY130 1.8 V devices. "
             "It sources current from VDD into IOUT for every bit whose input is high and into IOUTB for every "
             f"other bit, from a unit current of {unit} set by the current drawn out of IBIAS. The reference cell, "
             "one more unit, is steered by REF. The figures on this page are the predictions of the sizing, "
             "because the block is not signed off yet.", ""]

    lines += ["Ports", "-----", ""]
    lines += datasheet.rst_table(("port", "direction", "meaning"), [
        ("VDD", "supply", f"{record.vdd_v:g} V, also the n-well and the n-tap guard ring"),
        ("VSS", "supply", "ground, the substrate and the p-tap guard ring"),
        ("IBIAS", "input", f"bias current drawn out of the block, {unit} in every testbench"),
        (f"D0 to D{top}", "input", f"binary code, D{top} the MSB, logic high steers the bit to IOUT"),
        ("REF", "input", "logic high steers the reference cell to IOUT"),
        ("IOUT", "output", "sum of the selected cells"),
        ("IOUTB", "output", "sum of the other cells"),
    ])

    lines += ["Cells", "-----", ""]
    units = [(f"bit {bit.index}", f"{bit.units} unit source{'s' if bit.units > 1 else ''}", _size(bit.unit))
             for bit in record.bit]
    lines += datasheet.rst_table(("cell", "devices", "W / L (um)"), [
        ("unit source", "1 pfet", _size(record.unit_source)),
        ("dummy", "1 pfet", _size(record.dummy)),
        ("bias diode", "1 pfet", _size(record.bias_diode)),
        ("switch pair", "2 pfet", _size(record.switch_pair)),
        ("driver", "2 inverters", f"nfet {_size(record.driver_nfet)}, pfet {_size(record.driver_pfet)}"),
        ("reference", "1 unit source", _size(record.reference.unit)),
    ] + units)

    lines += ["Predicted figures", "-----------------", "",
              f"The sizing predicts these figures from the gm/ID tables and the mismatch coefficients, and "
              f"{paths.design} holds them.", ""]
    rows = []
    for key, value in prediction.items():
        if isinstance(value, dict):
            continue
        label, unit_text = PREDICTIONS.get(key, (key, ""))
        rows.append((label, f"{value:g}" if isinstance(value, float) else str(value), unit_text))
    lines += datasheet.rst_table(("figure", "value", "unit"), rows)

    lines += ["Signoff", "-------", "",
              f"The limits are in {paths.limits}, scaled from {template_name}'s specification as each row's about "
              "says. "
              "The block is signed off from the project's root with the command below, and its figures then "
              "replace the predictions above.", "",
              f"   ``signoff run {paths.configuration}``", ""]
    return "\n".join(lines)


# chain

@dataclass
class Result:
    request: Request
    sizing: dict
    record: design_record.Design
    views: views.Views
    files: list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)


def _move(staging, out):
    moved = []
    for path in sorted(staging.rglob("*")):
        if path.is_file():
            target = out / path.relative_to(staging)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            moved.append(target)
    return moved


def run(bits, unit_current_a, name=None, out=None, tables=DEFAULT_TABLES, limits=specification.TEMPLATE_LIMITS,
        template_design=specification.TEMPLATE_DESIGN, kit_name=kit.DEFAULT_KIT):
    """Size, draw and write a block into out (build/NAME unless given).

    Missing tables are built first, and nothing else is written before the sizing.
    """
    request = check(bits, unit_current_a, name, out, kit_name)
    template = specification.load(limits, template_design)
    seconds = {}

    start = time.perf_counter()
    build_tables(tables, spice.corners(template.limits_path))
    seconds["tables"] = time.perf_counter() - start

    start = time.perf_counter()
    result = size(request, template, tables)
    text, record = record_text(result, request)
    seconds["sizing"] = time.perf_counter() - start

    paths = request.paths
    request.out.parent.mkdir(parents=True, exist_ok=True)
    # every file is built beside the output first, so that a failure leaves an earlier block whole
    with tempfile.TemporaryDirectory(prefix=f".{request.name}-", dir=request.out.parent) as staging:
        staging = Path(staging)

        start = time.perf_counter()
        drawn = views.write(record, staging)
        seconds["drawing"] = time.perf_counter() - start

        start = time.perf_counter()
        relative = {key: Path(getattr(paths, key)).relative_to(request.out)
                    for key in ("design", "limits", "setting", "configuration", "benches", "datasheet")}
        (staging / relative["design"]).parent.mkdir(parents=True, exist_ok=True)
        (staging / relative["design"]).write_text(text)
        scale = specification.Scale.of(record, template)
        benches.write(record, staging / relative["benches"], specification.conditions(scale))
        (staging / relative["limits"]).parent.mkdir(parents=True, exist_ok=True)
        (staging / relative["limits"]).write_text(specification.limits_text(scale, request.command))
        (staging / relative["setting"]).write_text(specification.setting_text(request.command))
        (staging / relative["configuration"]).write_text(
            specification.configuration_text(record, paths, request.command))
        (staging / relative["datasheet"]).write_text(
            datasheet_text(record, tomllib.loads(text)["prediction"], request, template.name))
        files = _move(staging, request.out)
        seconds["writing"] = time.perf_counter() - start

    drawn.folder = request.out
    return Result(request, result, record, drawn, files, seconds)
