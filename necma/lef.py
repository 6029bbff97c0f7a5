"""LEF abstract of a block, read from its built GDS."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from necma import kit
from necma.layout import check
from necma.layout.geometry import LayoutError

# GDS metal, LEF layer and the spacing that an obstruction keeps from a pin on it
METALS = (("li", "li1", "li.3"), ("met1", "met1", "m1.2"), ("met2", "met2", "m2.2"), ("met3", "met3", "m3.2"))
# metal above met3 would need an obstruction of its own
UNCOVERED = ((71, 20), (72, 20))

# direction and use of each port, in the order of the block's subcircuit
PORTS = (
    (re.compile(r"VDD"), "INOUT", "POWER"),
    (re.compile(r"VSS"), "INOUT", "GROUND"),
    (re.compile(r"IBIAS"), "INPUT", "ANALOG"),
    (re.compile(r"D\d+"), "INPUT", "SIGNAL"),
    (re.compile(r"CLK"), "INPUT", "SIGNAL"),
    (re.compile(r"REF"), "INPUT", "SIGNAL"),
    (re.compile(r"IOUT"), "OUTPUT", "ANALOG"),
    (re.compile(r"IOUTB"), "OUTPUT", "ANALOG"),
)


class LefError(LayoutError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    box: db.Box


@dataclass
class Macro:
    name: str
    source: str
    width: int
    height: int
    pins: list = field(default_factory=list)
    obstructions: dict = field(default_factory=dict)


def _rank(name):
    for rank, (pattern, _, _) in enumerate(PORTS):
        if pattern.fullmatch(name):
            digits = re.sub(r"\D", "", name)
            return rank, int(digits) if digits else 0
    raise LefError(f"port {name} has no direction or use in necma.lef")


def _labels(layout, cell, metal):
    index = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def _pin_boxes(layout, cell, metal):
    index = layout.find_layer(*kit.LAYERS[f"{metal}.pin"])
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def _rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"an obstruction at {piece.bbox()} is not rectangular")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def abstract(path):
    """The macro of the GDS's top cell: its bounding box, a pin for each port label, and obstructions."""
    try:
        layout, top = check.load(path)
    except check.CheckError as error:
        raise LefError(str(error)) from None
    outline = top.bbox()
    if outline.empty():
        raise LefError(f"layout {path} is empty")
    if (outline.left, outline.bottom) != (0, 0):
        raise LefError(f"layout {path} has its lower left corner at ({outline.left / 1000:g}, "
                       f"{outline.bottom / 1000:g}) um, not at the origin")
    boundary = layout.find_layer(*kit.LAYERS["boundary"])
    drawn = db.Region(top.shapes(boundary)).bbox() if boundary is not None else db.Box()
    if not drawn.empty() and drawn != outline:
        raise LefError(f"layout {path}: the prBoundary {drawn} is not the bounding box {outline}")
    for number, datatype in UNCOVERED:
        index = layout.find_layer(number, datatype)
        if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
            raise LefError(f"layout {path} holds metal on {number}/{datatype}, which necma.lef does not obstruct")

    macro = Macro(top.name, str(path), outline.width(), outline.height())
    for metal, lef_layer, rule in METALS:
        boxes = _pin_boxes(layout, top, metal)
        for text in _labels(layout, top, metal):
            point = text.trans.disp
            hits = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            if not hits:
                raise LefError(f"layout {path}: the label {text.string} at ({point.x / 1000:g}, "
                               f"{point.y / 1000:g}) um lies on no {metal} pin shape")
            if any(pin.name == text.string for pin in macro.pins):
                raise LefError(f"layout {path}: port {text.string} is labelled twice")
            _, direction, use = PORTS[_rank(text.string)[0]]
            macro.pins.append(Pin(text.string, direction, use, lef_layer, hits[0]))

        index = layout.find_layer(*kit.LAYERS[metal])
        if index is None or db.Region(top.begin_shapes_rec(index)).is_empty():
            continue
        # the whole outline is obstructed on a layer that holds metal, less a
        # clearance around each pin on it, so that a router lands on the pins alone
        keep_out = db.Region()
        for pin in macro.pins:
            if pin.layer == lef_layer:
                keep_out.insert(pin.box.enlarged(kit.rule_nm(rule), kit.rule_nm(rule)))
        macro.obstructions[lef_layer] = _rectangles(db.Region(outline) - keep_out)
    if not macro.pins:
        raise LefError(f"layout {path} labels no port on li, met1, met2 or met3 in its top cell")
    macro.pins.sort(key=lambda pin: _rank(pin.name))
    return macro


def _um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def text(macro):
    lines = [f"# {macro.name}, written by necma.lef from {macro.source}",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {macro.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {macro.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(macro.width)} BY {_um(macro.height)} ;"]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;",
                  "    PORT",
                  f"      LAYER {pin.layer} ;",
                  f"        {_rect(pin.box)}",
                  "    END",
                  f"  END {pin.name}"]
    lines.append("  OBS")
    for layer, boxes in macro.obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {macro.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds_path, lef_path, source=None):
    """The abstract of gds_path into lef_path, whose header names source in its place if given."""
    macro = abstract(gds_path)
    macro.source = str(source or gds_path)
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text(macro))
    return macro

