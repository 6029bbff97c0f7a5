"""DNL and INL of a DAC's transfer, for the benches' post scripts."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def resolution(codes):
    """Bits of a block of codes codes, or None where no resolution the generator serves has that many."""
    from necma import design

    bits = max(int(codes), 1).bit_length() - 1
    return bits if 2 ** bits == codes and bits in design.BITS else None


def _served():
    from necma import design

    return f"N from {design.BITS[0]} to {design.BITS[-1]}"


def read_transfer(path, codes=None):
    """Output current at every code from a wrdata file of the code sweep.

    Without codes, the count is taken from the data and must be that of a
    resolution the generator serves.
    """
    current = read_sweep(path)
    if codes is None:
        if resolution(len(current)) is None:
            raise MeasureError(f"transfer data {path} holds {len(current)} codes, which is not 2^N for {_served()}")
    elif len(current) != codes:
        raise MeasureError(f"transfer data {path} holds {len(current)} codes, expected {codes}")
    return current


def read_sweep(path, what="transfer data"):
    """Output current at each step of a wrdata file of a sweep from 0 in steps of 1."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} {path} not found")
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
        raise MeasureError(f"{what} {path} is empty")
    for expected, (code, _) in enumerate(rows):
        if abs(code - expected) > 1e-6:
            raise MeasureError(f"{what} {path}: row {expected} is code {code:g}, expected {expected}")
    return np.array([current for _, current in rows])


def summed(unary, binary):
    """Every code of a segmented block from its unary states and its binary states.

    Code u 2^b + k is unary state u with binary state k. While both outputs are
    held, each cell's current flows alone, so the two sweeps add, less the
    current at code 0 that both of them hold.
    """
    unary, binary = np.asarray(unary, dtype=float), np.asarray(binary, dtype=float)
    if len(binary) < 2 or len(binary) & (len(binary) - 1):
        raise MeasureError(f"the binary sweep holds {len(binary)} states, which is not 2^b for b of 1 or more")
    if resolution(len(unary) * len(binary)) is None or len(unary) < 2:
        raise MeasureError(f"{len(unary)} unary by {len(binary)} binary states are not 2^N codes for {_served()}")
    return (unary[:, None] + (binary - binary[0])[None, :]).ravel()


def read_segments(unary_path, binary_path, design=None):
    """The summed transfer from the two sweeps of a segmented block's linearity bench."""
    unary = read_sweep(unary_path, "unary sweep")
    binary = read_sweep(binary_path, "binary sweep")
    if design is not None:
        for found, states, kind in ((unary, 2 ** design.unary_bits, "unary"),
                                    (binary, 2 ** design.binary_bits, "binary")):
            if len(found) != states:
                raise MeasureError(f"the {kind} sweep holds {len(found)} states, expected {states}")
    return summed(unary, binary)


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


def unit_sigma_pct(current, binary_bits):
    """sigma(I)/I of one unit source, in %, from the steps of a segmented transfer at its unary cells.

    Unary cell m is the step from code (m - 1) 2^b to m 2^b, and it holds 2^b
    units, so a unit's spread is sqrt(2^b) times the cells' relative spread.
    """
    current = np.asarray(current, dtype=float)
    group = 2 ** binary_bits
    if binary_bits < 1 or len(current) % group or len(current) // group < 3:
        raise MeasureError(f"{len(current)} codes do not hold three or more unary cells of {group} units")
    cells = np.diff(current[::group])
    mean = cells.mean()
    if not mean > 0:
        raise MeasureError(f"the unary cells carry a mean current of {mean:.3e} A")
    return 100.0 * cells.std(ddof=1) / mean * math.sqrt(group)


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


def _design(path):
    from necma import design

    try:
        return design.load(path)
    except design.DesignError as error:
        raise MeasureError(str(error)) from None


# step bench

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}


def spice_number(text):
    """A value such as 15k or 1p, as a bench condition gives it."""
    match = re.match(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\s*$", str(text), re.I)
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read_printed(path, what, name=r"\w+"):
    """Values that ngspice's print wrote into a file, as name = value lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} {path} not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(rf"^\s*({name})\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        values[match.group(1)] = value
    if not values:
        raise MeasureError(f"{what} {path} is empty")
    return values


def read_levels(path):
    """Output voltage at each code, from the step bench's print lines (code_N = value)."""
    return {int(key.removeprefix("code_")): value
            for key, value in read_printed(path, "levels", r"code_\d+").items()}


def read_wave(path):
    """Time, output and mark from a wrdata file of v(iout) and v(mark)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform {path} not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected time, output, time and mark, found {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 3:
        raise MeasureError(f"waveform {path} holds {len(rows)} points")
    wave = np.array(rows)
    if np.any(np.diff(wave[:, 0]) <= 0):
        raise MeasureError(f"waveform {path}: time does not rise")
    return wave[:, 0], wave[:, 1], wave[:, 2]


def crossing(time, values, level):
    """First time values rise through level, interpolated."""
    above = np.nonzero(values >= level)[0]
    if not len(above) or above[0] == 0:
        raise MeasureError(f"the mark never rises through {level}")
    index = above[0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


@dataclass
class Step:
    error_lsb: float
    settle_s: float
    settled: bool
    glitch_peak_lsb: float
    glitch_lsb_s: float


def step(time, output, mark, start, final, lsb, tau):
    """Figures of one step; time counts from the middle of the data edge.

    The mark rises to 1 with the data edge and to 2 at tsettle after the edge's
    start, so the bench's conditions reach this code through the waveform alone.
    """
    if not lsb > 0:
        raise MeasureError(f"the LSB into the load is {lsb:.3e} V, not positive")
    edge = crossing(time, mark, 0.5)
    instant = crossing(time, mark, 1.5)
    error = abs(float(np.interp(instant, time, output)) - final) / lsb

    # settling: the last time outside half an LSB of the final value
    outside = np.nonzero(np.abs(output - final) > 0.5 * lsb)[0]
    settled = not len(outside) or outside[-1] < len(time) - 1
    if not len(outside):
        settle = 0.0
    elif not settled:
        settle = float(time[-1] - edge)
    else:
        index = outside[-1]
        t0, t1 = time[index], time[index + 1]
        d0, d1 = abs(output[index] - final), abs(output[index + 1] - final)
        limit = 0.5 * lsb
        settle = float(t0 + (d0 - limit) * (t1 - t0) / (d0 - d1) - edge) if d0 != d1 else float(t1 - edge)
        settle = max(settle, 0.0)

    # glitch against a single-pole step of the same size from the middle of the edge
    after = np.clip(time - edge, 0.0, None)
    reference = start + (final - start) * (1.0 - np.exp(-after / tau))
    deviation = np.abs(output - reference) / lsb
    area = float(np.sum(0.5 * (deviation[1:] + deviation[:-1]) * np.diff(time)))
    return Step(error, settle, settled, float(deviation.max()), area)


# A clocked run must start this close to its first code's operating point. The band is a few times
# ngspice's vntol of 1 uV at an LSB near 3.7 mV, so the solver cannot trip it, and an offset inside it
# moves an error figure by at most 0.001 LSB and the glitch figure by at most 0.22 LSB ns over the
# 220 ns window of tsettle 200 ns.
START_BAND_LSB = 0.001


def settled_start(time, output, mark, level, lsb, name, band=START_BAND_LSB):
    """The window of a clocked step run, once its output is found at its first code's operating point.

    The mark is -1 from the start of the run until 10 ns before the release, a
    stretch in which nothing in the bench moves, then rises through 0 to 2 as
    the mark of dac6's step does. The window opens with the mark's rise through -0.5.
    """
    ahead = mark < -0.5
    if not ahead[0]:
        raise MeasureError(f"the {name} has no stretch marked -1 ahead of its release, so its start cannot be "
                           "checked")
    opens = crossing(time, mark, -0.5)
    off = float(np.max(np.abs(output[ahead & (time < opens)] - level))) / lsb
    if off > band:
        raise MeasureError(f"the {name} starts {off:.3g} LSB off the operating point of its first code, more than "
                           f"{band:g} LSB, so what is left of an earlier state would be read as its error")
    inside = time > opens
    if inside.sum() < 3:
        raise MeasureError(f"the {name} holds fewer than three points after its mark opens")
    return time[inside], output[inside], mark[inside]


def step_figures(folder, rload, cload, bits=None, clocked=None):
    """Figures of a step run; without bits, the resolution is that of the highest code in levels.txt.

    A clocked run, such as that of a segmented block, must start at the operating
    point of its first code. Without clocked, a run is taken as clocked where the
    mark of half.txt starts below -0.5.
    """
    levels = read_levels(folder / "levels.txt")
    if bits is None:
        bits = resolution(max(levels) + 1)
        if bits is None:
            raise MeasureError(f"{folder / 'levels.txt'} ends at code {max(levels)}, which is not 2^N - 1 for "
                               f"{_served()}")
    top, half = 2 ** bits - 1, 2 ** (bits - 1)
    for code in (0, half - 1, half, top):
        if code not in levels:
            raise MeasureError(f"{folder / 'levels.txt'} lacks code {code}")
    lsb = (levels[top] - levels[0]) / top
    tau = spice_number(rload) * spice_number(cload)
    if not tau > 0:
        raise MeasureError(f"rload {rload} and cload {cload} give no time constant")
    half_wave, carry_wave = read_wave(folder / "half.txt"), read_wave(folder / "carry.txt")
    if clocked is None:
        clocked = half_wave[2][0] < -0.5
    if clocked:
        half_wave = settled_start(*half_wave, levels[0], lsb, "half-scale step from code 0 (half.txt)")
        carry_wave = settled_start(*carry_wave, levels[half - 1], lsb,
                                   f"major carry from code {half - 1} (carry.txt)")
    half_step = step(*half_wave, levels[0], levels[half], lsb, tau)
    carry = step(*carry_wave, levels[half - 1], levels[half], lsb, tau)
    return {
        "half_error_lsb": half_step.error_lsb,
        "carry_error_lsb": carry.error_lsb,
        "half_settle_ns": 1e9 * half_step.settle_s,
        "carry_settle_ns": 1e9 * carry.settle_s,
        "glitch_peak_lsb": carry.glitch_peak_lsb,
        "glitch_lsb_ns": 1e9 * carry.glitch_lsb_s,
        "lsb_mv": 1e3 * lsb,
        "tau_ns": 1e9 * tau,
        "settled": half_step.settled and carry.settled,
    }


# self-measurement

def read_readings(path):
    """Currents printed by the self-measurement bench, as name = value lines."""
    return read_printed(path, "readings")


def correction(first_out, first_outb, second_out, second_outb):
    """dI_E: half the difference of the two readings' output-current differences.

    The groups above the bit under test add the same current to both readings,
    so they cancel.
    """
    return ((first_out - first_outb) - (second_out - second_outb)) / 2


def recover(corrections, reference):
    """Error of each bit against 2^k reference cells, from the corrections of bits 0 up.

    Bit k equals the bits below it plus the reference cell plus its correction
    (report on self-correcting converters, section 4(2), item 1), so the recursion
    needs only a value for the reference cell, which cancels from every error.
    """
    currents, errors = [], []
    for index, value in enumerate(corrections):
        current = sum(currents) + reference + value
        currents.append(current)
        errors.append(current - 2 ** index * reference)
    return errors


def recover_unary(binary, reference, corrections):
    """Error of each unary cell against the group of the binary bits and the reference cell.

    A unary cell equals the binary bits, the reference cell and its correction
    (the group is 2^b units for b binary bits), so it takes the binary bits'
    currents from recover() and the same value of the reference cell.
    """
    group = sum(binary) + reference
    return [group + value - 2 ** len(binary) * reference for value in corrections]


def cell_names(bits, unary_bits=0):
    """The cells of the self-measurement in reading order: binary bits b0 up, then unary cells u1 up."""
    names = [f"b{index}" for index in range(bits - unary_bits)]
    return names + [f"u{cell}" for cell in range(1, 2 ** unary_bits)]


def selfcal_figures(values, bits, unary_bits=0):
    """Recovered and direct error of every cell, in LSB, and the largest gap between them."""
    binary = bits - unary_bits
    cells = cell_names(bits, unary_bits)
    names = ["direct_off", "direct_ref"] + [f"direct_{cell}" for cell in cells]
    for cell in cells:
        names += [f"{reading}_{output}_{cell}" for reading in ("first", "second") for output in ("iout", "ioutb")]
    absent = [name for name in names if name not in values]
    if absent:
        shown = ", ".join(absent[:6]) + (f" and {len(absent) - 6} more" if len(absent) > 6 else "")
        raise MeasureError(f"the readings lack {shown}")

    offset = values["direct_off"]
    reference = values["direct_ref"] - offset
    currents = [values[f"direct_b{index}"] - offset for index in range(binary)]
    previous = values["direct_off"]
    for cell in cells[binary:]:
        currents.append(values[f"direct_{cell}"] - previous)
        previous = values[f"direct_{cell}"]
    lsb = sum(currents) / (2 ** bits - 1)
    if not lsb > 0:
        raise MeasureError(f"the cells carry no current (LSB {lsb:.3e} A)")
    weights = [2 ** index for index in range(binary)] + [2 ** binary] * (len(cells) - binary)
    direct = [current - weight * reference for current, weight in zip(currents, weights)]

    corrections = [correction(values[f"first_iout_{cell}"], values[f"first_ioutb_{cell}"],
                              values[f"second_iout_{cell}"], values[f"second_ioutb_{cell}"])
                   for cell in cells]
    recovered = recover(corrections[:binary], reference)
    if unary_bits:
        bit_currents = [error + 2 ** index * reference for index, error in enumerate(recovered)]
        recovered += recover_unary(bit_currents, reference, corrections[binary:])
    gaps = [(found - measured) / lsb for found, measured in zip(recovered, direct)]
    worst_index, gap = worst(gaps)
    return {
        "recovery_error_lsb": abs(gap),
        "worst_bit": worst_index,
        "worst_cell": cells[worst_index],
        "cells": cells,
        "lsb_a": lsb,
        "recovered_lsb": [value / lsb for value in recovered],
        "direct_lsb": [value / lsb for value in direct],
        "correction_lsb": [value / lsb for value in corrections],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m necma.measure")
    parser.add_argument("bench", choices=("transfer", "linearity", "step", "selfcal"))
    parser.add_argument("data", nargs="?", help="wrdata file of the code sweep, relative to the run folder; for a "
                                                "segmented block, that of the unary states (linearity); the step "
                                                "bench takes none")
    parser.add_argument("--binary", help="wrdata file of the binary states of a segmented block's transfer and "
                                         "linearity benches")
    parser.add_argument("--dnl-limit", type=float)
    parser.add_argument("--inl-limit", type=float)
    parser.add_argument("--rload", help="the step bench's load resistance, as the condition gives it")
    parser.add_argument("--cload", help="the step bench's load capacitance")
    parser.add_argument("--design", help="design record of the block, for its resolution (needed by selfcal; "
                                         "the other benches take it from the data without one)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = None if arguments.design is None else _design(arguments.design)
        bits = None if record is None else record.bits
        if arguments.bench == "selfcal":
            if bits is None:
                raise MeasureError("the selfcal bench needs --design")
            found = selfcal_figures(read_readings(folder / "readings.txt"), bits, record.unary_bits)
            for index, cell in enumerate(found["cells"]):
                found[f"recovered_{cell}_lsb"] = found["recovered_lsb"][index]
                found[f"direct_{cell}_lsb"] = found["direct_lsb"][index]
            names = ["recovery_error_lsb"] + [f"{kind}_{cell}_lsb" for cell in found["cells"]
                                              for kind in ("recovered", "direct")]
        elif arguments.bench == "step":
            if arguments.rload is None or arguments.cload is None:
                raise MeasureError("the step bench needs --rload and --cload")
            if arguments.data is not None:
                raise MeasureError("the step bench reads half.txt and carry.txt and takes no data file")
            clocked = None if record is None else record.unary_bits > 0
            found = step_figures(folder, arguments.rload, arguments.cload, bits, clocked)
            names = ("half_error_lsb", "carry_error_lsb", "half_settle_ns", "carry_settle_ns", "glitch_peak_lsb",
                     "glitch_lsb_ns")
        else:
            if arguments.data is None:
                raise MeasureError(f"the {arguments.bench} bench needs its data file")
            segments = record is not None and record.unary_bits > 0
            if arguments.binary is None:
                current = read_transfer(folder / arguments.data, None if bits is None else 2 ** bits)
            else:
                current = read_segments(folder / arguments.data, folder / arguments.binary,
                                        record if segments else None)
                if bits is not None and len(current) != 2 ** bits:
                    raise MeasureError(f"the sweeps add up to {len(current)} codes, expected {2 ** bits}")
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
                if segments:
                    found["unit_sigma_pct"] = unit_sigma_pct(current, record.bits - record.unary_bits)
                    names += ("unit_sigma_pct",)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name]:.6g}")
    if arguments.bench == "selfcal":
        print(f"largest gap at {found['worst_cell']}, LSB {found['lsb_a'] * 1e6:.6g} uA")
    elif arguments.bench == "step":
        print(f"LSB {found['lsb_mv']:.6g} mV into the load, tau {found['tau_ns']:.6g} ns"
              + ("" if found["settled"] else "; a step did not settle within the run, so its time is the run's"))
    else:
        print(f"worst DNL at code {found['dnl_code']}, worst INL at code {found['inl_code']}, "
              f"LSB {found['lsb_ua']:.6g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
