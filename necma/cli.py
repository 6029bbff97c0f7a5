"""The command necma."""

import argparse
import sys
from pathlib import Path

from necma import design as design_record
from necma import kit, netlist
from necma.layout import cells, gds
from necma.layout.geometry import LayoutError

DEFAULT_DESIGN = Path("designs/dac6.toml")


def views(arguments):
    record = design_record.load(arguments.design)
    kit.kit_path(record.kit)
    out = Path(arguments.out)
    for name in cells.CELLS:
        layout, builder = cells.build(name, record)
        gds.write(layout, builder.cell, out / "gds" / f"{name}.gds")
        netlist.write(name, record, out / "spice")
        print(f"{name}: {out / 'gds' / (name + '.gds')}, {out / 'spice' / (name + '.spice')}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="necma", description="SKY130 current-steering DAC generator")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write the layout and schematic of every cell")
    command.add_argument("--design", default=str(DEFAULT_DESIGN))
    command.add_argument("--out", default="build")
    command.set_defaults(run=views)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (design_record.DesignError, kit.KitError, LayoutError) as error:
        print(f"necma: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
