import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from necma import cli, design, kit, netlist, sizing, spice
from necma.layout.geometry import Box, CellBuilder, new_layout

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
X_V = 1.2
VOUT_V = 0.75
INPUT_EDGE_S = 20e-12
HOLD_S = 5e-9

# a factor of two either way falls outside every window. The delay window reaches
# further up because the second inverter sees the first one's slow edge, not a step.
DELAY_RATIO = (0.55, 1.6)
CHARGE_RATIO = (0.67, 1.5)
WIRE_RATIO = (0.67, 1.5)

# edge: device that makes it, device that made its input (None for the data step), trigger, target
EDGES = {
    "sw_fall": ("nfet", None, "v(d) val={half} rise=1", "v(sw) val={half} fall=1"),
    "sw_rise": ("pfet", None, "v(d) val={half} fall=1", "v(sw) val={half} rise=1"),
    "swb_rise": ("pfet", "nfet", "v(sw) val={half} fall=1", "v(swb) val={half} rise=1"),
    "swb_fall": ("nfet", "pfet", "v(sw) val={half} rise=1", "v(swb) val={half} fall=1"),
}
CHARGES = {
    "q_sw_fall": ("vmsw", "first"),
    "q_swb_rise": ("vmswb", "first"),
    "q_sw_rise": ("vmsw", "second"),
    "q_swb_fall": ("vmswb", "second"),
}
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
CELLS = ("unit_source", "dummy", "bias_diode", "switch_pair", "driver")


@pytest.fixture(scope="module")
def goals():
    return sizing.Goals()


@pytest.fixture(scope="module")
def load_f():
    prediction = tomllib.loads((ROOT / "designs" / "dac6.toml").read_text())["prediction"]
    return prediction["driver_load_ff"] * 1e-15


@pytest.fixture(scope="module")
def wiring(record):
    return sizing.block_wire_f(record.bits, record.unit_source, record.switch_pair)


def half_swing_s(table, width_um, load_f, goals):
    """The sizing's edge: the load taken through half the swing at the current of vgs = vdd."""
    point = table.at_vgs(goals.driver_l_um, width_um, goals.vdd, vds=goals.vdd / 2)
    return load_f * (goals.vdd / 2) / (width_um * point.id_per_um)


def predicted_edges(record, tables, corners, load_f, goals):
    widths = {"nfet": record.driver_nfet.w_um, "pfet": record.driver_pfet.w_um}
    return {corner.name: {device: half_swing_s(tables.get(device, corner.name), width, load_f, goals)
                          for device, width in widths.items()}
            for corner in corners}


def expected_s(predicted, name):
    """The edge of the first inverter as sized, and that of the second one behind its input's ramp.

    A ramp input of 10-90% time t_r adds t_r / 2 to a step edge in quadrature. At the constant
    current of the sizing's edge the ramp takes 0.8 of the swing, or 1.6 half-swing edges.
    """
    device, source, _, _ = EDGES[name]
    if source is None:
        return predicted[device]
    return (predicted[device] ** 2 + (0.8 * predicted[source]) ** 2) ** 0.5


def slowest(edges):
    """Name of the corner with the longest edge; equal edges go to the first name."""
    if not edges:
        raise ValueError("no corner to choose from")
    return min(edges, key=lambda name: (-max(edges[name].values()), name))


def deck(record, corner, wiring, goals):
    half = corner.vdd / 2
    pairs = "\n".join(f"XS{index} VDD X SWG SWBG IOUT IOUTB {record.name}_switch_pair"
                      for index in range(2 ** (record.bits - 1)))
    windows = {"first": (0.1e-9, 0.1e-9 + HOLD_S), "second": (0.1e-9 + HOLD_S, 2.2e-9 + 2 * HOLD_S)}
    measures = [f".meas tran {name} trig {trig.format(half=half)} targ {targ.format(half=half)}"
                for name, (_, _, trig, targ) in EDGES.items()]
    measures += [f".meas tran {name} integ i({source}) from={windows[window][0]:g} to={windows[window][1]:g}"
                 for name, (source, window) in CHARGES.items()]
    return "\n".join([
        f"{record.name} msb driver into {2 ** (record.bits - 1)} switch pairs at {corner.name}",
        spice.model_line(corner.process),
        f".temp {corner.temp:g}",
        netlist.subcircuit("driver", record) + netlist.subcircuit("switch_pair", record),
        f"VSUP VDRV 0 {corner.vdd:g}",
        f"VBODY VDD 0 {corner.vdd:g}",
        "VGND VSS 0 0",
        f"VX X 0 {X_V:g}",
        f"VOUT IOUT 0 {VOUT_V:g}",
        f"VOUTB IOUTB 0 {VOUT_V:g}",
        f"VD D 0 PULSE(0 {corner.vdd:g} 0.2n {INPUT_EDGE_S:g} {INPUT_EDGE_S:g} {HOLD_S:g} {3 * HOLD_S:g})",
        f"XDRV VDRV VSS D SW SWB {record.name}_driver",
        "",
        "* the sizing's wiring of each net, then the gates behind their own ammeters",
        f"CWSW SW 0 {wiring['SW']:g}",
        f"CWSWB SWB 0 {wiring['SWB']:g}",
        "VMSW SW SWG 0",
        "VMSWB SWB SWBG 0",
        pairs,
        "",
        f".tran 5p {2.2e-9 + 2 * HOLD_S:g}",
        *measures,
        ".end",
    ]) + "\n"


def read_measures(log, names):
    found = {name: float(value) for name, value in MEASURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


@pytest.fixture(scope="module")
def edge(record, tables, goals, load_f, wiring, tmp_path_factory):
    corners = {corner.name: corner for corner in spice.corners(LIMITS)}
    predicted = predicted_edges(record, tables, corners.values(), load_f, goals)
    corner = corners[slowest(predicted)]
    log = spice.run(deck(record, corner, wiring, goals), tmp_path_factory.mktemp("driver"))
    pairs = 2 ** (record.bits - 1)
    gate_f = sizing.gate_charge_f(tables.get("pfet", corner.name), goals, record.switch_pair.w_um, X_V, VOUT_V,
                                  corner.vdd)
    return {
        "corner": corner,
        "predicted": predicted[corner.name],
        "measured": read_measures(log, list(EDGES) + list(CHARGES)),
        "gate_model_f": pairs * gate_f,
        "gate_load_f": load_f - max(wiring.values()),
    }


# choice of corner

@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_slowest_corner_in_either_order(order):
    times = {"ss_hot": {"nfet": 0.9e-9, "pfet": 0.8e-9}, "ss_cold": {"nfet": 0.7e-9, "pfet": 1.0e-9}}
    assert slowest({name: times[name] for name in order}) == "ss_cold"


def test_equal_corners_go_to_the_first_name():
    assert slowest({"ss_hot": {"pfet": 1e-9}, "ss_cold": {"pfet": 1e-9}}) == "ss_cold"


def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        slowest({})


def test_first_inverter_keeps_its_own_edge():
    assert expected_s({"nfet": 3e-10, "pfet": 5e-10}, "sw_fall") == 3e-10


@pytest.mark.parametrize("name, expected", [("swb_fall", 5e-10), ("swb_rise", (25 + 0.64 * 9) ** 0.5 * 1e-10)])
def test_second_inverter_adds_its_input_ramp(name, expected):
    # 0.8 x 5 and the own 3 add in quadrature to 5
    assert expected_s({"nfet": 3e-10, "pfet": 5e-10}, name) == pytest.approx(expected, rel=1e-12, abs=0)


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="sw_rise"):
        read_measures("sw_fall = 4.9e-10\nsw_rise failed!\n", ["sw_fall", "sw_rise"])


# gate charge over the swing

class StepTable:
    """A table stand-in whose cgg is low up to a step in vsg and high above it."""

    def __init__(self, low, high, step_v):
        self.vgs = np.linspace(0.0, 1.8, 91)
        self.cgg = np.where(self.vgs < step_v, low, high)

    def curves(self, l_um, w_um, vds, vsb=0.0):
        return {"cgg": self.cgg}


def test_gate_charge_of_a_constant_cgg_is_that_cgg(goals):
    table = StepTable(2e-15, 2e-15, 0.0)
    assert sizing.gate_charge_f(table, goals, 0.5, 1.2, 0.3, 1.8) == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_gate_charge_below_the_source_is_taken_at_zero_vsg(goals):
    # cgg 1 fF/um up to vsg = 0.6 V, 3 fF/um above; x = 1.2 V: 0.6 V of each plus 0.6 V at 1 fF/um
    table = StepTable(1e-15, 3e-15, 0.6)
    expected = (0.6 * 1e-15 + 0.6 * 3e-15 + 0.6 * 1e-15) / 1.8
    assert sizing.gate_charge_f(table, goals, 1.0, 1.2, 0.3, 1.8) == pytest.approx(expected, rel=0.02, abs=0)


def test_gate_charge_with_the_source_at_the_rail(goals):
    table = StepTable(1e-15, 3e-15, 0.6)
    expected = (0.6 * 1e-15 + 1.2 * 3e-15) / 1.8
    assert sizing.gate_charge_f(table, goals, 1.0, 1.8, 0.3, 1.8) == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_heaviest_load_in_either_order(order):
    loads = [sizing.GateLoad("ss_cold", 0.3, 1.27, 0.45e-15), sizing.GateLoad("ff_hot", 1.2, 1.25, 0.64e-15)]
    assert sizing.heaviest([loads[index] for index in order]).corner == "ff_hot"


def test_equal_loads_go_to_the_first_corner_name():
    loads = [sizing.GateLoad("tt", 0.3, 1.2, 0.5e-15), sizing.GateLoad("ss_hot", 1.2, 1.2, 0.5e-15)]
    assert sizing.heaviest(loads).corner == "ss_hot"


def test_no_load_fails():
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.heaviest([])


def test_switch_gate_load_is_the_heaviest_corner(tables, goals):
    corners = spice.corners(LIMITS)
    found = sizing.switch_gate_f(tables, corners, goals, 0.42)
    alone = [sizing.switch_gate_f(tables, [corner], goals, 0.42).load_f for corner in corners]
    assert found.load_f == max(alone)
    assert sizing.switch_gate_f(tables, corners[::-1], goals, 0.42) == found


# drawn wiring against the kit's coefficients

def drawn(shapes):
    layout = new_layout()
    builder = CellBuilder(layout, "probe")
    for layer, box in shapes:
        builder.rect(layer, Box(*box))
    return layout, builder.cell


def test_wire_of_a_lone_met1_strip():
    layout, cell = drawn([("met1", (0, 0, 10000, 1000))])
    expected = (10 * kit.WIRING_CAPS["defaultareacap allm1"] + 22 * kit.WIRING_CAPS["defaultperimeter allm1"]) * 1e-18
    assert sizing.net_wire_f(layout, cell, (500, 500)) == pytest.approx(expected, rel=1e-9, abs=0)


def test_wire_leaves_out_the_gate_and_its_channel_edges():
    # a 0.5 um gate over 1 um of diffusion leaves 0.75 um2 of poly beyond it and 4 um of edge off the channel
    layout, cell = drawn([("diff", (-1000, 0, 1500, 1000)), ("poly", (0, -500, 500, 2000)),
                          ("licon", (165, 1700, 335, 1870)), ("li", (100, 1650, 400, 1950)),
                          ("mcon", (165, 1715, 335, 1885)), ("met1", (100, 1650, 400, 1950))])
    caps = kit.WIRING_CAPS
    poly = 0.75 * caps["defaultareacap *poly"] + 4.0 * caps["defaultperimeter *poly"]
    pads = 0.09 * (caps["defaultareacap allli"] + caps["defaultareacap allm1"]) + 1.2 * (
        caps["defaultperimeter allli"] + caps["defaultperimeter allm1"])
    assert sizing.net_wire_f(layout, cell, (250, 1800)) == pytest.approx((poly + pads) * 1e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("gap_nm, counted", [(165, True), (175, False)])
def test_neighbouring_li_counts_only_within_its_spacing_rule(gap_nm, counted):
    gate = [("poly", (0, 0, 500, 3000)), ("licon", (165, 2750, 335, 2920)), ("li", (100, 2700, 400, 3000)),
            ("mcon", (165, 2765, 335, 2935)), ("met1", (100, 2700, 400, 3000))]
    alone = sizing.net_wire_f(*drawn(gate), (250, 2850))
    beside = sizing.net_wire_f(*drawn(gate + [("li", (500 + gap_nm, 0, 670 + gap_nm, 2000))]), (250, 2850))
    fringe = 2.0 * kit.WIRING_CAPS["defaultsideoverlap allli allpolynonres"] * 1e-18 if counted else 0.0
    assert beside - alone == pytest.approx(fringe, abs=1e-21)


def test_wire_of_nothing_fails():
    layout, cell = drawn([("met1", (0, 0, 1000, 1000))])
    with pytest.raises(sizing.SizingError, match="no net on met1"):
        sizing.net_wire_f(layout, cell, (5000, 5000))


def tech_caps(text):
    """Every areacap, perimeter and sideoverlap statement of the nominal extract style of a Magic tech file."""
    found = {}
    nominal = True
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "variants":
            nominal = fields[1] == "*" or "()" in fields[1].split(",")
            continue
        if not nominal or fields[0] not in ("defaultareacap", "defaultperimeter", "defaultsideoverlap"):
            continue
        sizes = {"defaultareacap": (4, 6), "defaultperimeter": (4,), "defaultsideoverlap": (6,)}[fields[0]]
        if len(fields) not in sizes:
            raise ValueError(f"unreadable statement {line!r}")
        name = f"{fields[0]} {fields[1]}"
        if fields[0] == "defaultsideoverlap":
            name += f" {fields[3]}"
        try:
            value = float(fields[-1])
        except ValueError:
            raise ValueError(f"unreadable statement {line!r}") from None
        if found.setdefault(name, value) != value:
            raise ValueError(f"{name} is given twice in the nominal style, as {found[name]} and {value}")
    return found


def test_tech_reader_takes_the_nominal_style_and_skips_comments():
    text = ("variants (),(orig),(si)\n# defaultareacap allli locali 99\n defaultareacap allli locali 36.99\n"
            " defaultsideoverlap allli locali allpolynonres active 51.85\n"
            "variants (hrlc),(lrlc)\n defaultareacap allli locali 29.3\n")
    assert tech_caps(text) == {"defaultareacap allli": 36.99, "defaultsideoverlap allli allpolynonres": 51.85}


@pytest.mark.parametrize("text", [" defaultperimeter allm1 metal1\n", " defaultperimeter allm1 metal1 4o.57\n",
                                  " defaultperimeter allm1 metal1 40.57\n defaultperimeter allm1 metal1 34.41\n"])
def test_tech_reader_refuses_a_garbled_statement(text):
    with pytest.raises(ValueError, match="unreadable|twice"):
        tech_caps(text)


def test_wiring_table_equals_the_tech_file():
    found = tech_caps(kit.magic_tech().read_text())
    assert {name: found.get(name) for name in kit.WIRING_CAPS} == kit.WIRING_CAPS


def net_wiring_f(text, net):
    """Sum of every capacitor of an extracted netlist with one terminal on net."""
    total, count = 0.0, 0
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor {line!r}")
        if net.lower() not in (fields[1].lower(), fields[2].lower()):
            continue
        try:
            total += float(fields[3])
        except ValueError:
            raise ValueError(f"unreadable capacitor {line!r}") from None
        count += 1
    if not count:
        raise ValueError(f"no capacitor on {net}")
    return total


def test_net_wiring_sums_both_terminals():
    text = ("X1 a sw_b5 b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5\n"
            "Cw0 VDD sw_b5 1e-15\nCw1 SW_B5 x 2e-16\nCw2 x y 1e-15\n")
    assert net_wiring_f(text, "sw_b5") == pytest.approx(1.2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["Cw0 VDD sw_b5 1e-15f\n", "Cw0 VDD sw_b5\n"])
def test_net_wiring_refuses_a_garbled_capacitor(text):
    with pytest.raises(ValueError, match="unreadable"):
        net_wiring_f(text, "sw_b5")


def test_net_wiring_of_an_absent_net_fails():
    with pytest.raises(ValueError, match="no capacitor on sw_b5"):
        net_wiring_f("Cw0 VDD swb_b5 1e-15\n", "sw_b5")


@pytest.fixture(scope="module")
def extracted(record, tmp_path_factory):
    """Magic's netlist of the block as the views draw it from the record."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("extract")
    views = folder / "build"
    assert cli.main(["views", "--design", str(ROOT / "designs" / "dac6.toml"), "--out", str(views)]) == 0
    names = [f"{record.name}_{cell}" for cell in CELLS] + [record.name]
    config = folder / "extract.toml"
    config.write_text("\n".join([
        'kind = "analog"',
        f'kit = "{record.kit}"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{views}/gds/{{cell}}.gds"',
        f'schematic = "{views}/spice/{{cell}}.spice"',
    ]) + "\n")
    result = subprocess.run([signoff, "extract", str(config), record.name, "-j", "1", "--to", str(folder / "net"),
                             "--out", str(folder / "log")], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "net" / f"{record.name}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path.read_text()


@pytest.mark.parametrize("net", ["SW", "SWB"])
def test_drawn_wire_follows_the_extraction(record, wiring, extracted, net):
    name = f"{net}_b{record.bits - 1}"
    magic_f = net_wiring_f(extracted, name)
    ratio = wiring[net] / magic_f
    assert WIRE_RATIO[0] <= ratio <= WIRE_RATIO[1], (
        f"{name}: {1e15 * wiring[net]:.2f} fF in the sizing against {1e15 * magic_f:.2f} fF from Magic")


# the driver against its sizing

def test_record_holds_the_sizing_of_its_load(record, tables, goals, load_f):
    drive = sizing.inverter(tables, spice.corners(LIMITS), goals, load_f)
    assert (drive["nfet_w_um"], drive["pfet_w_um"]) == (record.driver_nfet.w_um, record.driver_pfet.w_um)


def test_prediction_reproduces_the_sizing(record, edge, goals):
    # widths are snapped up to the grid, so the slowest edge lies just inside the goal unless both are the least
    slowest_s = max(edge["predicted"].values())
    assert slowest_s <= goals.edge_s
    if max(record.driver_nfet.w_um, record.driver_pfet.w_um) > design.MIN_W_UM:
        assert slowest_s >= 0.95 * goals.edge_s


@pytest.mark.parametrize("name", list(EDGES))
def test_half_swing_time_follows_the_sizing(edge, name):
    expected = expected_s(edge["predicted"], name)
    ratio = edge["measured"][name] / expected
    assert DELAY_RATIO[0] <= ratio <= DELAY_RATIO[1], (
        f"{name} at {edge['corner'].name}: {1e12 * edge['measured'][name]:.0f} ps against "
        f"{1e12 * expected:.0f} ps expected")


@pytest.mark.parametrize("share", ["gate_model_f", "gate_load_f"])
@pytest.mark.parametrize("name", list(CHARGES))
def test_gate_charge_follows_the_sizing(edge, name, share):
    swing = edge["corner"].vdd
    gates_f = abs(edge["measured"][name]) / swing
    ratio = gates_f / edge[share]
    assert CHARGE_RATIO[0] <= ratio <= CHARGE_RATIO[1], (
        f"{name} at {edge['corner'].name}: the gates took {1e15 * gates_f:.1f} fF against "
        f"{1e15 * edge[share]:.1f} fF in the sizing")
