"""Guard rings, dummies and latch-up reach, checked on the built GDS of the block."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from necma import kit
from necma.layout.cells import cell_name

UNIT = "unit_source"
DIODE = "bias_diode"
DEVICE_LAYERS = ("diff", "tap", "poly", "licon", "nsdm", "psdm", "npc")
CONDUCTORS = ("poly", "li", "met1", "met2", "met3")
CUTS = (("licon", ("poly", "li")), ("mcon", ("li", "met1")), ("via", ("met1", "met2")), ("via2", ("met2", "met3")))


class CheckError(Exception):
    pass


@dataclass
class Finding:
    name: str
    passed: bool
    text: str


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"layout {path} cannot be read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"layout {path} has {len(tops)} top cells, expected one")
    if layout.dbu != kit.DBU_UM:
        raise CheckError(f"layout {path} has a database unit of {layout.dbu} um, expected {kit.DBU_UM}")
    return layout, tops[0]


def _region(layout, cell, name, recursive=True):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def _holes(region):
    """Each hole of each polygon in region, as a region of its own."""
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            yield db.Region(db.Polygon([point for point in polygon.each_point_hole(hole)]))


def _instances(layout, top):
    """Every instance whose devices are drawn as the unit's, at any depth: units, dummies and the diode.

    Each comes as its cell's name, its place in the top cell and its cell. A
    cell of another geometry, such as a cluster of units, is searched in turn.
    """
    unit = cell_name(top.name, UNIT)
    reference = next((cell for cell in layout.each_cell() if cell.name == unit), None)
    if reference is None:
        raise CheckError(f"the layout holds no cell {unit}")
    geometry = _geometry(layout, reference)
    alike = {}
    placed = []

    def search(parent, above):
        for instance in parent.each_inst():
            cell = layout.cell(instance.cell_index)
            if cell.name not in alike:
                alike[cell.name] = _same(geometry, _geometry(layout, cell))
            trans = above * instance.trans
            if not alike[cell.name]:
                search(cell, trans)
                continue
            if trans.rot != 0 or trans.is_mirror() or instance.is_regular_array():
                raise CheckError(f"{cell.name} at {trans.disp} is rotated, mirrored or arrayed")
            placed.append((cell.name, trans.disp.x, trans.disp.y, cell))

    search(top, db.Trans())
    return placed


def ring_around_gates(layout, top):
    n_tap = (_region(layout, top, "tap") & _region(layout, top, "nwell")).merged()
    gates = db.Region()
    for name, x, y, cell in _instances(layout, top):
        gates += (_region(layout, cell, "poly") & _region(layout, cell, "diff")).moved(x, y)
    if gates.is_empty():
        return Finding("n-tap ring", False, "no unit, dummy or diode gate was found")
    for hole in _holes(n_tap):
        if (gates - hole).is_empty():
            return Finding("n-tap ring", True, f"a closed n-tap ring encloses all {gates.count()} array gates")
    return Finding("n-tap ring", False, "no closed n-tap ring encloses every unit gate")


def ring_around_well(layout, top):
    nwell = _region(layout, top, "nwell").merged()
    if nwell.is_empty():
        return Finding("p-tap ring", False, "the layout has no n-well")
    p_tap = (_region(layout, top, "tap") - _region(layout, top, "nwell")).merged()
    for hole in _holes(p_tap):
        if (nwell - hole).is_empty():
            return Finding("p-tap ring", True, "a closed p-tap ring encloses every n-well")
    return Finding("p-tap ring", False, "no closed p-tap ring encloses the n-well")


def _geometry(layout, cell):
    return {name: _region(layout, cell, name).merged() for name in DEVICE_LAYERS}


def _same(one, two):
    return all((one[name] ^ two[name]).is_empty() for name in DEVICE_LAYERS)


def neighbours(layout, top):
    placed = _instances(layout, top)
    unit = cell_name(top.name, UNIT)
    units = [item for item in placed if item[0] == unit]
    if not units:
        return Finding("neighbours", False, f"no {unit} is placed in the top cell")
    xs = sorted({x for _, x, _, _ in placed})
    ys = sorted({y for _, _, y, _ in placed})
    if len(xs) < 3 or len(ys) < 3:
        return Finding("neighbours", False, "the array has fewer than three rows or columns")
    pitch_x = min(b - a for a, b in zip(xs, xs[1:]))
    pitch_y = min(b - a for a, b in zip(ys, ys[1:]))
    at = {(x, y): name for name, x, y, _ in placed}
    missing = []
    for name, x, y, _ in units:
        for dx, dy in ((pitch_x, 0), (-pitch_x, 0), (0, pitch_y), (0, -pitch_y)):
            if (x + dx, y + dy) not in at:
                missing.append(f"({x + dx}, {y + dy}) beside the unit at ({x}, {y}) holds no device of the unit's geometry")
    if missing:
        return Finding("neighbours", False, f"{len(missing)} faults, first: {missing[0]}")
    return Finding("neighbours", True, f"all {len(units)} units have a unit or dummy of the unit's geometry on four sides")


def _connectivity(layout, top):
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    # only the block's own labels name its nets; a placed cell's port label, such as a
    # decode input tied to VDD, would otherwise rename the net it joins
    for cell in flat.each_cell():
        if cell.cell_index() != flat_top.cell_index():
            for metal in ("li", "met1", "met2", "met3"):
                index = flat.find_layer(*kit.LAYERS[f"{metal}.label"])
                if index is not None:
                    cell.clear(index)
    flat_top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {}
    for name in CONDUCTORS + tuple(cut for cut, _ in CUTS) + ("diff", "tap"):
        index = flat.find_layer(*kit.LAYERS[name])
        layers[name] = l2n.make_layer(index if index is not None else flat.layer(*kit.LAYERS[name]), name)
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")
    layers["source_drain"] = source_drain
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    l2n.connect(layers["tap"])
    for cut, (lower, upper) in CUTS:
        l2n.connect(layers[cut])
        l2n.connect(layers[cut], layers[upper])
        l2n.connect(layers[cut], layers[lower])
    l2n.connect(layers["licon"], source_drain)
    l2n.connect(layers["licon"], layers["tap"])
    for metal in ("li", "met1", "met2", "met3"):
        index = flat.find_layer(*kit.LAYERS[f"{metal}.label"])
        if index is None:
            continue
        text = l2n.make_text_layer(index, f"{metal}_label")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


def dummies_on_vdd(layout, top):
    unit, diode = cell_name(top.name, UNIT), cell_name(top.name, DIODE)
    placed = [item for item in _instances(layout, top) if item[0] not in (unit, diode)]
    if not placed:
        return Finding("dummies", False, "no dummy is placed in the top cell")
    if not any(name == diode for name, _, _, _ in _instances(layout, top)):
        return Finding("dummies", False, f"no {diode} is placed, so the dummies cannot be told from it")
    l2n, layers = _connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    vdd = circuit.net_by_name("VDD") if circuit else None
    if vdd is None:
        return Finding("dummies", False, "no net is labelled VDD")
    faults = []
    for name, x, y, cell in placed:
        diffusion = _region(layout, cell, "diff")
        gate = _region(layout, cell, "poly")
        terminals = {
            "li": _region(layout, cell, "li"),
            "gate": gate,
            "source or drain": diffusion - gate,
            "tap": _region(layout, cell, "tap"),
        }
        # every terminal must be present, because a dummy left without a contact floats
        # instead of showing up off VDD
        for terminal, region in terminals.items():
            if region.is_empty():
                faults.append(f"the dummy at ({x}, {y}) has no {terminal}")
                continue
            probe = {"gate": "poly", "source or drain": "source_drain"}.get(terminal, terminal)
            for polygon in region.merged().each():
                inside = polygon.decompose_convex()[0].bbox().center()
                point = db.DPoint((inside.x + x) * layout.dbu, (inside.y + y) * layout.dbu)
                net = l2n.probe_net(layers[probe], point)
                if net is None or net.cluster_id != vdd.cluster_id:
                    faults.append(f"the dummy at ({x}, {y}) has its {terminal} at {point} on "
                                  f"{net.expanded_name() if net else 'no net'}")
    if faults:
        return Finding("dummies", False, f"{len(faults)} dummy terminals off VDD, first: {faults[0]}")
    return Finding("dummies", True, f"every terminal of all {len(placed)} dummies is on VDD")


def latch_up_reach(layout, top):
    nwell = _region(layout, top, "nwell")
    p_diffusion = (_region(layout, top, "diff") & nwell & _region(layout, top, "psdm")).merged()
    n_tap = _region(layout, top, "tap") & nwell
    reach = round(kit.rule("LU.3") * 1000)
    far = p_diffusion - n_tap.sized(reach)
    if far.is_empty():
        return Finding("latch-up reach", True, f"all P-diffusion lies within {kit.rule('LU.3')} um of an n-tap (LU.3)")
    box = far.bbox()
    return Finding("latch-up reach", False, f"P-diffusion beyond {kit.rule('LU.3')} um of an n-tap near "
                                            f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")


CHECKS = (ring_around_gates, ring_around_well, neighbours, dummies_on_vdd, latch_up_reach)


def check(path):
    layout, top = load(path)
    return [step(layout, top) for step in CHECKS]
