"""Coupling of the other nets of dac8s to its 66 drain nets, from the netlist of a signoff pex run, and where
in the drawn block it comes from.

    .venv/bin/python studies/drain_coupling.py build/signoff/dac8s/netlists/dac8s.spice \\
        --gds build/gds/dac8s.gds --design designs/dac8s.toml

The netlist is the one that ``signoff run signoff/dac8s.toml --only drc,lvs,pex`` writes, with the
schematic's net names. Without --gds only the extraction's sums are printed. The layout part estimates
each term from the drawn shapes with the area, fringe and sidewall coefficients of Magic's tech file,
so that the largest terms can be placed by layer pair and by part of the block.
"""

import argparse
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from necma import design, kit, segmented  # noqa: E402

DRAIN = re.compile(r"x\d+|x_b[01]|x_ref")
CLASSES = (
    ("IBIAS", re.compile(r"IBIAS")),
    ("CLK", re.compile(r"CLK")),
    ("R1 to R7", re.compile(r"r[1-7]")),
    ("C1 to C7", re.compile(r"c[1-7]")),
    ("D0, D1", re.compile(r"D[01]")),
    ("REF", re.compile(r"REF")),
    ("D2 to D7", re.compile(r"D[2-7]")),
    ("VDD", re.compile(r"VDD")),
    ("VSS", re.compile(r"VSS")),
)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.I)
DEVICE = re.compile(r"[XMRD]\S*")

STACK = ("poly", "li", "met1", "met2", "met3")
CUTS = {"licon": (("poly", "tap"), "li"), "mcon": (("li",), "met1"), "via": (("met1",), "met2"),
        "via2": (("met2",), "met3")}
MAGIC_TYPES = {"poly": "allpolynonres active", "li": "allli locali", "met1": "allm1 metal1",
               "met2": "allm2 metal2", "met3": "allm3 metal3"}
# same-layer neighbours further apart than this are left out of the estimate
SIDE_UM = 1.0
DBU_UM = 1e-3


class StudyError(Exception):
    pass


# the extraction

def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SUFFIXES[match.group(2).lower()]
    return value if math.isfinite(value) and value >= 0 else None


class Netlist:
    """The capacitors (farads) and the nets of one flat subcircuit."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise StudyError(f"netlist {path} not found")
        self.path = path
        self.name = None
        self.ports = []
        self.nets = set()
        self.capacitors = []
        ended = False
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            words = line.split()
            where = f"{path}:{number}"
            if not words or words[0].startswith("*"):
                continue
            if ended:
                raise StudyError(f"{where}: a line after .ends")
            head = words[0].lower()
            if head == ".subckt":
                if self.name is not None or len(words) < 2:
                    raise StudyError(f"{where}: unparsed line {line!r}")
                self.name, self.ports = words[1], words[2:]
                self.nets.update(self.ports)
            elif head == ".ends":
                if self.name is None:
                    raise StudyError(f"{where}: .ends before .subckt")
                ended = True
            elif self.name is None:
                raise StudyError(f"{where}: unparsed line {line!r} before .subckt")
            elif head.startswith("c"):
                value = parse_value(words[3]) if len(words) == 4 else None
                if value is None:
                    raise StudyError(f"{where}: unparsed capacitor {line!r}")
                self.capacitors.append((words[1], words[2], value))
                self.nets.update(words[1:3])
            elif DEVICE.fullmatch(words[0]) and len(words) >= 3:
                self.nets.update(word for word in words[1:] if "=" not in word)
            else:
                raise StudyError(f"{where}: unparsed line {line!r}")
        if self.name is None or not ended:
            raise StudyError(f"{path} holds no whole .subckt")
        if not self.capacitors:
            raise StudyError(f"{path} holds no capacitor")


def class_of(net):
    for label, pattern in CLASSES:
        if pattern.fullmatch(net):
            return label
    return None


def drain_nets(record):
    cells = 2 ** record.unary_bits - 1
    return [segmented.cell_net(cell).lower() for cell in range(1, cells + 1)] + \
        [f"x_{bit}" for bit, _, _, _ in segmented.BINARY_CLUSTER]


class Coupling:
    """Sums of the extraction: each class of nets to all drain nets, IBIAS to each drain net, and IBIAS's own."""

    def __init__(self, netlist, drains):
        missing = sorted(set(drains) - netlist.nets)
        if missing:
            raise StudyError(f"{netlist.path} lacks the drain nets {', '.join(missing)}")
        absent = [label for label, pattern in CLASSES if not any(pattern.fullmatch(net) for net in netlist.nets)]
        if absent:
            raise StudyError(f"{netlist.path} holds no net of {', '.join(absent)}")
        drains = set(drains)
        self.to_drains = {label: 0.0 for label, _ in CLASSES}
        self.other = 0.0
        self.bias_drain = defaultdict(float)
        self.bias_drain_count = 0
        self.bias_vdd = 0.0
        self.bias_total = 0.0
        for one, other, value in netlist.capacitors:
            if "IBIAS" in (one, other) and one != other:
                self.bias_total += value
                if {one, other} == {"IBIAS", "VDD"}:
                    self.bias_vdd += value
            for drain, rest in ((one, other), (other, one)):
                if drain not in drains or rest in drains:
                    continue
                label = class_of(rest)
                if label is None:
                    self.other += value
                else:
                    self.to_drains[label] += value
                if rest == "IBIAS":
                    self.bias_drain[drain] += value
                    self.bias_drain_count += 1
        if not self.bias_drain:
            raise StudyError(f"{netlist.path} couples IBIAS to no drain net")


def without_bias_drain(text, drains):
    """The netlist text with every capacitor between IBIAS and a drain net taken out, and their count."""
    drains = set(drains)
    kept, dropped = [], 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) == 4 and words[0][:1] in "cC" and "IBIAS" in words[1:3]:
            other = words[2] if words[1] == "IBIAS" else words[1]
            if other in drains:
                dropped += 1
                continue
        kept.append(line)
    return "".join(kept), dropped


# the layout

def magic_coefficients(tech):
    """Area (aF/um2) and fringe (aF/um) of each ordered pair (upper, lower), and sidewall (aF, um) by layer."""
    lines = [line.split() for line in Path(tech).read_text().splitlines()]
    names = {value: key for key, value in MAGIC_TYPES.items()}
    names["*poly active"] = "poly"
    area, fringe, side = {}, {}, {}
    # the first style of the file is the nominal one
    for words in lines:
        if not words or not words[0].startswith("default"):
            continue
        kind = words[0]
        if kind == "defaultoverlap" and len(words) == 6:
            pair = (names.get(" ".join(words[1:3])), names.get(" ".join(words[3:5])))
            if None not in pair:
                area.setdefault(pair, float(words[5]))
        elif kind == "defaultsideoverlap" and len(words) == 6:
            pair = (names.get(" ".join(words[1:3])), names.get(" ".join(words[3:5])))
            if None not in pair:
                fringe.setdefault(pair, float(words[5]))
        elif kind == "defaultsidewall" and len(words) in (4, 5):
            layer = names.get(" ".join(words[1:3]))
            if layer is not None and layer not in side:
                side[layer] = (float(words[3]), float(words[4]) if len(words) == 5 else 0.0)
    wanted = [(upper, lower) for index, lower in enumerate(STACK) for upper in STACK[index + 1:]]
    missing = [f"{upper} over {lower}" for upper, lower in wanted if (upper, lower) not in area]
    missing += [f"fringe of {a} to {b}" for upper, lower in wanted for a, b in ((upper, lower), (lower, upper))
                if (a, b) not in fringe]
    missing += [f"sidewall of {layer}" for layer in STACK if layer not in side]
    if missing:
        raise StudyError(f"{tech} states no {', '.join(missing)}")
    return area, fringe, side


def _labels(layout, top, layer, names=None, cell=None):
    import klayout.db as db
    found = []
    shapes = top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and (names is None or shape.text.string in names) and \
                (cell is None or shapes.cell().name.endswith(cell)):
            found.append((shape.text.string, (shapes.trans() * shape.text.trans).disp,
                          shapes.trans() * db.Trans()))
        shapes.next()
    return found


class Drawn:
    """The flat shapes of every labelled net of the block, by layer, and the parts of the block."""

    def __init__(self, gds, record):
        import klayout.db as db
        self.db = db
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise StudyError(f"{gds} is not a readable GDS: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise StudyError(f"{gds} has {len(tops)} top cells, not one")
        top = tops[0]
        self.parts = self._parts(layout, top)
        points = self._points(layout, top, record)

        top.flatten(-1, True)
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        conductors = STACK + ("tap",)
        regions = {name: extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)
                   for name in conductors + tuple(CUTS)}
        for name in conductors:
            extractor.connect(regions[name])
        for cut, (lowers, upper) in CUTS.items():
            extractor.connect(regions[cut])
            for lower in lowers:
                extractor.connect(regions[lower], regions[cut])
            extractor.connect(regions[cut], regions[upper])
        extractor.extract_netlist()

        self.nets = {}
        owners = {}
        for name, layer, point in points:
            net = extractor.probe_net(regions[layer], point)
            if net is None:
                raise StudyError(f"no {layer} shape under the label {name} at {point}")
            owner = owners.setdefault(net.cluster_id, name)
            if owner != name:
                raise StudyError(f"the labels {owner} and {name} lie on one net")
            if name not in self.nets:
                self.nets[name] = {layer: extractor.shapes_of_net(net, regions[layer], True) for layer in STACK}
        self.every = {layer: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()
                      for layer in STACK}
        # poly over diffusion is a gate, whose coupling belongs to the device model
        gates = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))).merged()
        for shapes in self.nets.values():
            shapes["poly"] = shapes["poly"] - gates

    def _parts(self, layout, top):
        """Boxes of the matrix, the fan-out channel, the slot rows, the input lines and the decoders."""
        db = self.db
        boxes = defaultdict(list)
        for instance in top.each_inst():
            name = instance.cell.name
            box = instance.bbox()
            if name.endswith(("_cluster", "_unit_source", "_dummy", "_bias_diode")):
                boxes["matrix"].append(box)
            elif "_slot" in name:
                boxes["slots"].append(box)
            elif name.endswith("_thermometer"):
                boxes["decoders"].append(box)
        if not all(boxes[key] for key in ("matrix", "slots", "decoders")):
            raise StudyError(f"{top.name} lacks the matrix, the slots or the decoders")
        matrix = boxes["matrix"][0]
        for box in boxes["matrix"][1:]:
            matrix += box
        rows = sorted({box.bottom for box in boxes["slots"]})
        if len(rows) != 2:
            raise StudyError(f"the slots of {top.name} stand in {len(rows)} rows, not two")
        lower = [box for box in boxes["slots"] if box.bottom == rows[0]]
        upper = [box for box in boxes["slots"] if box.bottom == rows[1]]
        edge = top.bbox()
        upper_top, upper_bottom = upper[0].top, upper[0].bottom
        lower_top, lower_bottom = lower[0].top, lower[0].bottom
        decoders = db.Region()
        for box in boxes["decoders"]:
            decoders.insert(box)
        parts = [
            ("matrix", db.Region(db.Box(edge.left, matrix.bottom, edge.right, edge.top))),
            ("fan-out channel", db.Region(db.Box(edge.left, upper_top, edge.right, matrix.bottom))),
            ("upper slot row", db.Region(db.Box(edge.left, upper_bottom, edge.right, upper_top)) - decoders),
            ("input lines", db.Region(db.Box(edge.left, lower_top, edge.right, upper_bottom)) - decoders),
            ("lower slot row", db.Region(db.Box(edge.left, lower_bottom, edge.right, lower_top)) - decoders),
            ("decoders", decoders),
            ("below the rows", db.Region(db.Box(edge.left, edge.bottom, edge.right, lower_bottom))),
        ]
        return parts

    def _points(self, layout, top, record):
        """A labelled point of every drain net and of every net of the classes."""
        points = []
        top_labels = []
        for layer in ("met1", "met2", "met3"):
            for shape in top.shapes(layout.layer(*kit.LAYERS[f"{layer}.label"])).each():
                if shape.is_text():
                    top_labels.append((shape.text.string, layer, shape.text.trans.disp))
        for name, layer, point in top_labels:
            if class_of(name) is not None:
                points.append((name, layer, point))

        gates = _labels(layout, top, "met2.label", {f"T{index}" for index in range(1, 8)}, "_thermometer")
        heights = sorted({trans.disp.y for _, _, trans in gates})
        if len(gates) != 14 or len(heights) != 2:
            raise StudyError(f"{top.name} holds {len(gates)} decoder outputs in {len(heights)} rows, not 14 in two")
        for name, point, trans in gates:
            prefix = "r" if trans.disp.y == heights[1] else "c"
            points.append((f"{prefix}{name[1:]}", "met2", point))

        units = [point for _, point, _ in _labels(layout, top, "met1.label", {"X"}, "_unit_source")]
        for name, point in zip(unit_drains(units, record.order), units):
            points.append((name, "met1", point))
        found = {name for name, _, _ in points}
        missing = sorted(set(drain_nets(record)) - found)
        absent = [label for label, pattern in CLASSES if not any(pattern.fullmatch(name) for name in found)]
        if missing or absent:
            raise StudyError(f"{top.name} labels no {', '.join(missing + absent)}")
        return points


def unit_drains(points, order):
    """The drain net of each unit source, from its place in the core and the record's order table."""
    from necma.layout.segmented_top import BINARY_UNITS
    side = len(order)
    columns = sorted({point.x for point in points})
    rows = sorted({point.y for point in points})
    if len(columns) != 2 * side or len(rows) != 2 * side:
        raise StudyError(f"the units stand in {len(rows)} rows and {len(columns)} columns, not {2 * side} of each")
    names = []
    for point in points:
        column, row = columns.index(point.x), rows.index(point.y)
        number = order[side - 1 - row // 2][column // 2]
        if number == side * side:
            names.append(f"x_{BINARY_UNITS[(row % 2, column % 2)]}")
        else:
            names.append(segmented.cell_net(number).lower())
    return names


def estimate(drawn, coefficients, drains):
    """Estimated coupling (fF) of each class to all drain nets, by (part, kind, class layer, drain layer).

    Area and fringe count only where no shape of a layer between the two lies in the way. Fringe is
    counted along each edge of one net that lies over or under the other.
    """
    db = drawn.db
    area, fringe, side = coefficients
    drain = {layer: db.Region() for layer in STACK}
    for name in drains:
        for layer in STACK:
            drain[layer] += drawn.nets[name][layer]
    drain = {layer: region.merged() for layer, region in drain.items()}
    members = defaultdict(list)
    for name in drawn.nets:
        label = class_of(name)
        if label is not None:
            members[label].append(name)

    terms = {}
    for label, _ in CLASSES:
        shapes = {layer: db.Region() for layer in STACK}
        for name in members[label]:
            for layer in STACK:
                shapes[layer] += drawn.nets[name][layer]
        shapes = {layer: region.merged() for layer, region in shapes.items()}
        found = defaultdict(float)
        for low, lower in enumerate(STACK):
            for upper in STACK[low + 1:]:
                shield = db.Region()
                for between in STACK[low + 1:STACK.index(upper)]:
                    shield += drawn.every[between]
                for mine, theirs in ((lower, upper), (upper, lower)):
                    shared = (shapes[mine] & drain[theirs]) - shield
                    for part, where in drawn.parts:
                        piece = shared & where
                        if not piece.is_empty():
                            found[(part, "area", mine, theirs)] += piece.area() * DBU_UM ** 2 * \
                                area[(upper, lower)] * 1e-3
                    for first, second, edges_of, over in ((mine, theirs, shapes[mine], drain[theirs] - shield),
                                                          (theirs, mine, drain[theirs], shapes[mine] - shield)):
                        edges = edges_of.edges() & over
                        for part, where in drawn.parts:
                            length = (edges & where).length() * DBU_UM
                            if length:
                                found[(part, "fringe", mine, theirs)] += length * fringe[(first, second)] * 1e-3
        for layer in STACK:
            cap, offset = side[layer]
            pairs = shapes[layer].separation_check(drain[layer], int(SIDE_UM / DBU_UM), False,
                                                   db.Metrics.Projection)
            for pair in pairs.each():
                distance = pair.distance() * DBU_UM
                length = min(pair.first.length(), pair.second.length()) * DBU_UM
                middle = db.Point((pair.first.p1.x + pair.first.p2.x) // 2, (pair.first.p1.y + pair.first.p2.y) // 2)
                part = next((part for part, where in drawn.parts
                             if not where.interacting(db.Region(db.Box(middle, middle).enlarged(1))).is_empty()),
                            drawn.parts[-1][0])
                found[(part, "side", layer, layer)] += length * cap / (distance + offset) * 1e-3
        terms[label] = dict(found)
    return terms


# report

def run_name(argv):
    command = "studies/drain_coupling.py " + " ".join(argv)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True, cwd=ROOT).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{command}, outside a git checkout"
    return f"{command}, at {commit}" + (" with uncommitted changes" if changed else "")


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    return "\n".join("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths))
                     for row in [header] + rows)


def report(coupling, drains, terms=None, largest=6):
    lines = [f"{len(drains)} drain nets, {coupling.bias_drain_count} capacitors from IBIAS to them", ""]
    rows = [[label, f"{coupling.to_drains[label] * 1e15:.2f}"] for label, _ in CLASSES]
    rows.append(["other nets", f"{coupling.other * 1e15:.2f}"])
    lines += ["extraction, to all drain nets", table(["class", "fF"], rows), ""]
    lines.append(f"IBIAS to VDD {coupling.bias_vdd * 1e15:.2f} fF, "
                 f"IBIAS wiring in all {coupling.bias_total * 1e15:.2f} fF")
    strongest = sorted(coupling.bias_drain, key=lambda net: (-coupling.bias_drain[net], net))[:5]
    lines.append("IBIAS to the drain nets, largest: " +
                 ", ".join(f"{net} {coupling.bias_drain[net] * 1e15:.2f} fF" for net in strongest))
    if terms is None:
        return "\n".join(lines)
    lines += ["", "estimate from the drawn shapes, against the extraction"]
    rows = []
    for label, _ in CLASSES:
        total = sum(terms[label].values())
        rows.append([label, f"{total:.2f}", f"{coupling.to_drains[label] * 1e15:.2f}"])
    lines.append(table(["class", "estimate fF", "extraction fF"], rows))
    for label, _ in CLASSES:
        found = terms[label]
        if not found:
            continue
        lines += ["", f"{label}: largest terms"]
        rows = [[part, kind, f"{mine} / {theirs}", f"{value:.2f}"]
                for (part, kind, mine, theirs), value in sorted(found.items(), key=lambda item: -item[1])[:largest]
                if value >= 0.005]
        lines.append(table(["part", "kind", "net / drain layer", "fF"], rows))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="studies/drain_coupling.py")
    parser.add_argument("netlist")
    parser.add_argument("--gds")
    parser.add_argument("--design", default=str(ROOT / "designs" / "dac8s.toml"))
    arguments = parser.parse_args(argv)
    try:
        record = design.load(arguments.design)
        if not getattr(record, "unary_bits", 0) or record.order is None:
            raise StudyError(f"{arguments.design} is not a segmented record with an order table")
        drains = drain_nets(record)
        coupling = Coupling(Netlist(arguments.netlist), drains)
        terms = None
        if arguments.gds:
            drawn = Drawn(arguments.gds, record)
            terms = estimate(drawn, magic_coefficients(kit.magic_tech()), drains)
    except (StudyError, OSError, design.DesignError, kit.KitError) as error:
        sys.exit(f"drain_coupling: {error}")
    print(f"run: {run_name(argv)}")
    print(report(coupling, drains, terms))


if __name__ == "__main__":
    main()
