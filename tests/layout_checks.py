import klayout.db as db

from necma import kit

LABEL_METALS = ("li", "met1", "met2", "met3")


def region(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    """Each text on a label layer of the cell itself, as its metal and position."""
    found = {}
    for metal in LABEL_METALS:
        index = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        if index is not None:
            for shape in cell.each_shape(index):
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def check_ports(layout, cell, ports):
    """Every port is labelled on its metal and on the pin layer of that metal."""
    found = labels(layout, cell)
    assert sorted(found) == sorted(ports), cell.name
    for port, (metal, point) in found.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & region(layout, cell, metal)).is_empty(), f"{cell.name}: {port} is not on {metal}"
        assert not (probe & region(layout, cell, f"{metal}.pin")).is_empty(), f"{cell.name}: {port} has no pin"
