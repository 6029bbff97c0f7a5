"""Layout and schematic of every cell of a block and the block's abstract, built aside and moved in whole."""

import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from necma import kit, lef, netlist, segmented
from necma.layout import cells, gds, segmented_top, top
from necma.layout.geometry import new_layout


@dataclass
class Views:
    names: list
    folder: Path
    block: object

    def gds(self, name):
        return self.folder / "gds" / f"{name}.gds"

    def spice(self, name):
        return self.folder / "spice" / f"{name}.spice"

    def lef(self, name):
        return self.folder / "lef" / f"{name}.lef"


def _device(record, bit):
    return record.reference.unit if bit == "ref" else record.bit[int(bit[1:])].unit


def write(record, out):
    """Every view of the record's block into out/gds, out/spice and out/lef; a failure leaves out as it was."""
    kit.kit_path(record.kit)
    if getattr(record, "unary_bits", 0):
        return write_segmented(record, out)
    out = Path(out)
    own = netlist.own_bits(record)
    names = ([cells.cell_name(record.name, leaf) for leaf in cells.CELLS]
             + [cells.own_unit_name(record.name, bit) for bit in own] + [record.name])
    out.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix=f".{out.name or 'views'}-", dir=out.parent) as staging:
        staging = Path(staging)

        # leaf cells
        for leaf in cells.CELLS:
            layout, builder = cells.build(leaf, record)
            gds.write(layout, builder.cell, staging / "gds" / f"{builder.cell.name}.gds")
            netlist.write(leaf, record, staging / "spice")

        # units of a bit's own size, each a cell of its own as in the block
        for bit in own:
            name = cells.own_unit_name(record.name, bit)
            layout = new_layout()
            builder = cells.unit_cell(layout, name, _device(record, bit))
            gds.write(layout, builder.cell, staging / "gds" / f"{name}.gds")
            netlist.write_own_unit(record, bit, staging / "spice")

        # the block, and its abstract from the GDS just written
        layout, builder, block = top.build(record)
        drawn = gds.write(layout, builder.cell, staging / "gds" / f"{record.name}.gds")
        netlist.write_block(record, staging / "spice")
        lef.write(drawn, staging / "lef" / f"{record.name}.lef",
                  source=f"{record.name}.gds, drawn by necma.views from {record.source}")

        moves = [(folder, f"{name}{suffix}") for folder, suffix in (("gds", ".gds"), ("spice", ".spice"))
                 for name in names] + [("lef", f"{record.name}.lef")]
        for folder, file in moves:
            (out / folder).mkdir(parents=True, exist_ok=True)
            os.replace(staging / folder / file, out / folder / file)

    return Views(names, out, block)


def segmented_layouts():
    from necma.layout import cluster, logic, slot, thermometer

    return {
        "unit_source": cells.unit_source,
        "dummy": cells.dummy,
        "bias_diode": cells.bias_diode,
        "switch_pair": cells.switch_pair,
        "driver": cells.driver,
        "cluster": cluster.cluster,
        "ao21": logic.ao21,
        "latch": logic.latch,
        "slot": slot.slot,
        "slot_b1": slot.slot_b1,
        "slot_b0": slot.slot_b0,
        "thermometer": thermometer.thermometer,
    }


def write_segmented(record, out):
    """Layout and schematic of every cell of a segmented block and of the block, and the block's abstract."""
    out = Path(out)
    layouts = segmented_layouts()
    names = [cells.cell_name(record.name, leaf) for leaf in segmented.LEAVES] + [record.name]
    out.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix=f".{out.name or 'views'}-", dir=out.parent) as staging:
        staging = Path(staging)
        for leaf in segmented.LEAVES:
            layout = new_layout()
            builder = layouts[leaf](layout, record)
            gds.write(layout, builder.cell, staging / "gds" / f"{builder.cell.name}.gds")
            segmented.write(leaf, record, staging / "spice")

        # the block, and its abstract from the GDS just written
        layout, builder, block = segmented_top.build(record)
        drawn = gds.write(layout, builder.cell, staging / "gds" / f"{record.name}.gds")
        segmented.write_block(record, staging / "spice")
        lef.write(drawn, staging / "lef" / f"{record.name}.lef",
                  source=f"{record.name}.gds, drawn by necma.views from {record.source}")

        moves = [(folder, f"{name}{suffix}") for folder, suffix in (("gds", ".gds"), ("spice", ".spice"))
                 for name in names] + [("lef", f"{record.name}.lef")]
        for folder, file in moves:
            (out / folder).mkdir(parents=True, exist_ok=True)
            os.replace(staging / folder / file, out / folder / file)

    return Views(names, out, block)
