import re

import pytest

from necma import netlist

MULTIPLIER = re.compile(r"\b(m|mult)\s*=", re.I)


@pytest.mark.parametrize("name", sorted(netlist.WRITERS))
def test_no_instance_carries_a_multiplier(record, name):
    for line in netlist.subcircuit(name, record).splitlines():
        assert not MULTIPLIER.search(line), line


@pytest.mark.parametrize("name", sorted(netlist.WRITERS))
def test_ports_open_the_subcircuit(record, name):
    first = netlist.subcircuit(name, record).splitlines()[0]
    assert first.split() == [".subckt", name] + netlist.PORTS[name]


def _devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found.append((fields[1:5], fields[5], float(parameters["W"]), float(parameters["L"])))
    return found


def test_unit_source_is_one_pfet_in_saturation_wiring(record):
    devices = _devices(netlist.subcircuit("unit_source", record))
    unit = record.unit_source
    assert devices == [(["X", "IBIAS", "VDD", "VDD"], netlist.PFET, unit.w_um, unit.l_um)]


def test_driver_is_two_inverters(record):
    devices = _devices(netlist.subcircuit("driver", record))
    terminals = sorted(tuple(device[0]) for device in devices)
    assert terminals == sorted([
        ("SW", "D", "VSS", "VSS"), ("SW", "D", "VDD", "VDD"),
        ("SWB", "SW", "VSS", "VSS"), ("SWB", "SW", "VDD", "VDD"),
    ])
    widths = sorted((device[1], device[2], device[3]) for device in devices)
    nfet, pfet = record.driver_nfet, record.driver_pfet
    assert widths == sorted([(netlist.NFET, nfet.w_um, nfet.l_um)] * 2 + [(netlist.PFET, pfet.w_um, pfet.l_um)] * 2)


def test_switch_pair_steers_one_source(record):
    devices = _devices(netlist.subcircuit("switch_pair", record))
    assert [device[0] for device in devices] == [["IOUT", "SW", "X", "VDD"], ["IOUTB", "SWB", "X", "VDD"]]


def test_number_format():
    assert netlist._number(4.0) == "4"
    assert netlist._number(2.13) == "2.13"
    assert netlist._number(0.42) == "0.42"
