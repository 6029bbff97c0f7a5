import dataclasses

import pytest

from layout_checks import check_ports, region
from necma import design, kit, netlist
from necma.layout import cells, devices, gds
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout, nm

CELL_NAMES = sorted(cells.CELLS)


@pytest.fixture(scope="module")
def built(record):
    return {name: cells.build(name, record) for name in CELL_NAMES}


@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_carries_the_block_name(built, record, name):
    _, builder = built[name]
    assert builder.cell.name == f"dac6_{name}"
    other = cells.build(name, dataclasses.replace(record, name="dacx"))[1]
    assert other.cell.name == f"dacx_{name}"


@pytest.mark.parametrize("name", CELL_NAMES)
def test_every_shape_is_on_the_grid(built, name):
    layout, builder = built[name]
    grid = kit.GRID_NM
    count = 0
    for index in layout.layer_indexes():
        for shape in builder.cell.each_shape(index):
            count += 1
            if shape.is_text():
                position = shape.text.trans.disp
                points = [(position.x, position.y)]
            else:
                points = [(point.x, point.y) for point in shape.polygon.each_point_hull()]
            for x, y in points:
                assert x % grid == 0 and y % grid == 0, f"{name}: {shape} is off the grid"
    assert count > 20


@pytest.mark.parametrize("name", CELL_NAMES)
def test_building_twice_gives_the_same_geometry(built, record, tmp_path, name):
    first_layout, first = built[name]
    second_layout, second = cells.build(name, record)
    for layer in kit.LAYERS:
        one = region(first_layout, first.cell, layer)
        two = region(second_layout, second.cell, layer)
        assert (one ^ two).is_empty(), f"{name}: {layer} differs"
    a = gds.write(first_layout, first.cell, tmp_path / "a.gds").read_bytes()
    b = gds.write(second_layout, second.cell, tmp_path / "b.gds").read_bytes()
    assert a == b


@pytest.mark.parametrize("name", CELL_NAMES)
def test_every_port_is_labelled_on_metal(built, name):
    layout, builder = built[name]
    check_ports(layout, builder.cell, netlist.PORTS[name])


def _gates(layout, cell):
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    sizes = []
    for polygon in gates.each_merged():
        box = polygon.bbox()
        sizes.append((box.height() / 1000, box.width() / 1000))
    return sorted(sizes)


def test_gate_sizes_follow_the_record(built, record):
    unit = record.unit_source
    assert _gates(*_cell(built, "unit_source")) == [(unit.w_um, unit.l_um)]
    assert _gates(*_cell(built, "dummy")) == [(record.dummy.w_um, record.dummy.l_um)]
    switch = record.switch_pair
    assert _gates(*_cell(built, "switch_pair")) == [(switch.w_um, switch.l_um)] * 2
    nfet, pfet = record.driver_nfet, record.driver_pfet
    assert _gates(*_cell(built, "driver")) == sorted([(nfet.w_um, nfet.l_um)] * 2 + [(pfet.w_um, pfet.l_um)] * 2)


def _cell(built, name):
    layout, builder = built[name]
    return layout, builder.cell


@pytest.mark.parametrize("name", CELL_NAMES)
def test_every_p_diffusion_is_near_an_n_tap(built, name):
    layout, cell = _cell(built, name)
    nwell = region(layout, cell, "nwell")
    p_diffusion = region(layout, cell, "diff") & nwell
    n_tap = region(layout, cell, "tap") & nwell
    assert not n_tap.is_empty()
    reach = n_tap.sized(nm(kit.rule("LU.3")))
    assert (p_diffusion - reach).is_empty()


def test_small_transistor_is_refused():
    builder = CellBuilder(new_layout(), "small")
    with pytest.raises(LayoutError, match="below the 01v8 minimum"):
        devices.mosfet(builder, "pfet", 400, 150)
    with pytest.raises(LayoutError, match="unknown device kind"):
        devices.mosfet(builder, "jfet", 1000, 150)
    with pytest.raises(LayoutError, match="not top, bottom or None"):
        devices.mosfet(builder, "pfet", 1000, 150, gate_contacts=["left"])


def test_off_grid_value_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        nm(1.003)
    builder = CellBuilder(new_layout(), "grid")
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        builder.rect("met1", Box(0, 0, 1002, 500))


def test_via_stack_enclosures():
    layout = new_layout()
    builder = CellBuilder(layout, "vias")
    devices.via1(builder, 0, 0)
    devices.via2(builder, 2000, 0)
    cell = builder.cell

    def enclosure(metal, cut):
        metal_box = region(layout, cell, metal).bbox()
        cut_box = region(layout, cell, cut).bbox()
        return min(cut_box.left - metal_box.left, metal_box.right - cut_box.right,
                   cut_box.bottom - metal_box.bottom, metal_box.top - cut_box.top)

    via = region(layout, cell, "via")
    assert via.bbox().width() == nm(kit.rule("via.1a"))
    assert enclosure("met1", "via") >= nm(kit.rule("via.4a"))
    via2 = region(layout, cell, "via2")
    assert via2.bbox().width() == nm(kit.rule("via2.1a"))
    m3 = region(layout, cell, "met3")
    assert m3.area() >= kit.rule_area_nm2("m3.6")


@pytest.mark.parametrize("w_um, count", [(0.88, 1), (2.5, 1), (2.51, 2), (6.45, 3), (7.0, 4)])
def test_driver_fingers_are_the_fewest_on_the_grid(w_um, count):
    assert cells.fingers(design.Device(w_um, 0.15)) == count


def test_wide_driver_is_drawn_in_fingers(record):
    nfet, pfet = design.Device(2.345, 0.15), design.Device(6.45, 0.15)
    wide = dataclasses.replace(record, driver_nfet=nfet, driver_pfet=pfet)
    layout, builder = cells.build("driver", wide)
    assert _gates(layout, builder.cell) == sorted([(2.345, 0.15)] * 2 + [(2.15, 0.15)] * 6)
    pfets = [line for line in netlist.subcircuit("driver", wide).splitlines() if "pfet" in line]
    assert len(pfets) == 6 and all("W=2.15 " in line for line in pfets)
