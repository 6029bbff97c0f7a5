import importlib.util
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))
SPEC = importlib.util.spec_from_file_location("drain_coupling", ROOT / "studies" / "drain_coupling.py")
drain_coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drain_coupling)

DRAINS = ["x1", "x2", "x_b1", "x_b0", "x_ref"]
NETLIST = """\
* dac8s, extracted by Magic
.subckt dac8s VDD VSS IBIAS D0 D1 D2 CLK REF IOUT
X0 x1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=5
X1 x2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=5
X2 x_b1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5
X3 x_b0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5
X4 x_ref IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5
X5 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5
X6 xsl1_g r1 c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 IBIAS x1 1.5e-15
Cw1 x2 IBIAS 0.5f
Cw2 IBIAS VDD 7e-13
Cw3 CLK x1 2e-16
Cw4 x_ref CLK 3e-16
Cw5 r1 x2 1e-16
Cw6 c2 x_b1 4e-16
Cw7 D0 x_b0 5e-17
Cw8 D2 x1 1e-18
Cw9 REF x_ref 2e-17
Cw10 VDD x1 1e-15
Cw11 x_b0 VSS 2e-15
Cw12 x1 x2 9e-16
Cw13 xsl1_g x2 3e-16
Cw14 IBIAS VSS 1e-16
.ends dac8s
"""


def _netlist(tmp_path, text=NETLIST):
    path = tmp_path / "dac8s.spice"
    path.write_text(text)
    return drain_coupling.Netlist(path)


def test_sums_by_class(tmp_path):
    coupling = drain_coupling.Coupling(_netlist(tmp_path), DRAINS)
    femto = {label: value * 1e15 for label, value in coupling.to_drains.items()}
    assert femto["IBIAS"] == pytest.approx(2.0)
    assert femto["CLK"] == pytest.approx(0.5)
    assert femto["R1 to R7"] == pytest.approx(0.1)
    assert femto["C1 to C7"] == pytest.approx(0.4)
    assert femto["D0, D1"] == pytest.approx(0.05)
    assert femto["D2 to D7"] == pytest.approx(0.001)
    assert femto["REF"] == pytest.approx(0.02)
    assert femto["VDD"] == pytest.approx(1.0)
    assert femto["VSS"] == pytest.approx(2.0)
    # drain to drain is left out, and an inner net of a slot is another net
    assert coupling.other * 1e15 == pytest.approx(0.3)
    assert coupling.bias_drain_count == 2
    assert coupling.bias_drain["x1"] * 1e15 == pytest.approx(1.5)
    assert coupling.bias_vdd * 1e15 == pytest.approx(700.0)
    assert coupling.bias_total * 1e15 == pytest.approx(702.1)


def test_capacitors_to_the_drains_are_taken_out(tmp_path):
    text, dropped = drain_coupling.without_bias_drain(NETLIST, DRAINS)
    assert dropped == 2
    assert "Cw0 " not in text and "Cw1 " not in text
    assert "Cw2 IBIAS VDD" in text and "Cw14 IBIAS VSS" in text
    path = tmp_path / "without.spice"
    path.write_text(text)
    with pytest.raises(drain_coupling.StudyError, match="couples IBIAS to no drain net"):
        drain_coupling.Coupling(drain_coupling.Netlist(path), DRAINS)


@pytest.mark.parametrize("line, message", [
    ("Cw15 CLK x1 two", "unparsed capacitor"),
    ("Cw15 CLK x1", "unparsed capacitor"),
    ("Cw15 CLK x1 -1e-15", "unparsed capacitor"),
    ("Cw15 CLK x1 nan", "unparsed capacitor"),
    ("garbage here", "unparsed line"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = NETLIST.replace(".ends dac8s", line + "\n.ends dac8s")
    with pytest.raises(drain_coupling.StudyError, match=message):
        _netlist(tmp_path, text)


def test_cut_netlist_fails(tmp_path):
    with pytest.raises(drain_coupling.StudyError, match="no whole .subckt"):
        _netlist(tmp_path, NETLIST.replace(".ends dac8s\n", ""))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(drain_coupling.StudyError, match="not found"):
        drain_coupling.Netlist(tmp_path / "absent.spice")


def test_missing_drain_net_fails(tmp_path):
    with pytest.raises(drain_coupling.StudyError, match="lacks the drain nets x3"):
        drain_coupling.Coupling(_netlist(tmp_path), DRAINS + ["x3"])


def test_missing_class_fails(tmp_path):
    text = NETLIST.replace("Cw5 r1 x2 1e-16\n", "").replace("X6 xsl1_g r1 c2", "X6 xsl1_g VSS c2")
    with pytest.raises(drain_coupling.StudyError, match="no net of R1 to R7"):
        drain_coupling.Coupling(_netlist(tmp_path, text), DRAINS)


def test_main_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        drain_coupling.main([str(tmp_path / "absent.spice")])


def test_drain_nets_of_the_record():
    record = SimpleNamespace(unary_bits=6)
    names = drain_coupling.drain_nets(record)
    assert len(names) == 66
    assert names[:2] == ["x1", "x2"] and names[-3:] == ["x_b1", "x_b0", "x_ref"]


def test_magic_coefficients_of_the_kit():
    from necma import kit
    area, fringe, side = drain_coupling.magic_coefficients(kit.magic_tech())
    assert area[("met2", "met1")] == pytest.approx(133.86)
    assert fringe[("met2", "met1")] == pytest.approx(67.05)
    assert side["met1"] == (44.0, 0.25)


def test_estimate_of_one_crossing(tmp_path):
    import klayout.db as db
    box = {"met1": db.Box(0, 0, 10000, 300), "met2": db.Box(4000, -2000, 4200, 2000)}
    nets = {name: {layer: db.Region() for layer in drain_coupling.STACK} for name in ("IBIAS", "x1")}
    nets["IBIAS"]["met1"].insert(box["met1"])
    nets["x1"]["met2"].insert(box["met2"])
    every = {layer: db.Region() for layer in drain_coupling.STACK}
    drawn = SimpleNamespace(db=db, nets=nets, every=every,
                            parts=[("matrix", db.Region(db.Box(-10000, -10000, 20000, 10000)))])
    stack = drain_coupling.STACK
    pairs = [(upper, lower) for index, lower in enumerate(stack) for upper in stack[index + 1:]]
    area = {pair: 0.0 for pair in pairs}
    fringe = {pair: 0.0 for upper, lower in pairs for pair in ((upper, lower), (lower, upper))}
    area[("met2", "met1")] = 100.0
    fringe[("met2", "met1")], fringe[("met1", "met2")] = 50.0, 20.0
    coefficients = (area, fringe, {layer: (0.0, 0.0) for layer in stack})
    terms = drain_coupling.estimate(drawn, coefficients, ["x1"])
    found = terms["IBIAS"]
    # 0.2 x 0.3 um of overlap at 100 aF/um2, the track's two edges of 0.3 um over the strap at 50 aF/um
    # and the strap's two edges of 0.2 um under the track at 20 aF/um
    assert found[("matrix", "area", "met1", "met2")] == pytest.approx(0.006)
    assert found[("matrix", "fringe", "met1", "met2")] == pytest.approx(0.030 + 0.008)
