"""DNL and INL of a DAC's transfer, for the benches' post scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_transfer(path, codes=64):
    """Output current at every code from a wrdata file of the code sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"transfer data {path} not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a code and a current, found {line!r}")
        try:
            code, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append((code, current))
    if not rows:
        raise MeasureError(f"transfer data {path} is empty")
    if len(rows) != codes:
        raise MeasureError(f"transfer data {path} holds {len(rows)} codes, expected {codes}")
    for expected, (code, _) in enumerate(rows):
        if abs(code - expected) > 1e-6:
            raise MeasureError(f"transfer data {path}: row {expected} is code {code:g}, expected {expected}")
    return np.array([current for _, current in rows])


def linearity(current):
    """DNL for codes 1 on and endpoint INL for every code, in LSB of (I(top) - I(0)) / (codes - 1)."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or len(current) < 3:
        raise MeasureError("a transfer needs at least three codes")
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise MeasureError(f"the transfer does not rise from its first to its last code (LSB {lsb:.3e} A)")
    dnl = np.diff(current) / lsb - 1.0
    inl = (current - current[0]) / lsb - np.arange(len(current))
    return lsb, dnl, inl


def worst(values):
    """Index and value of the largest magnitude; the first such code where two are equal."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def figures(current):
    lsb, dnl, inl = linearity(current)
    dnl_code, dnl_value = worst(dnl)
    inl_code, inl_value = worst(inl)
    return {
        "fs_ua": float(current[-1]) * 1e6,
        "lsb_ua": lsb * 1e6,
        "dnl_lsb": abs(dnl_value),
        "dnl_code": dnl_code + 1,
        "inl_lsb": abs(inl_value),
        "inl_code": inl_code,
    }


def passes(value, limit):
    if not math.isfinite(limit) or limit <= 0:
        raise MeasureError(f"a window of {limit} LSB is not a positive number")
    return 1 if value <= limit else 0


def write_codes(path, current):
    lsb, dnl, inl = linearity(current)
    lines = ["code,current_a,dnl_lsb,inl_lsb"]
    for code, value in enumerate(current):
        step = "" if code == 0 else f"{dnl[code - 1]:.6f}"
        lines.append(f"{code},{value:.9e},{step},{inl[code]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """DNL and INL per code from a file that write_codes made."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"per-code file {path} not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "code,current_a,dnl_lsb,inl_lsb":
        raise MeasureError(f"{path} does not start with the per-code header")
    dnl, inl = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError
            if fields[2]:
                dnl.append(float(fields[2]))
            inl.append(float(fields[3]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    if len(inl) < 3 or len(dnl) != len(inl) - 1:
        raise MeasureError(f"{path} holds {len(inl)} codes and {len(dnl)} steps")
    return np.array(dnl), np.array(inl)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m necma.measure")
    parser.add_argument("bench", choices=("transfer", "linearity"))
    parser.add_argument("data", help="wrdata file of the code sweep, relative to the run folder")
    parser.add_argument("--dnl-limit", type=float)
    parser.add_argument("--inl-limit", type=float)
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        current = read_transfer(folder / arguments.data)
        found = figures(current)
        write_codes(folder / "codes.csv", current)
        if arguments.bench == "transfer":
            names = ("fs_ua", "dnl_lsb", "inl_lsb")
        else:
            if arguments.dnl_limit is None or arguments.inl_limit is None:
                raise MeasureError("the linearity bench needs --dnl-limit and --inl-limit")
            found["dnl_pass"] = passes(found["dnl_lsb"], arguments.dnl_limit)
            found["inl_pass"] = passes(found["inl_lsb"], arguments.inl_limit)
            names = ("dnl_pass", "inl_pass", "dnl_lsb", "inl_lsb")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name]:.6g}")
    print(f"worst DNL at code {found['dnl_code']}, worst INL at code {found['inl_code']}, "
          f"LSB {found['lsb_ua']:.6g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
