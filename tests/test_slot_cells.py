from types import SimpleNamespace

import klayout.db as db
import pytest

from layout_checks import check_ports, region
from necma import kit, segmented
from necma.design import Device
from necma.layout import logic, slot
from necma.layout.geometry import Box, CellBuilder, LayoutError, new_layout
from necma.layout.router import RouteError

KINDS = ("slot", "slot_b1", "slot_b0")
LEAST = Device(0.42, 0.15)
SIZES = {
    "least": dict(gate_nfet=LEAST, gate_pfet=LEAST, latch_nfet=LEAST, latch_pfet=LEAST,
                  driver_nfet=LEAST, driver_pfet=LEAST),
    "wide": dict(gate_nfet=Device(1.0, 0.15), gate_pfet=Device(2.0, 0.15), latch_nfet=Device(1.0, 0.15),
                 latch_pfet=Device(1.5, 0.15), driver_nfet=Device(1.0, 0.15), driver_pfet=Device(2.5, 0.15),
                 switch_pair=Device(1.0, 0.5)),
}
PADS = {"slot": ("A", "B", "C", "CLK"), "slot_b1": ("D", "CLK"), "slot_b0": ("D", "CLK")}


def _design(**override):
    values = dict(name="dac8s", bits=8, unary_bits=6, unit_source=Device(1.005, 3.5),
                  switch_pair=Device(0.42, 0.5), driver_nfet=Device(0.42, 0.15), driver_pfet=Device(0.88, 0.15),
                  gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.84, 0.15),
                  latch_nfet=Device(0.42, 0.15), latch_pfet=Device(0.84, 0.15))
    values.update(override)
    return SimpleNamespace(**values)


def _row(design, order, pitch_cut=0):
    """Slots of the given kinds side by side in one layout, each at its own width less pitch_cut."""
    layout = new_layout()
    built = {leaf: slot.CELLS[leaf](layout, design) for leaf in dict.fromkeys(order)}
    row = CellBuilder(layout, "dac8s_slot_row")
    x = 0
    for leaf in order:
        row.place(built[leaf].cell, x, 0)
        x += built[leaf].bbox().width - pitch_cut
    return layout, row.cell


def _spacing_errors(layout, cell, layer, rule):
    return region(layout, cell, layer).merged().space_check(kit.rule_nm(rule)).count()


# ports

@pytest.mark.parametrize("leaf", KINDS)
@pytest.mark.parametrize("size", sorted(SIZES))
def test_slot_builds_with_its_ports(size, leaf):
    layout, builder = slot.build(leaf, _design(**SIZES[size]))
    assert builder.cell.name == f"dac8s_{leaf}"
    check_ports(layout, builder.cell, segmented.PORTS[leaf])
    metals = {name: metal for name, (metal, _) in builder.ports.items()}
    assert {metals[name] for name in ("VDD", "VSS", "IOUT", "IOUTB")} == {"met1"}
    assert {metals[name] for name in PADS[leaf] + ("X",)} == {"met2"}


@pytest.mark.parametrize("leaf", KINDS)
def test_rails_and_lines_cross_the_whole_width(leaf):
    _, builder = slot.build(leaf, _design())
    width = builder.bbox().width
    for name in ("VDD", "VSS", "IOUT", "IOUTB"):
        box = builder.ports[name][1]
        assert (box.x1, box.x2) == (0, width), name


@pytest.mark.parametrize("leaf", KINDS)
def test_pads_are_reachable_from_the_edges(leaf):
    """Every input pad has a clear met2 column down to the bottom edge, and X one up to the top edge."""
    layout, builder = slot.build(leaf, _design())
    met2 = region(layout, builder.cell, "met2").merged()
    space = kit.rule_nm("m2.2")
    height = builder.bbox().height
    columns = {}
    for name in PADS[leaf]:
        box = builder.ports[name][1]
        columns[name] = Box(box.x1 - space + 1, 0, box.x2 + space - 1, box.y2)
    x = builder.ports["X"][1]
    columns["X"] = Box(x.x1 - space + 1, x.y1, x.x2 + space - 1, height)
    for name, column in columns.items():
        touched = met2.interacting(db.Region(db.Box(column.x1, column.y1, column.x2, column.y2)))
        assert touched.count() == 1, f"{name} shares its column with other met2"
    assert all(builder.ports[name][1].y1 <= slot.HALF_SPACE for name in PADS[leaf])
    assert height - x.y2 <= slot.HALF_SPACE + slot.LINE


# outline

@pytest.mark.parametrize("size", sorted(SIZES))
def test_every_kind_has_one_outline(size):
    design = _design(**SIZES[size])
    boxes = set()
    for leaf in KINDS:
        layout, builder = slot.build(leaf, design)
        box = builder.bbox()
        boundary = region(layout, builder.cell, "boundary").bbox()
        assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (box.x1, box.y1, box.x2, box.y2)
        boxes.add((box.x1, box.y1, box.x2, box.y2))
    assert len(boxes) == 1
    assert boxes.pop()[2] <= 6000


def test_pair_rows_set_the_width_at_short_gates():
    layout, builder = slot.build("slot", _design())
    width = builder.bbox().width
    pairs = [instance for instance in builder.cell.each_inst() if instance.cell.name == "dac8s_switch_pair"]
    assert max(instance.bbox().right for instance in pairs) == width
    latch = next(instance for instance in builder.cell.each_inst() if instance.cell.name == "dac8s_latch")
    assert latch.bbox().right < width - slot.EDGE


def test_latch_row_sets_the_width_at_long_gates():
    design = _design(latch_nfet=Device(0.42, 0.25), latch_pfet=Device(0.84, 0.5))
    layout, builder = slot.build("slot", design)
    width = builder.bbox().width
    short = slot.build("slot", _design())[1].bbox().width
    assert width > short
    latch = next(instance for instance in builder.cell.each_inst() if instance.cell.name == "dac8s_latch")
    latch_m1 = region(layout, latch.cell, "met1").bbox().transformed(latch.trans)
    strip = slot.HALF_SPACE + slot.STRIP + slot.SPACE
    assert width - latch_m1.right == strip


# abutment

@pytest.mark.parametrize("size", sorted(SIZES))
def test_abutted_slots_keep_met1_and_met2_spacing(size):
    layout, cell = _row(_design(**SIZES[size]), ["slot", "slot_b1", "slot_b0", "slot"])
    assert _spacing_errors(layout, cell, "met1", "m1.2") == 0
    assert _spacing_errors(layout, cell, "met2", "m2.2") == 0


@pytest.mark.parametrize("size", sorted(SIZES))
def test_abutted_slots_join_wells_and_implants(size):
    layout, cell = _row(_design(**SIZES[size]), ["slot", "slot_b1", "slot_b0", "slot"])
    assert _spacing_errors(layout, cell, "nwell", "nwell.2a") == 0
    assert _spacing_errors(layout, cell, "nsdm", "nsdm.1") == 0
    assert _spacing_errors(layout, cell, "psdm", "nsdm.1") == 0
    assert (region(layout, cell, "nsdm") & region(layout, cell, "psdm")).is_empty()


def test_slots_a_little_too_close_break_met1_spacing():
    layout, cell = _row(_design(), ["slot", "slot_b1", "slot_b0"], pitch_cut=20)
    assert _spacing_errors(layout, cell, "met1", "m1.2") > 0


# children

def test_children_are_drawn_once_for_all_kinds():
    layout = new_layout()
    design = _design()
    for leaf in KINDS:
        slot.CELLS[leaf](layout, design)
    names = [cell.name for cell in layout.each_cell()]
    for leaf in ("ao21", "latch", "driver", "switch_pair"):
        assert names.count(f"dac8s_{leaf}") == 1


def test_ports_read_back_from_a_drawn_child():
    layout = new_layout()
    latch = logic.latch(layout, _design())
    def corners(ports):
        return {name: (metal, box.x1, box.y1, box.x2, box.y2) for name, (metal, box) in ports.items()}

    assert corners(slot.Existing(layout, latch.cell).ports) == corners(latch.ports)


def test_slot_places_its_pairs():
    design = _design()
    for leaf, count in (("slot", 4), ("slot_b1", 2), ("slot_b0", 1)):
        _, builder = slot.build(leaf, design)
        names = [instance.cell.name for instance in builder.cell.each_inst()]
        assert names.count("dac8s_switch_pair") == count == len(segmented.WRITERS[leaf](design)) - 3
        for child in ("ao21", "latch", "driver"):
            assert names.count(f"dac8s_{child}") == 1


# limits and bad input

def test_four_pairs_is_the_most_a_slot_holds():
    assert slot.pair_count("slot", _design(bits=8, unary_bits=6)) == 4
    with pytest.raises(LayoutError, match="1, 2 or 4 switch pairs"):
        slot.build("slot", _design(bits=9, unary_bits=6))


def test_slot_refuses_a_latch_below_the_least_width():
    with pytest.raises(LayoutError, match="below the 01v8 minimum"):
        slot.build("slot", _design(latch_pfet=Device(0.415, 0.15)))


def test_switch_pairs_route_down_to_a_gate_length_of_0_4_um():
    slot.build("slot", _design(switch_pair=Device(0.42, 0.4)))
    with pytest.raises(RouteError):
        slot.build("slot", _design(switch_pair=Device(0.42, 0.395)))


def test_switch_gate_pads_must_stand_above_the_channel():
    with pytest.raises(LayoutError, match="gate pads must both stand above"):
        slot.build("slot", _design(switch_pair=Device(0.42, 0.355)))


def test_slot_refuses_a_child_without_its_ports():
    layout = new_layout()
    design = _design()
    garbled = logic.latch(layout, design)
    index = layout.find_layer(*kit.LAYERS["met1.label"])
    for shape in list(garbled.cell.each_shape(index)):
        if shape.text.string == "Q":
            garbled.cell.shapes(index).erase(shape)
    with pytest.raises(LayoutError, match="lacks the ports Q"):
        slot.slot(layout, design)


def test_slot_refuses_a_design_without_latch_sizes():
    design = _design()
    del design.latch_nfet
    with pytest.raises(AttributeError):
        slot.build("slot", design)
