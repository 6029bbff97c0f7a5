"""Schematic SPICE of every cell, written from the design record alone."""

from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

PORTS = {
    "unit_source": ["VDD", "IBIAS", "X"],
    "dummy": ["VDD"],
    "switch_pair": ["VDD", "X", "SW", "SWB", "IOUT", "IOUTB"],
    "driver": ["VDD", "VSS", "D", "SW", "SWB"],
}


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def _device(name, drain, gate, source, body, model, device):
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"W={_number(device.w_um)} L={_number(device.l_um)} nf=1")


def unit_source(design):
    return [_device("M1", "X", "IBIAS", "VDD", "VDD", PFET, design.unit_source)]


def dummy(design):
    return [_device("M1", "VDD", "VDD", "VDD", "VDD", PFET, design.dummy)]


def switch_pair(design):
    return [
        _device("M1", "IOUT", "SW", "X", "VDD", PFET, design.switch_pair),
        _device("M2", "IOUTB", "SWB", "X", "VDD", PFET, design.switch_pair),
    ]


def driver(design):
    return [
        _device("M1", "SW", "D", "VSS", "VSS", NFET, design.driver_nfet),
        _device("M2", "SW", "D", "VDD", "VDD", PFET, design.driver_pfet),
        _device("M3", "SWB", "SW", "VSS", "VSS", NFET, design.driver_nfet),
        _device("M4", "SWB", "SW", "VDD", "VDD", PFET, design.driver_pfet),
    ]


WRITERS = {
    "unit_source": unit_source,
    "dummy": dummy,
    "switch_pair": switch_pair,
    "driver": driver,
}


def subcircuit(name, design):
    lines = [f".subckt {name} {' '.join(PORTS[name])}"]
    lines += WRITERS[name](design)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(name, design, folder):
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name} of {design.name}, written by necma.netlist from {design.source}\n"
                    + subcircuit(name, design))
    return path
