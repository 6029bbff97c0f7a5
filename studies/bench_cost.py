"""Set-up and analysis time of one run of each bench, under signoff's ngspice start-up and the project's.

Reruns a deck that signoff ran, from its run folder, with rusage before and after the
analyses, once as signoff runs it with the project's [spice] table and once with that
table's lines taken out, so that signoff's own HSPICE mode and solver remain.

    python studies/bench_cost.py build/signoff/dac8s spec/transfer/tt_vout_1.2 ... [--out build/bench_cost]

Run it on one core (taskset -c N). Each run prints a line of figures: set-up and analysis
time, the points solved, and for each data file that both start-ups wrote on the same sweep
points, the largest difference between them.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from necma import spice  # noqa: E402

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")
ROWS = re.compile(r"No\. of Data Rows : (\d+)")
WRDATA = re.compile(r"^wrdata\s+(\S+)", re.M)


def _signoff_own(setting, init_text, deck_text):
    """The start-up and deck without the project's [spice] lines."""
    own = set(setting.init)
    init = "".join(line + "\n" for line in init_text.splitlines() if line not in own)
    if setting.options:
        deck_text = re.sub(rf"^(\.option .*?)\s*{re.escape(setting.options)}\s*$", r"\1", deck_text, flags=re.M)
    return init, deck_text


def measure(run, spiceinit, out, setting, own):
    out.mkdir(parents=True, exist_ok=True)
    for path in run.iterdir():
        if path.is_file() and path.suffix in (".spice", ".sp"):
            shutil.copyfile(path, out / path.name)
    deck = (run / "run.sp").read_text()
    init = spiceinit.read_text()
    if not own:
        init, deck = _signoff_own(setting, init, deck)
    if ".control" not in deck or ".endc" not in deck:
        raise SystemExit(f"{run / 'run.sp'} has no .control section")
    deck = deck.replace(".control\n", ".control\nrusage all\n", 1).replace("\n.endc", "\nrusage all\n.endc", 1)
    (out / "run.sp").write_text(deck)
    (out / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    elapsed = [float(value) for value in ELAPSED.findall(log)]
    if result.returncode != 0 or len(elapsed) != 2:
        raise SystemExit(f"ngspice in {out} failed or printed no rusage (status {result.returncode})")
    points = sum(int(value) for value in ROWS.findall(log))
    return {"setup_s": elapsed[0], "analysis_s": elapsed[1] - elapsed[0], "points": points,
            "data": WRDATA.findall(deck)}


def _table(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise SystemExit(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise SystemExit(f"{path} is empty")
    return rows


def difference(first, second):
    """Largest difference of the values of two wrdata files on the same points, None where the points differ."""
    one, other = _table(first), _table(second)
    if len(one) != len(other) or any(len(a) != len(b) or a[0] != b[0] for a, b in zip(one, other)):
        return None
    return max(abs(x - y) for a, b in zip(one, other) for x, y in zip(a[1:], b[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/bench_cost.py")
    parser.add_argument("signoff_folder", help="a signoff run's folder, such as build/signoff/dac8s")
    parser.add_argument("runs", nargs="+", help="run folders under it, such as spec/transfer/tt_vout_1.2")
    parser.add_argument("--out", default="build/bench_cost")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.signoff_folder)
    spiceinit = folder / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"{spiceinit} not found")
    setting = spice.setting()
    print("run  start-up  set-up (s)  analysis (s)  points")
    for name in arguments.runs:
        run = folder / name
        if not (run / "run.sp").is_file():
            raise SystemExit(f"{run / 'run.sp'} not found")
        outs = {}
        for own in (False, True):
            label = "project" if own else "signoff"
            outs[label] = Path(arguments.out) / folder.name / name / label
            found = measure(run, spiceinit, outs[label], setting, own)
            print(f"{name}  {label}  {found['setup_s']:.1f}  {found['analysis_s']:.1f}  {found['points']}")
        for data in found["data"]:
            apart = difference(outs["signoff"] / data, outs["project"] / data)
            print(f"{name}  {data}  " + ("time points differ" if apart is None else f"largest difference {apart:.3e}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
