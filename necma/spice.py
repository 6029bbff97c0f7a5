"""ngspice decks: one folder and one thread for each run."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from necma import kit, records

# a safety net against a hung simulator; a run that reaches it fails
TIMEOUT_S = 1800

_ERROR = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                    r"simulation\(s\) aborted|no such vector|unknown subckt", re.I | re.M)


class SpiceError(Exception):
    pass


# the ngspice start-up of every bench, as the [spice] table that each block's signoff configuration includes
SETTING = Path(__file__).resolve().parents[1] / "signoff" / "spice.toml"


@dataclass(frozen=True)
class Setting:
    init: tuple
    options: str

    def option_line(self):
        return f".option {self.options}" if self.options else ""


def setting(path=SETTING):
    """The .spiceinit lines and .option of a [spice] table."""
    data = records.read_toml(Path(path), "ngspice setting", SpiceError)
    table = data.get("spice")
    if not isinstance(table, dict):
        raise SpiceError(f"{path} holds no [spice] table")
    init, options = table.get("init", []), table.get("options", "")
    if not isinstance(init, list) or not all(isinstance(line, str) for line in init):
        raise SpiceError(f"{path}: spice.init must be a list of .spiceinit lines")
    if not isinstance(options, str):
        raise SpiceError(f"{path}: spice.options must be one string")
    unknown = sorted(set(table) - {"init", "options"})
    if unknown:
        raise SpiceError(f"{path}: spice.{unknown[0]} is not read here")
    return Setting(tuple(init), options)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def corners(limits_path):
    """The [[corner]] tables of a limits file, in their order."""
    path = Path(limits_path)
    data = records.read_toml(path, "limits file", SpiceError)
    found = []
    for table in data.get("corner", []):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {table!r} is incomplete ({error})") from None
        if corner.process not in PROCESSES:
            raise SpiceError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        found.append(corner)
    if not found:
        raise SpiceError(f"{path} holds no [[corner]]")
    return found


def model_line(process, mismatch=False, kit_name=kit.DEFAULT_KIT):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    section = f"{process}_mm" if mismatch else process
    return f".lib {kit.model_lib(kit_name)} {section}"


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, outputs=(), init=()):
    """Run one deck in its own folder; every file in outputs must appear; init adds .spiceinit lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in ("set num_threads=1", *init)))
    deck_path = folder / "run.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice(), "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice in {folder} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited with {result.returncode}:\n{_tail(log)}")
    match = _ERROR.search(log)
    if match:
        raise SpiceError(f"ngspice in {folder} reported '{match.group(0).strip()}':\n{_tail(log)}")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise SpiceError(f"ngspice in {folder} wrote no {name}:\n{_tail(log)}")
    return log


def cores():
    """Cores this process may run on, which can be fewer than the machine has."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_many(jobs, workers=None, init=()):
    """jobs: (deck, folder, outputs) tuples, run on all cores with the same .spiceinit lines; results in order."""
    workers = workers or cores()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder, outputs, init) for deck, folder, outputs in jobs]
        return [future.result() for future in futures]


def _tail(text, lines=25):
    return "\n".join(text.splitlines()[-lines:])


def read_columns(path, count):
    """Rows of a wrdata file, keeping the value columns (every second one)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise SpiceError(f"{path}:{number}: expected {2 * count} fields, found {len(fields)}")
        try:
            rows.append([float(value) for value in fields[1::2]])
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line {line!r}") from None
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return rows
