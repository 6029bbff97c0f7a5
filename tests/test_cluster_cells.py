from types import SimpleNamespace

import pytest

from layout_checks import check_ports, region
from necma import kit, segmented
from necma.design import Device
from necma.layout import cells, cluster, top
from necma.layout.geometry import LayoutError, new_layout

SIZES = {
    "least": dict(unit_source=Device(0.42, 0.15), gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.42, 0.15)),
    "wide": dict(unit_source=Device(2.0, 4.0), gate_nfet=Device(1.0, 0.15), gate_pfet=Device(2.0, 0.15)),
}


def _design(**override):
    values = dict(name="dac8s", unit_source=Device(1.005, 3.5), switch_pair=Device(0.42, 0.5),
                  driver_nfet=Device(0.42, 0.15), driver_pfet=Device(0.88, 0.15),
                  gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.84, 0.15),
                  latch_nfet=Device(0.42, 0.15), latch_pfet=Device(0.84, 0.15))
    values.update(override)
    return SimpleNamespace(**values)


# cluster

@pytest.mark.parametrize("size", sorted(SIZES))
def test_cluster_builds_with_its_ports(size):
    layout, builder = cluster.build(_design(**SIZES[size]))
    assert builder.cell.name == "dac8s_cluster"
    check_ports(layout, builder.cell, segmented.PORTS["cluster"])
    assert builder.ports["VDD"][0] == "met1" and builder.ports["IBIAS"][0] == "met1"
    assert builder.ports["XA"][0] == "met2" and builder.ports["XB"][0] == "met2"


def test_cluster_places_four_units_at_the_pitch():
    design = _design()
    layout, builder = cluster.build(design)
    unit = cells.unit_source(new_layout(), design)
    pitch_x, pitch_y = cluster.pitch(unit)
    places = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in builder.cell.each_inst())
    assert places == [(0, 0), (0, pitch_y), (pitch_x, 0), (pitch_x, pitch_y)]


@pytest.mark.parametrize("size", sorted(SIZES))
def test_pitch_holds_five_drain_tracks(size):
    unit = cells.unit_source(new_layout(), _design(**SIZES[size]))
    pitch_x, pitch_y = cluster.pitch(unit)
    first = cluster.track_x(unit, 0)
    assert first - unit.ports["X"][1].x2 >= top.TRACK_MARGIN
    assert first + 4 * top.TRACK_PITCH + top.TRACK_TO_NEXT <= pitch_x
    assert pitch_x % kit.GRID_NM == 0
    assert pitch_y == top.row_pitch(unit)


def test_pitch_follows_the_unit_width():
    narrow = cluster.pitch(cells.unit_source(new_layout(), _design(unit_source=Device(0.42, 3.5))))
    wide = cluster.pitch(cells.unit_source(new_layout(), _design(unit_source=Device(2.0, 3.5))))
    long = cluster.pitch(cells.unit_source(new_layout(), _design(unit_source=Device(0.42, 6.0))))
    assert narrow[0] == wide[0] and long[0] > narrow[0]


def test_drain_tracks_lie_on_the_first_track_of_each_channel():
    design = _design()
    layout, builder = cluster.build(design)
    unit = cells.unit_source(new_layout(), design)
    for column, port in enumerate(("XA", "XB")):
        box = builder.ports[port][1]
        assert box.cx == cluster.track_x(unit, column)


def test_cluster_refuses_a_narrow_unit():
    with pytest.raises(LayoutError, match="below the 01v8 minimum"):
        cluster.build(_design(unit_source=Device(0.3, 3.5)))


def test_cluster_reuses_a_unit_cell_already_drawn():
    design = _design()
    layout = new_layout()
    unit = cells.unit_source(layout, design)
    cluster.cluster(layout, design, unit)
    assert [cell.name for cell in layout.each_cell()].count("dac8s_unit_source") == 1


@pytest.mark.parametrize("size", sorted(SIZES))
def test_cluster_keeps_its_four_met2_lines_apart(size):
    layout, builder = cluster.build(_design(**SIZES[size]))
    pieces = region(layout, builder.cell, "met2").merged()
    assert pieces.count() == 4
    assert pieces.space_check(kit.rule_nm("m2.2")).is_empty()
