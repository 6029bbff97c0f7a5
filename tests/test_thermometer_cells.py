from types import SimpleNamespace

import pytest

from layout_checks import check_ports, region
from necma import kit, segmented
from necma.design import Device
from necma.layout import logic, thermometer
from necma.layout.geometry import Box, LayoutError, new_layout
from necma.layout.router import RouteError

SIZES = {
    "least": dict(gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.42, 0.15)),
    "wide": dict(gate_nfet=Device(1.0, 0.15), gate_pfet=Device(2.0, 0.15)),
    "wider": dict(gate_nfet=Device(1.0, 0.15), gate_pfet=Device(2.5, 0.15)),
}
SPACING = {"met1": kit.rule_nm("m1.2"), "met2": kit.rule_nm("m2.2"), "met3": kit.rule_nm("m3.2")}


def _design(**override):
    values = dict(name="dac8s", gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.84, 0.15))
    values.update(override)
    return SimpleNamespace(**values)


def _build(**override):
    layout = new_layout()
    return layout, thermometer.thermometer(layout, _design(**override))


# ports and instances

@pytest.mark.parametrize("size", sorted(SIZES))
def test_thermometer_labels_every_port_on_its_metal(size):
    layout, builder = _build(**SIZES[size])
    assert builder.cell.name == "dac8s_thermometer"
    check_ports(layout, builder.cell, segmented.PORTS["thermometer"])


@pytest.mark.parametrize("size", sorted(SIZES))
def test_signal_pads_are_met2_on_the_top_edge(size):
    layout, builder = _build(**SIZES[size])
    top = builder.bbox().y2
    for port in segmented.PORTS["thermometer"]:
        metal, box = builder.ports[port]
        if port in ("VDD", "VSS"):
            assert metal == "met1"
        else:
            assert metal == "met2" and box.y2 == top, port


@pytest.mark.parametrize("size", sorted(SIZES))
def test_thermometer_places_eight_ao21_in_one_row(size):
    layout, builder = _build(**SIZES[size])
    instances = list(builder.cell.each_inst())
    assert len(instances) == len(segmented.THERMOMETER) == 8
    assert {instance.cell.name for instance in instances} == {"dac8s_ao21"}
    places = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in instances)
    gate = logic.ao21(new_layout(), _design(**SIZES[size]))
    step = thermometer.pitch(gate)
    assert places == [(index * step, 0) for index in range(8)]
    assert all(not instance.trans.is_mirror() and instance.trans.rot == 0 for instance in instances)


@pytest.mark.parametrize("size", sorted(SIZES))
def test_rails_run_the_length_of_the_row(size):
    layout, builder = _build(**SIZES[size])
    gate = logic.ao21(new_layout(), _design(**SIZES[size]))
    length = 7 * thermometer.pitch(gate)
    for net in ("VDD", "VSS"):
        box, rail = builder.ports[net][1], gate.ports[net][1]
        assert (box.x1, box.y1, box.x2, box.y2) == (rail.x1, rail.y1, rail.x2 + length, rail.y2)
    for layer, count in (("tap", 2), ("nsdm", 2), ("psdm", 2), ("nwell", 1)):
        assert region(layout, builder.cell, layer).merged().count() == count, layer


# spacing

@pytest.mark.parametrize("metal", sorted(SPACING))
@pytest.mark.parametrize("size", sorted(SIZES))
def test_thermometer_has_no_spacing_error(size, metal):
    layout, builder = _build(**SIZES[size])
    pieces = region(layout, builder.cell, metal).merged()
    assert not pieces.is_empty()
    assert pieces.space_check(SPACING[metal]).is_empty()


@pytest.mark.parametrize("tracks", [4, 6])
def test_port_pads_leave_room_for_a_via2_above_the_tracks(monkeypatch, tracks):
    # four tracks lie below the top of the gate, six reach past it and lift the pads
    monkeypatch.setattr(thermometer, "TRACKS", tracks)
    layout, builder = _build(**SIZES["least"])
    gate_top = logic.ao21(new_layout(), _design(**SIZES["least"])).bbox().y2
    met3_top = region(layout, builder.cell, "met3").bbox().top
    for port in segmented.PORTS["thermometer"]:
        metal, box = builder.ports[port]
        if metal == "met2":
            assert box.cy - kit.rule_nm("via2.1a") // 2 - kit.rule_nm("m3.4") - SPACING["met3"] >= met3_top, port
    assert (builder.bbox().y2 > gate_top) == (tracks == 6)


def test_three_tracks_are_too_few(monkeypatch):
    monkeypatch.setattr(thermometer, "TRACKS", 3)
    with pytest.raises(RouteError, match="no free track"):
        _build()


# pitch

def test_pitch_is_set_by_the_diffusion_gap():
    gate = logic.ao21(new_layout(), _design())
    diff = region(gate.layout, gate.cell, "diff").bbox()
    assert thermometer.pitch(gate) == diff.width() + kit.rule_nm("difftap.3")


def test_pitch_follows_met1_once_it_is_the_wider_need():
    gate = logic.ao21(new_layout(), _design())
    diff = region(gate.layout, gate.cell, "diff").bbox()
    reach = diff.width() + kit.rule_nm("difftap.3") - kit.rule_nm("m1.2")
    gate.rect("met1", Box(0, -100, reach + 100, 0))
    assert thermometer.pitch(gate) == reach + 100 + kit.rule_nm("m1.2")


# limits of the gate geometry

def _gate_with(port, box):
    gate = logic.ao21(new_layout(), _design())
    metal, _ = gate.ports[port]
    gate.ports[port] = (metal, box)
    return gate


def _c_limit():
    gate = logic.ao21(new_layout(), _design())
    c, y = gate.ports["C"][1], gate.ports["Y"][1]
    return c, y.cx - 3 * thermometer.COLUMN_STEP


def test_c_pin_at_the_column_limit_is_routed():
    c, limit = _c_limit()
    moved = _gate_with("C", c.moved(limit - c.cx, 0))
    builder = thermometer.thermometer(moved.layout, _design(), gate=moved)
    assert sorted(builder.ports) == sorted(segmented.PORTS["thermometer"])


def test_c_pin_past_the_column_limit_is_refused():
    c, limit = _c_limit()
    moved = _gate_with("C", c.moved(limit - c.cx + kit.GRID_NM, 0))
    with pytest.raises(LayoutError, match="no room for the met2 columns"):
        thermometer.thermometer(moved.layout, _design(), gate=moved)


@pytest.mark.parametrize("shorter, refused", [(0, False), (kit.GRID_NM, True)])
def test_output_strip_must_hold_a_via(shorter, refused):
    gate = logic.ao21(new_layout(), _design())
    y = gate.ports["Y"][1]
    short = _gate_with("Y", Box(y.x1, y.y2 - thermometer.VIA1_PAD[1] + shorter, y.x2, y.y2))
    if refused:
        with pytest.raises(LayoutError, match="too short for a via"):
            thermometer.thermometer(short.layout, _design(), gate=short)
    else:
        thermometer.thermometer(short.layout, _design(), gate=short)


# reuse and bad input

def test_thermometer_reuses_an_ao21_already_drawn():
    design = _design()
    layout = new_layout()
    logic.ao21(layout, design)
    builder = thermometer.thermometer(layout, design)
    assert [cell.name for cell in layout.each_cell()].count("dac8s_ao21") == 1
    assert sorted(builder.ports) == sorted(segmented.PORTS["thermometer"])


def test_thermometer_takes_the_gate_it_is_given():
    design = _design()
    layout = new_layout()
    gate = logic.ao21(layout, design)
    thermometer.thermometer(layout, design, gate=gate)
    assert [cell.name for cell in layout.each_cell()].count("dac8s_ao21") == 1


def test_row_order_missing_a_gate_is_refused(monkeypatch):
    monkeypatch.setattr(thermometer, "ORDER", thermometer.ORDER[:-1] + ("XT6",))
    with pytest.raises(LayoutError, match="does not hold the gates"):
        _build()


def test_gate_just_below_the_least_width_is_refused():
    with pytest.raises(LayoutError, match="below the 01v8 minimum"):
        _build(gate_nfet=Device(0.415, 0.15))


def test_gate_width_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        _build(gate_pfet=Device(0.842, 0.15))


def test_design_without_gate_sizes_is_refused():
    with pytest.raises(AttributeError, match="gate_pfet"):
        thermometer.thermometer(new_layout(), SimpleNamespace(name="dac8s", gate_nfet=Device(0.42, 0.15)))
