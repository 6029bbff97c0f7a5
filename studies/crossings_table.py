"""Worst figure of every row at each crossing corner of a run, as an rst table."""

import csv
import sys
import tomllib
from pathlib import Path


def included(paths):
    if isinstance(paths, str):
        paths = [paths]
    corners, specs, benches = [], [], []
    for path in paths:
        table = tomllib.loads(Path(path).read_text())
        inner = included(table.get("include", []))
        corners += inner[0] + table.get("corner", [])
        specs += inner[1] + table.get("spec", [])
        benches += inner[2] + table.get("bench", [])
    return corners, specs, benches


def main(run, config):
    own = tomllib.loads(Path(config).read_text())
    base_corners, base_specs, benches = included(own.get("include", []))
    locked = {corner["name"] for corner in base_corners}
    corners = [corner["name"] for corner in own["corner"] if corner["name"] not in locked]
    specs = {spec["name"]: spec for spec in base_specs + own.get("spec", [])}
    with (Path(run) / "spec" / "values.csv").open(newline="") as stream:
        rows = list(csv.DictReader(stream))

    # rows measured by a bench at every corner; sampled rows run at tt alone
    bench_names = {bench["name"] for bench in benches + own.get("bench", [])}
    names = [name for name, spec in specs.items() if "samples" not in spec and "corners" not in spec
             and spec["figure"].split(".")[0] in bench_names]
    if not any(row["where"].split()[0] in corners for row in rows):
        sys.exit(f"{run}: no figure at the crossing corners")

    # the worst value is the one nearest its bound
    def worst(spec, values):
        if "min" in spec and "max" in spec:
            return min(values, key=lambda value: min(value - spec["min"], spec["max"] - value))
        return min(values) if "min" in spec else max(values)

    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - row\n     - limit\n" + "".join(f"     - {corner}\n" for corner in corners).rstrip("\n"))
    missed, stretch_missed, absent = [], [], []
    for name in names:
        spec = specs[name]
        bound = (f"{spec['min']} to {spec['max']}" if "min" in spec and "max" in spec else
                 f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}")
        cells = []
        for corner in corners:
            values = [float(row["value"]) for row in rows if row["row"] == name and row["where"].split()[0] == corner]
            if not values:
                absent.append(f"{name} at {corner}")
                cells.append("no value")
                continue
            value = worst(spec, values)
            if not spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf")):
                (stretch_missed if spec.get("stretch") else missed).append(f"{name} at {corner}")
            cells.append(f"{value:.4g}")
        label = name + (" (stretch)" if spec.get("stretch") else "")
        print(f"   * - {label}\n     - {bound} {spec.get('unit', '')}".rstrip() + "".join(f"\n     - {cell}" for cell in cells))
    print()
    if missed or absent:
        print("Missed: " + ", ".join(missed) + "." if missed else "No binding row is missed where it has a value.")
        if absent:
            print("No value: " + ", ".join(absent) + ".")
    elif stretch_missed:
        print("Every binding row is met at every crossing corner.")
    else:
        print("Every row is met at every crossing corner.")
    if stretch_missed:
        print("Stretch rows missed: " + ", ".join(stretch_missed) + ".")
    # a row without a figure at a crossing corner is undecided, and the table is not a result
    return 1 if absent else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_table.py RUN CONFIG")
    sys.exit(main(*sys.argv[1:3]))
