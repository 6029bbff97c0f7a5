from types import SimpleNamespace

import pytest

from layout_checks import check_ports, region
from necma import kit, segmented
from necma.design import Device
from necma.layout import logic
from necma.layout.geometry import LayoutError, new_layout

SIZES = {
    "least": dict(gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.42, 0.15),
                  latch_nfet=Device(0.42, 0.15), latch_pfet=Device(0.42, 0.15)),
    "wide": dict(gate_nfet=Device(1.0, 0.15), gate_pfet=Device(2.0, 0.15),
                 latch_nfet=Device(1.0, 0.15), latch_pfet=Device(1.5, 0.15)),
}

# gates of two lengths, the longer one on either side
LENGTHS = {
    "pfet longer": dict(gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.84, 0.5),
                        latch_nfet=Device(0.42, 0.25), latch_pfet=Device(0.84, 0.5)),
    "nfet longer": dict(gate_nfet=Device(0.84, 0.5), gate_pfet=Device(0.42, 0.15),
                        latch_nfet=Device(0.84, 0.5), latch_pfet=Device(0.84, 0.25)),
}

CELLS = {"ao21": (logic.ao21, "gate"), "latch": (logic.latch, "latch")}


def _design(**override):
    values = dict(name="dac8s", gate_nfet=Device(0.42, 0.15), gate_pfet=Device(0.84, 0.15),
                  latch_nfet=Device(0.42, 0.15), latch_pfet=Device(0.84, 0.15))
    values.update(override)
    return SimpleNamespace(**values)


def _build(leaf, design):
    layout = new_layout()
    return layout, CELLS[leaf][0](layout, design)


# ports

@pytest.mark.parametrize("size", sorted(SIZES))
@pytest.mark.parametrize("leaf", sorted(CELLS))
def test_cell_builds_with_its_ports(leaf, size):
    layout, builder = _build(leaf, _design(**SIZES[size]))
    assert builder.cell.name == f"dac8s_{leaf}"
    check_ports(layout, builder.cell, segmented.PORTS[leaf])
    assert all(metal == "met1" for metal, _ in builder.ports.values())


@pytest.mark.parametrize("size", sorted(SIZES))
def test_latch_rails_cross_the_cell_with_the_other_ports_between(size):
    layout, builder = _build("latch", _design(**SIZES[size]))
    diffusion = region(layout, builder.cell, "diff").bbox()
    vdd, vss = builder.ports["VDD"][1], builder.ports["VSS"][1]
    for rail in (vdd, vss):
        assert rail.x1 <= diffusion.left and rail.x2 >= diffusion.right
    for name in ("D", "CLK", "Q"):
        box = builder.ports[name][1]
        assert vss.y2 < box.y1 and box.y2 < vdd.y1


# spacing

@pytest.mark.parametrize("size", sorted(SIZES))
@pytest.mark.parametrize("leaf", sorted(CELLS))
def test_met1_keeps_its_spacing(leaf, size):
    layout, builder = _build(leaf, _design(**SIZES[size]))
    met1 = region(layout, builder.cell, "met1").merged()
    assert met1.space_check(kit.rule_nm("m1.2")).is_empty()


@pytest.mark.parametrize("lengths", sorted(LENGTHS))
@pytest.mark.parametrize("leaf", sorted(CELLS))
def test_gates_of_two_lengths_leave_no_narrow_poly_notch(leaf, lengths):
    layout, builder = _build(leaf, _design(**LENGTHS[lengths]))
    poly = region(layout, builder.cell, "poly").merged()
    assert poly.space_check(kit.rule_nm("poly.2")).is_empty()
    check_ports(layout, builder.cell, segmented.PORTS[leaf])


# sizes refused

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("leaf", sorted(CELLS))
@pytest.mark.parametrize("device", [Device(0.415, 0.15), Device(0.42, 0.145)])
def test_device_below_the_minimum_is_refused(leaf, kind, device):
    role = CELLS[leaf][1]
    with pytest.raises(LayoutError, match=f"{role} {kind} .* below the 01v8 minimum"):
        _build(leaf, _design(**{f"{role}_{kind}": device}))


@pytest.mark.parametrize("leaf", sorted(CELLS))
def test_size_off_the_grid_is_refused(leaf):
    role = CELLS[leaf][1]
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        _build(leaf, _design(**{f"{role}_pfet": Device(0.842, 0.15)}))


@pytest.mark.parametrize("leaf", sorted(CELLS))
def test_missing_size_is_refused(leaf):
    role = CELLS[leaf][1]
    with pytest.raises(LayoutError, match=f"no {role} nfet size"):
        _build(leaf, _design(**{f"{role}_nfet": None}))
