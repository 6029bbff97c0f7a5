"""GDS output without timestamps, so that a rebuild gives the same bytes."""

from pathlib import Path

import klayout.db as db


def write(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path
