"""IBIAS kick of the half-scale step of dac8s at ff_hot, with and without the extraction's capacitors from IBIAS
to the drain nets.

    .venv/bin/python studies/bias_kick.py build/sim/step_ff_hot build/signoff/dac8s/netlists/dac8s.spice \\
        --out build/bias_kick

The first argument is the folder that ``signoff sim signoff/dac8s.toml step --corner ff_hot --out DIR -j 1``
leaves. Its run at tsettle = 200 ns gives the deck, the models and ngspice's start-up, and the netlist of a
signoff pex run of the same layout takes the place of the block. Each deck runs on one ngspice thread, the
two side by side unless -j 1 is given.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from drain_coupling import Coupling, Netlist, StudyError, drain_nets, without_bias_drain  # noqa: E402
from necma import design, measure  # noqa: E402

RUN = Path("spec") / "step" / "ff_hot_cload_1p_rload_3.7k_tsettle_200n"
HEADER = "* run at ff, 1.8 V, 125 C"
RLOAD, CLOAD = "3.7k", "1p"
TSTEP, TSETTLE = 20e-9, 200e-9
# the data inputs change 4 ns and CLK falls 6 ns before the release
FIRST_EDGE = 6e-9
# the recovery is fitted from this long after the release, once the outputs have settled
FIT_FROM = 40e-9
DIODE = re.compile(r"^(X\S+) IBIAS IBIAS VDD VDD (\S+)", re.M)
GATE = re.compile(r"^(X\S+) \S+ IBIAS \S+ \S+ (\S+)", re.M)
VARIANTS = ("extracted", "without IBIAS to drains")


def deck(text):
    """The step deck with IBIAS written out after the run, and its level at the final code."""
    if not text.startswith(HEADER):
        raise StudyError(f"the deck is not a run at ff_hot: it begins {text.splitlines()[0]!r}")
    for needed in (".param tsettle=200n", ".include cells.spice", "print code_128 >> levels.txt",
                   "wrdata steps.txt v(iout) v(mark)"):
        if needed not in text:
            raise StudyError(f"the deck lacks the line {needed!r}")
    text = text.replace("print code_128 >> levels.txt",
                        "print code_128 >> levels.txt\nlet bias_final = v(ibias)\nprint bias_final > bias_op.txt", 1)
    return text.replace("wrdata steps.txt v(iout) v(mark)",
                        "wrdata steps.txt v(iout) v(mark)\nwrdata bias.txt v(ibias)", 1)


def device_prints(netlist_text):
    """Lines that print the diode's gm and every IBIAS gate's cgg at the final code, and the gate count."""
    diodes = DIODE.findall(netlist_text)
    gates = GATE.findall(netlist_text)
    if len(diodes) != 1:
        raise StudyError(f"the netlist holds {len(diodes)} diodes on IBIAS, not one")
    models = {model for _, model in gates}
    if models != {"sky130_fd_pr__pfet_01v8"}:
        raise StudyError(f"the gates on IBIAS are of the models {sorted(models)}, not pfet_01v8 alone")
    name = diodes[0][0].lower()
    lines = [f"print @m.xdut.{name}.msky130_fd_pr__pfet_01v8[gm] > diode.txt"]
    lines += [f"print @m.xdut.{gate.lower()}.msky130_fd_pr__pfet_01v8[cgg] >> gates.txt" for gate, _ in gates]
    return lines, len(gates)


def prepare(run, init, text, out, prints):
    out.mkdir(parents=True, exist_ok=True)
    body = deck((run / "run.sp").read_text())
    body = body.replace("print bias_final > bias_op.txt", "print bias_final > bias_op.txt\n" + "\n".join(prints), 1)
    (out / "run.sp").write_text(body)
    (out / "cells.spice").write_text(text)
    (out / ".spiceinit").write_text(init)


def read_column(path, columns=2):
    """Time and value of a wrdata file of one vector."""
    if not path.is_file():
        raise StudyError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: unparsed line {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise StudyError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def read_printed(path, name=None):
    """Values of a file of ngspice print lines, in order."""
    if not path.is_file():
        raise StudyError(f"{path} not found")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or (name is not None and match.group(1) != name):
            raise StudyError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{path}:{number}: unparsed value {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: value is not finite")
        values.append(value)
    if not values:
        raise StudyError(f"{path} is empty")
    return values


def kick(time, bias, tstep=TSTEP, tsettle=TSETTLE):
    """Largest excursion of IBIAS from its level before the first edge over the half-scale step, and its time."""
    before = time < tstep - FIRST_EDGE
    window = (time >= tstep - FIRST_EDGE) & (time <= tstep + tsettle)
    if before.sum() < 2 or window.sum() < 10:
        raise StudyError("the IBIAS waveform does not cover the half-scale step")
    start = float(bias[before][-1])
    deviation = bias[window] - start
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(time[window][index]), start


def recovery(time, bias, final, tstep=TSTEP, tsettle=TSETTLE):
    """Time constant of IBIAS's return to its final level, from a straight line through log |IBIAS - final|."""
    window = (time >= tstep + FIT_FROM) & (time <= tstep + tsettle)
    if window.sum() < 10:
        raise StudyError("the fit window holds fewer than ten points")
    deviation = bias[window] - final
    if np.any(deviation == 0) or np.any(np.sign(deviation) != np.sign(deviation[0])):
        raise StudyError("IBIAS crosses its final level in the fit window, so its return is no single decay")
    slope, _ = np.polyfit(time[window], np.log(np.abs(deviation)), 1)
    if not slope < 0:
        raise StudyError(f"IBIAS moves away from its final level in the fit window (slope {slope:.3g} per s)")
    return -1.0 / slope


def hand_tau(gm, gate_caps, wiring):
    """Time constant of the bias net: its whole capacitance over the diode's gm."""
    if not gm > 0:
        raise StudyError(f"the diode's gm is {gm:.3g} S, not positive")
    total = sum(gate_caps) + wiring
    return total / gm, total


def run_all(folders, jobs):
    waiting = list(folders)
    while waiting:
        batch, waiting = waiting[:jobs], waiting[jobs:]
        processes = [(folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                               stderr=subprocess.STDOUT, text=True)) for folder in batch]
        for folder, process in processes:
            log, _ = process.communicate()
            (folder / "run.log").write_text(log)
            if process.returncode != 0 or "No. of Data Rows" not in log or re.search(r"^Error", log, re.M):
                raise StudyError(f"ngspice failed in {folder} (status {process.returncode}); see its run.log")


def figures(folder):
    found = measure.step_figures(folder, RLOAD, CLOAD, 8, "steps.txt")
    time, bias = read_column(folder / "bias.txt")
    final = read_printed(folder / "bias_op.txt", "bias_final")[0]
    found["kick"], found["kick_at"], found["start"] = kick(time, bias)
    found["final"] = final
    found["tau"] = recovery(time, bias, final)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/bias_kick.py")
    parser.add_argument("sim", help="folder of signoff sim signoff/dac8s.toml step --corner ff_hot")
    parser.add_argument("netlist", help="netlists/dac8s.spice of a signoff pex run")
    parser.add_argument("--out", default="build/bias_kick")
    parser.add_argument("--design", default=str(ROOT / "designs" / "dac8s.toml"))
    parser.add_argument("-j", "--jobs", type=int, choices=(1, 2), default=2, help="decks run at once")
    arguments = parser.parse_args(argv)
    try:
        sim, out = Path(arguments.sim), Path(arguments.out)
        run, init = sim / RUN, sim / "spice" / ".spiceinit"
        for path in (run / "run.sp", init, Path(arguments.netlist)):
            if not path.is_file():
                raise StudyError(f"{path} not found")
        start_up = init.read_text()
        if "set num_threads=1" not in start_up.splitlines():
            raise StudyError(f"{init} does not hold ngspice to one thread")
        drains = drain_nets(design.load(arguments.design))
        netlist = Netlist(arguments.netlist)
        coupling = Coupling(netlist, drains)
        text = netlist.path.read_text()
        stripped, dropped = without_bias_drain(text, drains)
        if dropped != coupling.bias_drain_count:
            raise StudyError(f"{dropped} capacitors were taken out, but the netlist holds "
                             f"{coupling.bias_drain_count} from IBIAS to the drain nets")
        prints, gate_count = device_prints(text)
        folders = [out / "extracted", out / "without"]
        for folder, body in zip(folders, (text, stripped)):
            prepare(run, start_up, body, folder, prints)
        run_all(folders, arguments.jobs)
        results = [figures(folder) for folder in folders]
        gm = read_printed(folders[0] / "diode.txt")[0]
        gate_caps = read_printed(folders[0] / "gates.txt")
        if len(gate_caps) != gate_count:
            raise StudyError(f"{folders[0] / 'gates.txt'} holds {len(gate_caps)} gates, not {gate_count}")
        tau, total = hand_tau(gm, gate_caps, coupling.bias_total)
    except (StudyError, OSError, measure.MeasureError, design.DesignError) as error:
        sys.exit(f"bias_kick: {error}")

    print(f"run: studies/bias_kick.py {' '.join(sys.argv[1:] if argv is None else argv)}")
    print(f"deck {run / 'run.sp'}, netlist {arguments.netlist}, {dropped} capacitors of "
          f"{sum(coupling.bias_drain.values()) * 1e15:.2f} fF from IBIAS to the drain nets")
    print()
    header = ["", "IBIAS kick mV", "at ns", "error at 200 ns LSB", "carry error LSB", "glitch LSB ns",
              "recovery us"]
    rows = [[name, f"{result['kick'] * 1e3:.3f}", f"{result['kick_at'] * 1e9:.1f}",
             f"{result['half_error_lsb']:.3f}", f"{result['carry_error_lsb']:.3f}",
             f"{result['glitch_lsb_ns']:.1f}", f"{result['tau'] * 1e6:.3f}"] for name, result in zip(VARIANTS, results)]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    for row in [header] + rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    share = 1 - results[1]["kick"] / results[0]["kick"]
    print(f"share of the kick through the capacitors from IBIAS to the drain nets: {share:.0%}")
    print()
    print(f"diode gm {gm * 1e6:.3f} uS (1/gm {1e-3 / gm:.1f} kOhm) at IBIAS {results[0]['final']:.4f} V, "
          f"{gate_count} gates of cgg {sum(gate_caps) * 1e12:.3f} pF, wiring {coupling.bias_total * 1e12:.3f} pF")
    fitted = results[0]["tau"]
    print(f"hand time constant {total * 1e12:.3f} pF / gm = {tau * 1e6:.3f} us, fitted {fitted * 1e6:.3f} us, "
          f"ratio {fitted / tau:.2f}")


if __name__ == "__main__":
    main()
