"""Threshold mismatch (Pelgrom) coefficients from ngspice Monte Carlo runs of device arrays."""

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from necma import kit, spice

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# W x L in um
GEOMETRIES = ((0.5, 0.5), (1.0, 1.0), (2.2, 4.0), (4.0, 8.0))
SAMPLES = 200
SEED = 4101
WORKERS = 3
LEVEL = 0.95

MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15

# The Wilson-Hilferty quantiles are tested to 1% from 10 degrees of freedom
# up, so smaller samples are refused.
MIN_SAMPLES = 11

# The pfet's |VT| is 0.88 to 1.04 V over these sizes at tt, so at |VGS| = 0.9 V
# it runs near or below threshold. The estimate from the current still holds
# because gm/ID is taken at the same bias.
RAIL_V = 1.8
BIAS_V = 0.9
TT = spice.Corner("tt", "tt", RAIL_V, 27.0)

QUANTITIES = ("vth", "id", "gm")
GROUP = 50
GENERATOR = "necma.pelgrom"


class PelgromError(Exception):
    pass


@dataclass(frozen=True)
class Pooled:
    a_vt: float
    low: float
    high: float
    dof: int


@dataclass(frozen=True)
class Geometry:
    w_um: float
    l_um: float
    count: int
    seed: int
    vth_mean: float
    sigma_vt: float
    sigma_vt_low: float
    sigma_vt_high: float
    a_vt: float
    a_vt_low: float
    a_vt_high: float
    current_mean: float
    current_spread: float
    gm_id: float
    a_vt_current: float
    kit_scale: float
    kit_a_vt: float
    agrees: bool


@dataclass(frozen=True)
class Extraction:
    device: str
    model: str
    process: str
    temp: float
    kit_constant: float
    geometries: tuple
    pooled: Pooled
    pooled_current: Pooled
    pooled_kit: Pooled
    agrees: bool


# kit constant

def matching_file(kit_name=kit.DEFAULT_KIT):
    return kit.kit_path(kit_name) / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def kit_constant(device, path=None):
    """sw_mm_vth0 of one device in V um, as the kit's global model file states it."""
    model = _model(device)
    path = Path(path) if path is not None else matching_file()
    if not path.is_file():
        raise PelgromError(f"model file {path} not found")
    name = f"sw_mm_vth0_{model}"
    found = re.findall(rf"^\s*\+?\s*{re.escape(name)}\s*=\s*([^\s;]*)", path.read_text(), re.M)
    if not found:
        raise PelgromError(f"{path} states no {name}")
    if len(found) > 1:
        raise PelgromError(f"{path} states {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise PelgromError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PelgromError(f"{path}: {name} = {found[0]} is not a positive constant")
    return value


def fet_file(kit_name=kit.DEFAULT_KIT):
    return kit.kit_path(kit_name) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


class _Names(dict):
    def __missing__(self, name):
        return 0.0


def kit_scale(device, w_um, l_um, path=None):
    """Size factor that the device's model applies to its threshold mismatch.

    The nfet_01v8 model multiplies its whole threshold shift, mismatch
    included, by a factor of W and L, so its one-sigma shift is the constant
    over sqrt(W L) times that factor. The factor is found by evaluating the
    model's own delvto expression with the constant set to one and every
    other shift set to zero.
    """
    model = _model(device)
    path = Path(path) if path is not None else fet_file()
    if not path.is_file():
        raise PelgromError(f"model file {path} not found")
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", path.read_text(), re.M | re.S)
    if not match:
        raise PelgromError(f"{path} holds no subcircuit {model}")
    body = re.sub(r"\n\+", " ", match.group(0))
    assignments = re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", body)
    if not any(name == "delvto" for name, _ in assignments):
        raise PelgromError(f"{path}: {model} has no delvto expression")
    expressions = dict(assignments)
    names = _Names(l=l_um, w=w_um, mult=1.0, nf=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0,
                   sqrt=math.sqrt, AGAUSS=lambda *arguments: 1.0, agauss=lambda *arguments: 1.0)
    names[f"sw_mm_vth0_{model}"] = 1.0
    fixed = set(names)

    def evaluate(name, depth=0):
        if depth > 10:
            raise PelgromError(f"{path}: {model} parameters refer to each other in a loop")
        expression = expressions[name]
        for used in set(re.findall(r"[A-Za-z_]\w*", expression)):
            if used in expressions and used not in fixed and used not in names:
                names[used] = evaluate(used, depth + 1)
        try:
            return float(eval(expression, {"__builtins__": {}}, names))
        except Exception as error:
            raise PelgromError(f"{path}: {model} {name} = {{{expression}}} cannot be evaluated ({error})") from None

    shift = evaluate("delvto")
    scale = abs(shift) * math.sqrt(w_um * l_um)
    if not math.isfinite(scale) or scale == 0:
        raise PelgromError(f"{path}: {model} delvto holds no threshold mismatch")
    return scale


def _model(device):
    if device not in DEVICES:
        raise PelgromError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    return DEVICES[device]


# statistics

def normal_quantile(probability):
    if not 0 < probability < 1:
        raise PelgromError(f"probability {probability} lies outside (0, 1)")
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chi2_quantile(probability, dof):
    """Wilson-Hilferty approximation of the chi-square quantile."""
    if dof < 1:
        raise PelgromError(f"chi-square quantile needs at least one degree of freedom, got {dof}")
    term = 2 / (9 * dof)
    base = 1 - term + normal_quantile(probability) * math.sqrt(term)
    if base <= 0:
        raise PelgromError(f"Wilson-Hilferty fails at p = {probability} with {dof} degrees of freedom")
    return dof * base**3


def sigma_bounds(sigma, dof, level=LEVEL):
    tail = (1 - level) / 2
    return (sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
            sigma * math.sqrt(dof / chi2_quantile(tail, dof)))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < MIN_SAMPLES:
        raise PelgromError(f"a spread needs at least {MIN_SAMPLES} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise PelgromError("a sample holds a value that is not finite")
    sigma = float(np.std(values, ddof=1))
    if sigma == 0:
        raise PelgromError("the sample has no spread, so the mismatch models were not in effect")
    return sigma


def pool(entries, level=LEVEL):
    """entries: (count, sigma in V, W L in um2) of each geometry."""
    entries = sorted((int(count), float(sigma), float(area)) for count, sigma, area in entries)
    if not entries:
        raise PelgromError("nothing to pool")
    dof = sum(count - 1 for count, _, _ in entries)
    variance = sum((count - 1) * sigma**2 * area for count, sigma, area in entries) / dof
    a_vt = math.sqrt(variance)
    low, high = sigma_bounds(a_vt, dof, level)
    return Pooled(a_vt, low, high, dof)


def inside(low, high, value):
    return low <= value <= high


def summarize(w_um, l_um, seed, vth, current, gm, constant, level=LEVEL, scale=1.0):
    """One geometry from the vth, drain current and gm of its instances."""
    vth = np.asarray(vth, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    if not len(vth) == len(current) == len(gm):
        raise PelgromError(f"W={w_um} L={l_um}: {len(vth)} vth, {len(current)} id and {len(gm)} gm values")
    count = len(vth)
    root_area = math.sqrt(w_um * l_um)

    sigma = spread(vth)
    low, high = sigma_bounds(sigma, count - 1, level)

    # second estimate: sigma(I)/I over gm/ID
    current_mean = float(np.mean(current))
    current_spread = spread(current) / current_mean
    gm_id = float(np.mean(gm)) / current_mean
    a_vt_current = current_spread / gm_id * root_area

    return Geometry(w_um=w_um, l_um=l_um, count=count, seed=seed, vth_mean=float(np.mean(vth)),
                    sigma_vt=sigma, sigma_vt_low=low, sigma_vt_high=high,
                    a_vt=sigma * root_area, a_vt_low=low * root_area, a_vt_high=high * root_area,
                    current_mean=current_mean, current_spread=current_spread, gm_id=gm_id,
                    a_vt_current=a_vt_current, kit_scale=scale, kit_a_vt=constant * scale,
                    agrees=inside(low * root_area, high * root_area, constant * scale))


def assemble(device, geometries, constant, level=LEVEL):
    geometries = tuple(geometries)
    pooled = pool(((item.count, item.sigma_vt, item.w_um * item.l_um) for item in geometries), level)
    pooled_current = pool(((item.count, item.a_vt_current / math.sqrt(item.w_um * item.l_um), item.w_um * item.l_um)
                           for item in geometries), level)

    # each geometry's spread over its model size factor estimates the constant
    pooled_kit = pool(((item.count, item.sigma_vt / item.kit_scale, item.w_um * item.l_um)
                       for item in geometries), level)
    return Extraction(device=device, model=_model(device), process=TT.process, temp=TT.temp,
                      kit_constant=constant, geometries=geometries, pooled=pooled,
                      pooled_current=pooled_current, pooled_kit=pooled_kit,
                      agrees=inside(pooled_kit.low, pooled_kit.high, constant))


# decks

def geometry_name(w_um, l_um):
    return f"w{w_um:g}_l{l_um:g}".replace(".", "p")


def seed_for(device, index, base=SEED):
    return base + 100 * list(DEVICES).index(device) + index


def _vector(model, index, quantity):
    return f"@m.xm{index}.m{model}[{quantity}]"


def _groups(samples):
    return [range(start, min(start + GROUP, samples)) for start in range(0, samples, GROUP)]


def _outputs(samples):
    return [f"{quantity}_{number}.txt" for number in range(len(_groups(samples))) for quantity in QUANTITIES]


def deck(device, w_um, l_um, samples, seed):
    model = _model(device)
    lines = [f"threshold mismatch of {samples} {model} W={w_um} L={l_um} seed {seed}",
             spice.model_line(TT.process, mismatch=True), f".temp {TT.temp}", f".option seed={seed}"]

    # bias
    if device == "nfet":
        lines += [f"vg g 0 {BIAS_V}", f"vd d 0 {BIAS_V}"]
        rail = "0"
    else:
        lines += [f"vs s 0 {RAIL_V}", f"vg g 0 {RAIL_V - BIAS_V:g}", f"vd d 0 {RAIL_V - BIAS_V:g}"]
        rail = "s"

    # array
    for index in range(samples):
        lines.append(f"xm{index} d g {rail} {rail} {model} W={w_um} L={l_um} nf=1")

    lines += [".control", "op"]
    for number, group in enumerate(_groups(samples)):
        for quantity in QUANTITIES:
            vectors = " ".join(_vector(model, index, quantity) for index in group)
            lines.append(f"wrdata {quantity}_{number}.txt {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _collect(folder, samples):
    columns = {}
    for quantity in QUANTITIES:
        values = []
        for number, group in enumerate(_groups(samples)):
            path = Path(folder) / f"{quantity}_{number}.txt"
            rows = spice.read_columns(path, len(group))
            if len(rows) != 1:
                raise PelgromError(f"{path} holds {len(rows)} rows, expected one operating point")
            values += rows[0]
        columns[quantity] = np.array(values)
    return columns


def _check_plan(geometries, samples):
    if samples < MIN_SAMPLES:
        raise PelgromError(f"{samples} samples per geometry are too few (at least {MIN_SAMPLES})")
    if not geometries:
        raise PelgromError("no geometry to run")
    for w_um, l_um in geometries:
        if w_um < MIN_WIDTH_UM or l_um < MIN_LENGTH_UM:
            raise PelgromError(f"W={w_um} L={l_um} um is below the least W {MIN_WIDTH_UM} um "
                               f"or L {MIN_LENGTH_UM} um")


def extract_all(folder, devices=tuple(DEVICES), geometries=GEOMETRIES, samples=SAMPLES, seed=SEED,
                workers=WORKERS, matching_path=None, fet_path=None):
    """Run every device and geometry under folder/<device>_<geometry>/, with one pool of workers."""
    folder = Path(folder)
    _check_plan(geometries, samples)
    constants = {device: kit_constant(device, matching_path) for device in devices}
    scales = {(device, w_um, l_um): kit_scale(device, w_um, l_um, fet_path)
              for device in devices for w_um, l_um in geometries}

    jobs, keys = [], []
    for device in devices:
        for index, (w_um, l_um) in enumerate(geometries):
            run_seed = seed_for(device, index, seed)
            place = folder / f"{device}_{geometry_name(w_um, l_um)}"
            jobs.append((deck(device, w_um, l_um, samples, run_seed), place, _outputs(samples)))
            keys.append((device, w_um, l_um, run_seed, place))
    spice.run_many(jobs, workers)

    found = {device: [] for device in devices}
    for device, w_um, l_um, run_seed, place in keys:
        columns = _collect(place, samples)
        found[device].append(summarize(w_um, l_um, run_seed, columns["vth"], columns["id"], columns["gm"],
                                       constants[device], scale=scales[(device, w_um, l_um)]))
    return [assemble(device, found[device], constants[device]) for device in devices]


def extract(folder, device, geometries=GEOMETRIES, samples=SAMPLES, seed=SEED, workers=WORKERS,
            matching_path=None, fet_path=None):
    return extract_all(folder, (device,), geometries, samples, seed, workers, matching_path, fet_path)[0]


# records

def write(results, path):
    if isinstance(results, Extraction):
        results = [results]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "generator": GENERATOR,
        "about": f"generated by {GENERATOR} from ngspice Monte Carlo runs of the kit's {TT.process}_mm models",
        "units": "voltages in V, A_VT in V um, currents in A, gm/ID in 1/V",
        "devices": [asdict(result) for result in results],
    }
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def _value(kind, value, where):
    if kind is bool:
        if isinstance(value, bool):
            return value
    elif kind is int:
        if isinstance(value, int) and not isinstance(value, bool):
            return value
    elif kind is float:
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            return float(value)
    elif kind is str:
        if isinstance(value, str):
            return value
    raise PelgromError(f"{where} = {value!r} is not a {kind.__name__}")


def _record(cls, data, where, nested=None):
    nested = nested or {}
    if not isinstance(data, dict):
        raise PelgromError(f"{where} is not a table")
    missing = [field.name for field in fields(cls) if field.name not in data]
    if missing:
        raise PelgromError(f"{where} lacks {', '.join(missing)}")
    values = {}
    for field in fields(cls):
        place = f"{where}.{field.name}"
        if field.name in nested:
            values[field.name] = nested[field.name](data[field.name], place)
        else:
            values[field.name] = _value(field.type, data[field.name], place)
    return cls(**values)


def _geometries(items, where):
    if not isinstance(items, list) or not items:
        raise PelgromError(f"{where} is not a list of geometries")
    return tuple(_record(Geometry, item, f"{where}[{index}]") for index, item in enumerate(items))


def _pooled(data, where):
    return _record(Pooled, data, where)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"mismatch record {path} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PelgromError(f"mismatch record {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        raise PelgromError(f"{path} was not generated by {GENERATOR}")
    devices = data.get("devices")
    if not isinstance(devices, list) or not devices:
        raise PelgromError(f"{path} holds no devices")
    nested = {"geometries": _geometries, "pooled": _pooled, "pooled_current": _pooled, "pooled_kit": _pooled}
    return [_record(Extraction, item, f"{path.name}: devices[{index}]", nested)
            for index, item in enumerate(devices)]


# report

def table(results):
    percent = round(LEVEL * 100)
    header = ("device", "W um", "L um", "n", "sigma mV", f"A_VT mV um ({percent}%)", "A_VT(I)", "kit at W L", "agrees")
    rows = [header]
    for result in results:
        for item in result.geometries:
            rows.append((result.device, f"{item.w_um:g}", f"{item.l_um:g}", str(item.count),
                         f"{item.sigma_vt * 1e3:.3f}", _span(item.a_vt, item.a_vt_low, item.a_vt_high),
                         f"{item.a_vt_current * 1e3:.3f}", f"{item.kit_a_vt * 1e3:.3f}",
                         "yes" if item.agrees else "no"))
        pooled = result.pooled_kit
        rows.append((result.device, "constant", "", str(pooled.dof), "", _span(pooled.a_vt, pooled.low, pooled.high),
                     "", f"{result.kit_constant * 1e3:.3f}", "yes" if result.agrees else "no"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def _span(value, low, high):
    return f"{value * 1e3:.3f} [{low * 1e3:.3f}, {high * 1e3:.3f}]"


def show(results, stream=None):
    print(table(results), file=stream or sys.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m necma.pelgrom", description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the runs and pelgrom.json")
    parser.add_argument("--device", action="append", choices=list(DEVICES), help="default: every device")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    try:
        results = extract_all(options.out, tuple(options.device or DEVICES), samples=options.samples,
                              seed=options.seed, workers=options.workers)
    except (PelgromError, spice.SpiceError, kit.KitError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    write(results, options.out / "pelgrom.json")
    show(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
