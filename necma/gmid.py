"""gm/ID tables from ngspice sweeps of the kit's 1.8 V devices, and their lookups."""

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from necma import kit, spice

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd")
PER_WIDTH = ("id", "gm", "gds", "cgg", "cgd")

RAIL_V = 1.8

# Narrow-width effects move the current density of the kit's devices by
# 45% between W = 0.42 and 2 um at L = 3 um, so every length is swept at
# several widths and lookups interpolate in 1/W between them.
FULL = {
    "widths": (0.42, 0.6, 1.0, 2.0, 4.0, 8.0),
    "lengths": (0.15, 0.18, 0.25, 0.35, 0.5, 0.65, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0),
    "vgs_step": 0.02,
    "vds_step": 0.1,
    "vsb": (0.0, 0.3, 0.6, 0.9, 1.2),
}

SMALL = {
    "widths": (1.0, 2.0),
    "lengths": (0.5, 1.0, 4.0),
    "vgs_step": 0.02,
    "vds_step": 0.3,
    "vsb": (0.0, 0.6),
}

# currents below this are the leakage floor, where gm/ID is noise
FLOOR_A_PER_UM = 1e-13


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    id_per_um: float
    gm_per_um: float
    gds_per_um: float
    vth: float
    vdsat: float
    cgg_per_um: float
    cgd_per_um: float

    @property
    def gm_id(self):
        return self.gm_per_um / self.id_per_um

    def width_um(self, current):
        return current / self.id_per_um


def _grid(step):
    count = round(RAIL_V / step)
    return np.round(np.arange(count + 1) * step, 6)


def _name(width, length):
    return f"xw{width}l{length}"


def _instance(device, width, length):
    return f"@m.{_name(width, length)}.m{DEVICES[device]}"


def _pairs(plan):
    return [(width, length) for width in range(len(plan["widths"])) for length in range(len(plan["lengths"]))]


def deck(device, corner, plan):
    """One deck sweeping every width and length of plan at one corner."""
    model = DEVICES[device]
    lines = [f"gm/ID sweep of {model} at {corner.name}", spice.model_line(corner.process), f".temp {corner.temp}"]
    if device == "nfet":
        # body on ground; the source rises by vsb
        lines += ["vbody b 0 0", "vsb s b 0", "vgs g s 0", "vds d s 0"]
    else:
        lines += [f"vbody b 0 {RAIL_V}", "vsb b s 0", "vgs s g 0", "vds s d 0"]
    for width, length in _pairs(plan):
        lines.append(f"{_name(width, length)} d g s b {model} "
                     f"W={plan['widths'][width]} L={plan['lengths'][length]} nf=1")
    lines += [".control", "set num_threads=1"]
    saved = [f"{_instance(device, width, length)}[{quantity}]"
             for width, length in _pairs(plan) for quantity in QUANTITIES]
    lines.append("save " + " ".join(saved))
    step_g, step_d = plan["vgs_step"], plan["vds_step"]
    for body, vsb in enumerate(plan["vsb"]):
        lines.append(f"alter vsb dc={vsb}")
        lines.append(f"dc vgs 0 {RAIL_V} {step_g} vds 0 {RAIL_V} {step_d}")
        for width, length in _pairs(plan):
            vectors = " ".join(f"{_instance(device, width, length)}[{quantity}]" for quantity in QUANTITIES)
            lines.append(f"wrdata w{width}l{length}b{body}.txt {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _outputs(plan):
    return [f"w{width}l{length}b{body}.txt" for body in range(len(plan["vsb"])) for width, length in _pairs(plan)]


def _collect(plan, folder):
    vgs = _grid(plan["vgs_step"])
    vds = _grid(plan["vds_step"])
    shape = (len(plan["widths"]), len(plan["lengths"]), len(plan["vsb"]), len(vds), len(vgs))
    arrays = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    for body in range(len(plan["vsb"])):
        for width, length in _pairs(plan):
            name = f"w{width}l{length}b{body}.txt"
            rows = spice.read_columns(Path(folder) / name, len(QUANTITIES))
            if len(rows) != len(vds) * len(vgs):
                raise TableError(f"{folder}: sweep {name} holds {len(rows)} points, expected {len(vds) * len(vgs)}")
            block = np.abs(np.array(rows)).reshape(len(vds), len(vgs), len(QUANTITIES))
            for position, quantity in enumerate(QUANTITIES):
                value = block[:, :, position]
                if quantity in PER_WIDTH:
                    value = value / plan["widths"][width]
                arrays[quantity][width, length, body] = value
    return vgs, vds, arrays


def build(out, corners, devices=tuple(DEVICES), plan=FULL, workers=None, about="", runs=None):
    """Sweep every device at every corner and write one table for each."""
    out = Path(out)
    runs = Path(runs) if runs else out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    jobs, keys = [], []
    for device in devices:
        for corner in corners:
            folder = runs / f"{device}_{corner.name}"
            jobs.append((deck(device, corner, plan), folder, _outputs(plan)))
            keys.append((device, corner, folder))
    spice.run_many(jobs, workers)
    written = []
    for device, corner, folder in keys:
        vgs, vds, arrays = _collect(plan, folder)
        # the sweep text is many times the size of the table
        for name in _outputs(plan):
            (folder / name).unlink()
        meta = {
            "about": about or "generated by necma.gmid from ngspice sweeps of the kit's models",
            "device": device, "model": DEVICES[device], "corner": corner.name, "process": corner.process,
            "temp": corner.temp, "models": str(kit.model_lib()),
        }
        path = out / f"{device}_{corner.name}.npz"
        np.savez_compressed(path, meta=json.dumps(meta), widths=np.array(plan["widths"]),
                            lengths=np.array(plan["lengths"]), vsb=np.array(plan["vsb"]), vds=vds, vgs=vgs,
                            **{quantity: arrays[quantity].astype(np.float32) for quantity in QUANTITIES})
        written.append(path)
    return written


class Table:
    """The sweep of one device at one corner."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} not found; run make tables")
        try:
            with np.load(path, allow_pickle=False) as data:
                self.meta = json.loads(str(data["meta"]))
                self.widths = np.array(data["widths"], dtype=float)
                self.lengths = np.array(data["lengths"], dtype=float)
                self.vsb = np.array(data["vsb"], dtype=float)
                self.vds = np.array(data["vds"], dtype=float)
                self.vgs = np.array(data["vgs"], dtype=float)
                self.arrays = {quantity: np.array(data[quantity], dtype=float) for quantity in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"gm/ID table {path} is unreadable: {error}") from None
        self.path = path
        self.device = self.meta.get("device")
        self.corner = self.meta.get("corner")
        shape = (len(self.widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        for quantity, array in self.arrays.items():
            if array.shape != shape:
                raise TableError(f"gm/ID table {path}: {quantity} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"gm/ID table {path}: {quantity} holds a value that is not finite")

    def _length(self, l_um):
        matches = np.flatnonzero(np.abs(self.lengths - l_um) < 1e-9)
        if not len(matches):
            raise TableError(f"L = {l_um} um is not in {self.path} (tabulated: {list(self.lengths)})")
        return int(matches[0])

    def _width(self, w_um):
        if w_um < self.widths[0] - 1e-9 or w_um > self.widths[-1] + 1e-9:
            raise TableError(f"W = {w_um} um lies outside the widths of {self.path} "
                             f"({self.widths[0]} to {self.widths[-1]} um)")
        if len(self.widths) == 1:
            return 0, 0, 0.0
        upper = int(np.clip(np.searchsorted(self.widths, w_um), 1, len(self.widths) - 1))
        lower = upper - 1
        inverse = 1 / self.widths
        fraction = (inverse[lower] - 1 / w_um) / (inverse[lower] - inverse[upper])
        return lower, upper, float(np.clip(fraction, 0, 1))

    @staticmethod
    def _between(axis, value, name):
        if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
            raise TableError(f"{name} = {value} V lies outside the table ({axis[0]} to {axis[-1]} V)")
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        lower = upper - 1
        fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, float(np.clip(fraction, 0, 1))

    def curves(self, l_um, w_um, vds, vsb=0.0):
        """Every quantity against vgs at one length, width, vds and vsb."""
        length = self._length(l_um)
        w0, w1, fw = self._width(w_um)
        d0, d1, fd = self._between(self.vds, vds, "vds")
        b0, b1, fb = self._between(self.vsb, vsb, "vsb")
        result = {}
        for quantity, array in self.arrays.items():
            total = 0.0
            for width, weight_w in ((w0, 1 - fw), (w1, fw)):
                plane = array[width, length]
                for body, weight_b in ((b0, 1 - fb), (b1, fb)):
                    total = total + weight_w * weight_b * (plane[body, d0] * (1 - fd) + plane[body, d1] * fd)
            result[quantity] = total
        return result

    def _point(self, curves, vgs):
        values = {quantity: float(np.interp(vgs, self.vgs, curves[quantity])) for quantity in QUANTITIES}
        return Point(vgs=float(vgs), id_per_um=values["id"], gm_per_um=values["gm"], gds_per_um=values["gds"],
                     vth=values["vth"], vdsat=values["vdsat"], cgg_per_um=values["cgg"], cgd_per_um=values["cgd"])

    def at_vgs(self, l_um, w_um, vgs, vds, vsb=0.0):
        self._between(self.vgs, vgs, "vgs")
        return self._point(self.curves(l_um, w_um, vds, vsb), vgs)

    def branch(self, l_um, w_um, vds, vsb=0.0):
        """vgs and gm/ID from the peak of gm/ID up to the top of the sweep."""
        curves = self.curves(l_um, w_um, vds, vsb)
        current = curves["id"]
        valid = current > FLOOR_A_PER_UM
        if not np.any(valid):
            raise TableError(f"{self.path}: no current above the leakage floor at L = {l_um} um, vds = {vds} V")
        ratio = np.where(valid, curves["gm"] / np.where(valid, current, 1.0), 0.0)
        peak = int(np.argmax(ratio))
        return self.vgs[peak:], ratio[peak:], curves

    def at_gm_id(self, l_um, w_um, gm_id, vds, vsb=0.0):
        vgs, ratio, curves = self.branch(l_um, w_um, vds, vsb)
        where = f"at L = {l_um} um, W = {w_um} um, vds = {vds} V in {self.path}"
        if gm_id > ratio[0]:
            raise TableError(f"gm/ID = {gm_id} /V is above the peak {ratio[0]:.2f} /V {where}")
        if gm_id < ratio.min():
            raise TableError(f"gm/ID = {gm_id} /V is below the table's least {ratio.min():.2f} /V {where}")
        # a small bump in moderate inversion can cross the target more than
        # once above the peak; the crossing at the highest vgs is taken
        above = ratio - gm_id
        crossings = np.flatnonzero(above[:-1] * above[1:] <= 0)
        if not len(crossings):
            return self._point(curves, float(vgs[0]))
        index = int(crossings[-1])
        span = ratio[index + 1] - ratio[index]
        fraction = 0.0 if span == 0 else (gm_id - ratio[index]) / span
        target = float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))
        return self._point(curves, target)

    def at_density(self, l_um, w_um, id_per_um, vds, vsb=0.0):
        curves = self.curves(l_um, w_um, vds, vsb)
        current = curves["id"]
        rising = np.flatnonzero(current > FLOOR_A_PER_UM)
        if not len(rising):
            raise TableError(f"{self.path}: no current above the leakage floor at L = {l_um} um")
        start = rising[0]
        if not np.all(np.diff(current[start:]) > 0):
            raise TableError(f"{self.path}: drain current does not rise with vgs at L = {l_um} um, vds = {vds} V")
        if not current[start] <= id_per_um <= current[-1]:
            raise TableError(f"current density {id_per_um:.3e} A/um lies outside the table at L = {l_um} um, "
                             f"W = {w_um} um, vds = {vds} V ({current[start]:.3e} to {current[-1]:.3e})")
        target = float(np.interp(np.log(id_per_um), np.log(current[start:]), self.vgs[start:]))
        return self._point(curves, target)

    def width_for(self, current, l_um, gm_id, vds, vsb=0.0, steps=30):
        """Width that carries current at gm_id, with the density of that width."""
        w_um = float(np.clip(2.0, self.widths[0], self.widths[-1]))
        for _ in range(steps):
            point = self.at_gm_id(l_um, w_um, gm_id, vds, vsb)
            wanted = point.width_um(current)
            if not self.widths[0] - 1e-9 <= wanted <= self.widths[-1] + 1e-9:
                raise TableError(f"{current:.3e} A at gm/ID = {gm_id} /V and L = {l_um} um needs W = {wanted:.3f} um, "
                                 f"outside the widths of {self.path}")
            if abs(wanted - w_um) < 1e-4:
                return wanted, point
            w_um = wanted
        raise TableError(f"the width for {current:.3e} A at gm/ID = {gm_id} /V, L = {l_um} um did not settle")


class Tables:
    """Every table of a folder, loaded on first use."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self._loaded = {}

    def get(self, device, corner):
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
        key = (device, corner)
        if key not in self._loaded:
            table = Table(self.folder / f"{device}_{corner}.npz")
            if table.device != device or table.corner != corner:
                raise TableError(f"{table.path} holds {table.device} at {table.corner}, "
                                 f"expected {device} at {corner}")
            self._loaded[key] = table
        return self._loaded[key]
