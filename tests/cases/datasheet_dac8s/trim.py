"""Writes the fixture of tests/test_datasheet_dac8s.py from a signoff run of signoff/dac8s.toml and one of
signoff/dac8s-mc.toml: python tests/cases/datasheet_dac8s/trim.py RUN MC_RUN OUT

Each run keeps report.json, spec/values.csv and the logs that necma.datasheet reads (post.log of the step bench,
command.log of the compliance bench, post.log of the first linearity and selfcal samples of the Monte Carlo run).
The sampled rows of values.csv keep the run's figures over all its samples, and their count of samples is set to
the number of samples kept, which the page compares with the sample folders."""

import re
import shutil
import sys
from pathlib import Path

# samples kept of each place of a Monte Carlo bench
KEPT = {"linearity": 3, "selfcal": 2}
LOGS = {"step": "post.log", "compliance": "command.log"}
SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<sample>\d+)$")
COUNT = re.compile(r" of \d+ samples")


def _copy(source, target):
    if not source.is_file():
        sys.exit(f"{source} not found")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


def _common(run, out):
    _copy(run / "report.json", out / "report.json")
    _copy(run / "spec" / "values.csv", out / "spec" / "values.csv")


def trim_run(run, out):
    _common(run, out)
    for bench, log in LOGS.items():
        folders = sorted(path for path in (run / "spec" / bench).iterdir() if path.is_dir())
        if not folders:
            sys.exit(f"{run}/spec/{bench} holds no run")
        for folder in folders:
            _copy(folder / log, out / "spec" / bench / folder.name / log)


def trim_monte_carlo(run, out):
    _common(run, out)
    for bench, kept in KEPT.items():
        folders = [path for path in (run / "spec" / bench).iterdir() if path.is_dir()]
        matches = [SAMPLE.match(path.name) for path in folders]
        if not folders or None in matches:
            sys.exit(f"{run}/spec/{bench} holds no sample folders")
        for path, match in zip(folders, matches):
            if int(match.group("sample")) <= kept:
                _copy(path / "post.log", out / "spec" / bench / path.name / "post.log")
    rows = (out / "spec" / "values.csv").read_text().splitlines(keepends=True)
    lines = [rows[0]]
    for line in rows[1:]:
        bench = "selfcal" if line.startswith("self_measurement") else "linearity"
        lines.append(COUNT.sub(f" of {KEPT[bench]} samples", line))
    (out / "spec" / "values.csv").write_text("".join(lines))


def main(run, monte_carlo, out):
    out = Path(out)
    for name in ("dac8s", "dac8s-mc"):
        if (out / name).exists():
            shutil.rmtree(out / name)
    trim_run(Path(run), out / "dac8s")
    trim_monte_carlo(Path(monte_carlo), out / "dac8s-mc")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
