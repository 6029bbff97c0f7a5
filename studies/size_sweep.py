"""Leaf cells drawn at eight size sets, for signoff's drc and lvs.

Writes build/sweep/sweep.toml with every cell of every set; run it with
signoff run build/sweep/sweep.toml --only drc,lvs
"""

import re
import sys
from pathlib import Path

from necma import design, netlist
from necma.layout import cells, gds

# unit W, L; switch W, L; driver nfet W, pfet W (um)
SIZES = (
    (0.42, 0.5, 0.42, 0.15, 0.42, 0.42),
    (2.2, 4.0, 1.0, 0.5, 0.42, 1.0),
    (5.0, 8.0, 2.0, 1.0, 1.0, 2.0),
    (0.6, 1.25, 0.8, 0.35, 0.6, 1.5),
    (3.33, 2.0, 1.25, 0.65, 0.75, 0.9),
    (1.005, 3.5, 0.42, 0.5, 0.42, 0.88),
    (0.42, 0.15, 0.42, 0.18, 2.0, 3.0),
    (7.5, 0.35, 4.0, 0.25, 0.5, 0.5),
)

OUT = Path("build/sweep")


def record(base, unit_w, unit_l, switch_w, switch_l, nfet_w, pfet_w):
    text = base
    for table, w, l in (("unit_source", unit_w, unit_l), ("dummy", unit_w, unit_l), ("switch_pair", switch_w, switch_l)):
        text = re.sub(rf"(\[{table}\]\nw_um = )[\d.]+\nl_um = [\d.]+", rf"\g<1>{w}\nl_um = {l}", text)
    text = re.sub(r"nfet_w_um = [\d.]+", f"nfet_w_um = {nfet_w}", text)
    return re.sub(r"pfet_w_um = [\d.]+", f"pfet_w_um = {pfet_w}", text)


def main():
    base = Path("designs/dac6.toml").read_text()
    names = []
    for index, sizes in enumerate(SIZES):
        path = OUT / f"case{index}.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(record(base, *sizes))
        sized = design.load(path)
        for name in cells.CELLS:
            layout, builder = cells.build(name, sized)
            builder.cell.name = f"{name}_c{index}"
            gds.write(layout, builder.cell, OUT / "gds" / f"{name}_c{index}.gds")
            spice = OUT / "spice" / f"{name}_c{index}.spice"
            spice.parent.mkdir(parents=True, exist_ok=True)
            spice.write_text(netlist.subcircuit(name, sized).replace(f".subckt {name} ", f".subckt {name}_c{index} "))
            names.append(f'"{name}_c{index}"')
    (OUT / "sweep.toml").write_text(
        'include = "signoff/dac6.limits.toml"\n\n[library]\n'
        f"cells = [{', '.join(names)}]\n"
        'layout = "build/sweep/gds/{cell}.gds"\nschematic = "build/sweep/spice/{cell}.spice"\n')
    print(OUT / "sweep.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
