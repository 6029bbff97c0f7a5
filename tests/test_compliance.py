import tomllib
from pathlib import Path

import pytest

from necma import compliance, spice

from conftest import ROOT

PFET = "sky130_fd_pr__pfet_01v8"
SIZE = "w=1.005 l=3.5"


def _netlist(tmp_path, lines, top="blk", ports="VDD VSS IBIAS IOUT IOUTB"):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n" + f".subckt {top} {ports}\n" + "\n".join(lines) + "\n.ends\n")
    return path


def _names(devices):
    return [device.name for device in devices]


def test_selection_by_terminals(tmp_path):
    path = _netlist(tmp_path, [
        f"X0 x_b0 IBIAS VDD VDD {PFET} {SIZE}",
        # written VDD first, as Magic can order a source
        f"X1 VDD IBIAS x_b1 VDD {PFET} {SIZE}",
        # the diode in both orders
        f"X2 IBIAS IBIAS VDD VDD {PFET} {SIZE}",
        f"X3 VDD IBIAS IBIAS VDD {PFET} {SIZE}",
        # a capacitor on the bias net and a dummy
        f"X4 VDD IBIAS VDD VDD {PFET} {SIZE}",
        f"X5 VDD VDD VDD VDD {PFET} {SIZE}",
        # a switch, whose gate is not the bias net
        f"X6 IOUT sw_b0 x_b0 VDD {PFET} w=0.42 l=0.5",
        "C0 IBIAS VDD 1f",
    ])
    ports, devices = compliance.read_netlist(path, "blk")
    assert ports == ["VDD", "VSS", "IBIAS", "IOUT", "IOUTB"]
    found = compliance.current_sources(devices)
    assert _names(found) == ["X0", "X1"]
    assert [device.other() for device in found] == ["x_b0", "x_b1"]


def test_pieces_of_a_resistance_extraction(tmp_path):
    path = _netlist(tmp_path, [f"X0 x_b0__2 IBIAS__7 VDD__1 VDD {PFET} {SIZE}",
                               f"X1 IBIAS__3 IBIAS__4 VDD__9 VDD {PFET} {SIZE}"])
    _, devices = compliance.read_netlist(path, "blk")
    assert _names(compliance.current_sources(devices)) == ["X0"]


def test_continuation_lines(tmp_path):
    path = _netlist(tmp_path, [f"X0 x_b0 IBIAS VDD VDD {PFET}", f"+ {SIZE}"])
    _, devices = compliance.read_netlist(path, "blk")
    assert _names(compliance.current_sources(devices)) == ["X0"]


@pytest.mark.parametrize("count", [63, 65])
def test_wrong_count_fails(count):
    found = [compliance.Device(f"X{index}", f"x{index}", "IBIAS", "VDD", "VDD", PFET) for index in range(count)]
    with pytest.raises(compliance.ComplianceError, match=f"found {count} current sources, expected 64"):
        compliance.check_count(found, 64)


def test_right_count_passes():
    found = [compliance.Device(f"X{index}", f"x{index}", "IBIAS", "VDD", "VDD", PFET) for index in range(64)]
    assert compliance.check_count(found, 64) == found


@pytest.mark.parametrize("count", [31, 33])
def test_five_bits_need_32_sources(count):
    found = [compliance.Device(f"X{index}", f"x{index}", "IBIAS", "VDD", "VDD", PFET) for index in range(count)]
    with pytest.raises(compliance.ComplianceError, match=f"found {count} current sources, expected 32 "
                                                         r"\(31 for the bits and 1 for the reference cell\)"):
        compliance.check_count(found, 32)


def test_deck_of_a_five_bit_block_drives_every_input(tmp_path):
    ports = "VDD VSS IBIAS D0 D1 D2 D3 D4 REF IOUT IOUTB"
    path = _netlist(tmp_path, [f"X0 x_b0 IBIAS VDD VDD {PFET} {SIZE}"], top="dac5", ports=ports)
    ports, devices = compliance.read_netlist(path, "dac5")
    deck = compliance.deck("header.spice", path, ports, devices, 1.8, 2e-6, "dac5", compliance.points(0.3, (0.3, 1.2)),
                           ".option klu")
    assert "xdut VDD VSS IBIAS D0 D1 D2 D3 D4 REF IOUT IOUTB dac5" in deck
    assert "ibias IBIAS 0 2e-06" in deck
    assert ".option klu" in deck.split(".control")[0]
    assert [line for line in deck.splitlines() if line.startswith("vin_")] == \
        [f"vin_{port} {port.upper()} 0 1.8" for port in ("d0", "d1", "d2", "d3", "d4", "ref")]
    assert "vhold_iout IOUT 0 0.3" in deck and "vhold_ioutb IOUTB 0 0.3" in deck
    # one run: the margin, then the full scale at both ends with REF low, each into its own file
    control = deck.split(".control")[1].splitlines()
    assert control.count("op") == 3
    assert [line for line in control if line.startswith("alter")] == [
        "alter vhold_iout dc = 0.3", "alter vhold_ioutb dc = 0.3", "alter vin_ref dc = 0",
        "alter vhold_iout dc = 1.2", "alter vhold_ioutb dc = 1.2", "alter vin_ref dc = 0"]
    files = [line.split()[-1] for line in control if line.startswith("print")]
    assert files[-4:] == ["full_scale_vout_0.3.txt"] * 2 + ["full_scale_vout_1.2.txt"] * 2
    assert set(files[:-4]) == {"margin.txt"}


def _values(margins_mv):
    """An operating point where device k has the given margin, half of them written VDD first."""
    devices, values = [], {"v(vdd)": 1.8}
    for index, margin in enumerate(margins_mv):
        other = f"x{index}"
        if index % 2:
            devices.append(compliance.Device(f"X{index}", "VDD", "IBIAS", other, "VDD", PFET))
        else:
            devices.append(compliance.Device(f"X{index}", other, "IBIAS", "VDD", "VDD", PFET))
        vdsat = 0.2
        values[compliance.node(other)] = 1.8 - (vdsat + margin / 1000)
        # ngspice gives a pfet's vdsat with either sign; the margin takes its magnitude
        values[f"{compliance.probe(devices[-1])}[vdsat]".lower()] = -vdsat if index % 2 else vdsat
    return devices, values


@pytest.mark.parametrize("order", ["first", "last"])
def test_least_margin_just_below_zero(order):
    margins_mv = [150.0, 80.0, 220.0, -0.5]
    if order == "first":
        margins_mv.reverse()
    devices, values = _values(margins_mv)
    found = compliance.margins(values, ["VDD", "IBIAS"], devices)
    worst = compliance.least(found)
    assert worst.margin_v == pytest.approx(-0.0005, abs=1e-9)
    assert worst.device == f"X{margins_mv.index(-0.5)}"


def test_margin_by_hand():
    devices, values = _values([123.0])
    found = compliance.margins(values, ["VDD"], devices)
    assert found[0].vds == pytest.approx(0.323)
    assert found[0].vdsat == pytest.approx(0.2)
    assert found[0].margin_v == pytest.approx(0.123)


def test_operating_point_without_a_device_fails():
    devices, values = _values([100.0])
    del values[compliance.node("x0")]
    with pytest.raises(compliance.ComplianceError, match="lacks v\\(xdut.x0\\)"):
        compliance.margins(values, ["VDD"], devices)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(compliance.ComplianceError, match="not found"):
        compliance.read_netlist(tmp_path / "absent.spice", "blk")


@pytest.mark.parametrize("text, message", [
    ("", "holds no subcircuit blk"),
    (".subckt other A B\n.ends\n", "holds no subcircuit blk"),
    (f".subckt blk VDD IBIAS\nX0 x IBIAS {PFET}\n.ends\n", "unparsed instance"),
    (f".subckt blk VDD IBIAS\nX0 x IBIAS VDD VDD extra {PFET}\n.ends\n", "four terminals"),
    (".subckt blk VDD IBIAS\nC0 VDD IBIAS 1f\n.ends\n", "holds no sky130_fd_pr__pfet_01v8"),
    ("+ w=1\n", "continuation line opens"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(compliance.ComplianceError, match=message):
        compliance.read_netlist(path, "blk")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(vdd) = 1.8\nthis is not a vector\n", "unparsed line"),
    ("v(vdd) = 1.8\nv(x) = abc\n", "unparsed value"),
    ("v(vdd) = nan\n", "not finite"),
])
def test_garbled_operating_point_fails(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(compliance.ComplianceError, match=message):
        compliance.read_op(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(compliance.ComplianceError, match="not found"):
        compliance.read_op(tmp_path / "op.txt")


def test_margin_against_a_direct_operating_point(tmp_path, record):
    # one unit with its diode and a conducting switch, written flat as an
    # extraction would be and with the source VDD first, at ss and 125 C with the
    # output at 1.2 V; the bench's figure from node voltages must equal the
    # device's own vds less vdsat
    unit = record.unit_source
    switch = record.switch_pair
    lines = [
        f"X0 VDD IBIAS x_u VDD {PFET} w={unit.w_um} l={unit.l_um}",
        f"X1 IBIAS IBIAS VDD VDD {PFET} w={unit.w_um} l={unit.l_um}",
        f"X2 IOUT VSS x_u VDD {PFET} w={switch.w_um} l={switch.l_um}",
        f"X3 IOUTB VDD x_u VDD {PFET} w={switch.w_um} l={switch.l_um}",
    ]
    netlist = _netlist(tmp_path, lines)
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_hot\n{spice.model_line('ss')}\n.temp 125\n")
    ports, devices = compliance.read_netlist(netlist, "blk")
    found = compliance.current_sources(devices)
    assert _names(found) == ["X0"]
    deck = compliance.deck(header, netlist, ports, found, 1.8, 1e-6, "blk", [compliance.Point("margin", 1.2, True)])
    deck = deck.replace("print i(vhold_ioutb) >> margin.txt",
                        f"print i(vhold_ioutb) >> margin.txt\nprint {compliance.probe(found[0])}[vds] >> margin.txt")
    deck = deck.replace("save ", f"save {compliance.probe(found[0])}[vds] ")
    spice.run(deck, tmp_path / "run", outputs=("margin.txt",))
    values = compliance.read_op(tmp_path / "run" / "margin.txt")
    margin = compliance.margins(values, ports, found)[0].margin_v
    direct = abs(values[f"{compliance.probe(found[0])}[vds]".lower()]) - \
        abs(values[f"{compliance.probe(found[0])}[vdsat]".lower()])
    # the instance's own vds differs from the node voltages by about 0.5 mV here
    assert margin == pytest.approx(direct, abs=2e-3)
    # and agree with the sizing's prediction from the gm/ID tables at this corner
    predicted = tomllib.loads((ROOT / "designs" / "dac6.toml").read_text())["prediction"]["corner_margin_mv"]
    assert 1000 * margin == pytest.approx(predicted["ss_hot"], abs=20)


def test_full_scale_deck_steers_the_reference_cell_away(tmp_path):
    ports = "VDD VSS IBIAS D0 D1 D2 D3 D4 REF IOUT IOUTB"
    path = _netlist(tmp_path, [f"X0 x_b0 IBIAS VDD VDD {PFET} {SIZE}"], top="dac5", ports=ports)
    ports, _ = compliance.read_netlist(path, "dac5")
    deck = compliance.deck("header.spice", path, ports, [], 1.8, 1e-6, "dac5", [compliance.Point("low", 0.3, False)])
    assert [line for line in deck.splitlines() if line.startswith("vin_")] == \
        [f"vin_{port} {port.upper()} 0 1.8" for port in ("d0", "d1", "d2", "d3", "d4")] + ["vin_ref REF 0 0"]


def test_full_scale_deck_without_a_reference_port_fails(tmp_path):
    path = _netlist(tmp_path, [f"X0 x_b0 IBIAS VDD VDD {PFET} {SIZE}"])
    ports, _ = compliance.read_netlist(path, "blk")
    assert "vin_" not in compliance.deck("header.spice", path, ports, [], 1.8, 1e-6, "blk",
                                         [compliance.Point("margin", 0.3, True)])
    with pytest.raises(compliance.ComplianceError, match="blk has no REF port"):
        compliance.deck("header.spice", path, ports, [], 1.8, 1e-6, "blk", compliance.points(0.3, (0.3, 1.2)))
    with pytest.raises(compliance.ComplianceError, match="no operating point"):
        compliance.deck("header.spice", path, ports, [], 1.8, 1e-6, "blk", [])


def test_full_scale_change_by_hand():
    # 63 uA falling to 62.37 uA over 63 codes is 0.63 LSB of 1 uA
    assert compliance.fs_change_lsb(63e-6, 62.37e-6, 6) == pytest.approx(0.63)
    assert compliance.fs_change_lsb(62.37e-6, 63e-6, 6) == pytest.approx(-63 * 0.63 / 62.37)


@pytest.mark.parametrize("low", [0.0, -1e-12])
def test_full_scale_change_without_current_fails(low):
    with pytest.raises(compliance.ComplianceError, match="full scale at the low end"):
        compliance.fs_change_lsb(low, 62e-6, 6)


def test_output_current_missing_fails():
    with pytest.raises(compliance.ComplianceError, match="lacks i\\(vhold_iout\\)"):
        compliance.output_current({"v(vdd)": 1.8})


DAC6_PORTS = "VDD VSS IBIAS D0 D1 D2 D3 D4 D5 REF IOUT IOUTB"


def _simulated(currents_ua, runs):
    """A stand-in for spice.run that prints IOUT by vout and REF level and every other vector at fixed values.

    It follows the deck's alter lines from the sources' first values, and records each operating
    point as (file, vout, REF high).
    """
    def run(deck, folder, outputs=(), init=()):
        lines = deck.splitlines()
        vout = next(float(line.split()[-1]) for line in lines if line.startswith("vhold_iout "))
        reference = next(line.split()[-1] for line in lines if line.startswith("vin_ref ")) != "0"
        files = {}
        for line in lines[lines.index(".control"):]:
            words = line.split()
            if line.startswith("alter vhold_iout "):
                vout = float(words[-1])
            elif line.startswith("alter vin_ref "):
                reference = words[-1] != "0"
            elif line.startswith("print "):
                vector, name = words[1], words[-1]
                if name not in files:
                    files[name] = []
                    runs.append((name, vout, reference))
                if vector == "i(vhold_iout)" and (vout, reference) in currents_ua:
                    files[name].append(f"{vector} = {1e-6 * currents_ua[(vout, reference)]:e}")
                elif vector == "i(vhold_ioutb)":
                    files[name].append(f"{vector} = 0")
                elif vector.endswith("[vdsat]"):
                    files[name].append(f"{vector} = 0.2")
                elif vector.startswith("v(xdut."):
                    files[name].append(f"{vector} = 1.2")
                elif vector != "i(vhold_iout)":
                    files[name].append(f"{vector} = 1.8")
        Path(folder).mkdir(parents=True, exist_ok=True)
        for name, printed in files.items():
            (Path(folder) / name).write_text("\n".join(printed) + "\n")
        return ""
    return run


def _main(tmp_path, monkeypatch, currents_ua):
    netlist = _netlist(tmp_path, [f"X{index} x{index} IBIAS VDD VDD {PFET} {SIZE}" for index in range(64)],
                       top="dac6", ports=DAC6_PORTS)
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    runs = []
    monkeypatch.setattr(spice, "run", _simulated(currents_ua, runs))
    status = compliance.main(["--design", str(ROOT / "designs" / "dac6.toml"), "--vout", "1.2", "--vdd", "1.8"])
    return status, runs


def test_full_scale_change_takes_its_lsb_with_ref_low(tmp_path, monkeypatch, capsys):
    # REF low: 63 uA falling to 62.37 uA, so 0.63 / (63 / 63) = 0.63 LSB. REF high adds a reference cell
    # that loses 0.17 uA, so an LSB of |I(0.3 V)| / 63 with REF high gives 0.8 / (64 / 63) = 0.7875 LSB and
    # the REF-high fall over the REF-low LSB gives 0.8 LSB
    currents_ua = {(0.3, False): 63.0, (1.2, False): 62.37, (0.3, True): 64.0, (1.2, True): 63.2}
    status, runs = _main(tmp_path, monkeypatch, currents_ua)
    output = capsys.readouterr().out
    assert status == 0
    assert "fs_change_lsb = 0.63\n" in output
    assert "margin_mv = 400\n" in output
    assert "full scale with REF low: 63 uA at 0.3 V, 62.37 uA at 1.2 V" in output
    assert runs == [("margin.txt", 1.2, True), ("full_scale_vout_0.3.txt", 0.3, False),
                    ("full_scale_vout_1.2.txt", 1.2, False)]


def test_full_scale_run_without_a_current_fails(tmp_path, monkeypatch, capsys):
    status, _ = _main(tmp_path, monkeypatch, {(0.3, False): 63.0, (1.2, True): 63.2})
    assert status == 1
    assert "lacks i(vhold_iout)" in capsys.readouterr().err


def test_reference_cell_in_the_schematic_current(tmp_path, monkeypatch, capsys, record):
    # the dac6 schematic at tt: REF high puts the reference cell's unit on IOUT
    # (63.669 uA against 62.674 uA at 0.3 V), REF low puts it on IOUTB
    from necma import netlist

    netlist.write_block(record, tmp_path / "spice")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{spice.model_line('tt')}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "spice" / "dac6.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = compliance.main(["--design", str(ROOT / "designs" / "dac6.toml"), "--vout", "0.3", "--vdd", "1.8"])
    output = capsys.readouterr().out
    assert status == 0, output

    every = compliance.read_op(tmp_path / "run" / "op" / "margin.txt")
    steered = compliance.read_op(tmp_path / "run" / "op" / "full_scale_vout_0.3.txt")
    unit = record.unit_current_a
    assert abs(every["i(vhold_iout)"]) - abs(steered["i(vhold_iout)"]) == pytest.approx(unit, rel=0.02)
    assert abs(steered["i(vhold_ioutb)"]) == pytest.approx(unit, rel=0.02)
    assert abs(every["i(vhold_ioutb)"]) < 1e-3 * unit
    assert abs(steered["i(vhold_iout)"]) == pytest.approx(63 * unit, rel=0.05)

    low = abs(steered["i(vhold_iout)"])
    high = abs(compliance.read_op(tmp_path / "run" / "op" / "full_scale_vout_1.2.txt")["i(vhold_iout)"])
    printed = float(next(line for line in output.splitlines() if line.startswith("fs_change_lsb")).split()[-1])
    assert printed == pytest.approx(63 * (low - high) / low, rel=1e-5)
