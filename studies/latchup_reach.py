"""Second review, case 2: P-diffusion reach to an n-tap ring alone.

Draws a 10 x 10 matrix of unit sources at the architecture's first 4 x 7 um pitch inside
one n-well with an n-tap ring and no tap in the units, then a copy with each
unit's own n-tap, and counts Magic's LU.3 markers (drc style full) in both.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from necma import design, kit
from necma.layout import devices, gds
from necma.layout.geometry import Box, CellBuilder, new_layout, nm

PITCH_X = 4000
PITCH_Y = 7000
COUNT = 10


def matrix(with_unit_taps):
    record = design.load("designs/dac6.toml")
    layout = new_layout()
    top = CellBuilder(layout, "matrix")
    w, l = nm(record.unit_source.w_um), nm(record.unit_source.l_um)
    unit = CellBuilder(layout, "unit")
    # gate across y so that W lies along the 4 um pitch
    fet = devices.mosfet(unit, "pfet", w, l, gate_contacts=[None])
    if with_unit_taps:
        devices.tap(unit, "n", Box(fet.diff.x1, fet.diff.y1 - 590, fet.diff.x2, fet.diff.y1 - 300))
    for row in range(COUNT):
        for column in range(COUNT):
            top.place(unit.cell, column * PITCH_X, row * PITCH_Y, rotation=90)
    inner = top.bbox()
    ring = 2000
    outer = inner.grown(ring + 400)
    for box in (Box(outer.x1, outer.y1, outer.x2, outer.y1 + 400), Box(outer.x1, outer.y2 - 400, outer.x2, outer.y2),
                Box(outer.x1, outer.y1, outer.x1 + 400, outer.y2), Box(outer.x2 - 400, outer.y1, outer.x2, outer.y2)):
        devices.tap(top, "n", box)
    top.rect("nwell", outer.grown(200))
    top.cell.flatten(True)
    return layout, top


MAGIC = """
crashbackups stop
drc off
gds read {gds}
load matrix
select top cell
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    if {{[string match "*LU.3*" $why]}} {{
        foreach box $boxes {{ puts "LU3 $box" }}
    }}
}}
puts "DONE"
quit -noprompt
"""


def lu3_units(layout, top, folder):
    """Units whose P-diffusion carries an LU.3 marker, and the marker count."""
    path = gds.write(layout, top.cell, Path(folder) / "matrix.gds")
    script = Path(folder) / "drc.tcl"
    script.write_text(MAGIC.format(gds=path))
    rc = kit.kit_path() / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    if "DONE" not in result.stdout:
        raise RuntimeError("magic did not finish:\n" + result.stdout[-2000:])
    markers = db.Region()
    for line in result.stdout.splitlines():
        if line.startswith("LU3 "):
            x1, y1, x2, y2 = (round(float(value.rstrip("um")) * 1000) for value in line.split()[1:5])
            markers.insert(db.Box(x1, y1, x2, y2))
    diff = db.Region(top.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    hit = sum(1 for polygon in diff.each_merged() if not (db.Region(polygon) & markers).is_empty())
    return hit, markers.count()


def main():
    with tempfile.TemporaryDirectory() as folder:
        for with_unit_taps in (False, True):
            layout, top = matrix(with_unit_taps)
            hit, count = lu3_units(layout, top, folder)
            print(f"unit taps {'yes' if with_unit_taps else 'no'}: {hit} of {COUNT * COUNT} units out of reach, {count} LU.3 markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
