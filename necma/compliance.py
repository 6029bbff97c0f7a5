"""Saturation margin of every current source of an extracted block, as the compliance bench."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from necma import design as design_record
from necma import measure, spice

PFET = "sky130_fd_pr__pfet_01v8"
SUPPLY = "VDD"
BIAS = "IBIAS"
REFERENCE = "REF"


class ComplianceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    def other(self):
        """The diffusion that is not on VDD, for a device with exactly one there."""
        return self.source if _net(self.drain) == SUPPLY else self.drain


def _net(node):
    """The net of a node, where resistance extraction split it into NET__n pieces."""
    return re.sub(r"__\d+$", "", node).upper()


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ComplianceError(f"a continuation line opens the netlist: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_netlist(path, top):
    """Ports and kit transistors of the subcircuit top, with every subcircuit that it places expanded.

    An extracted netlist is flat. A schematic places cells, so a device inside one
    is named by its path (XC1.XU0.XM1) and an inner net by the path of its cell,
    as ngspice names them under xdut.
    """
    path = Path(path)
    if not path.is_file():
        raise ComplianceError(f"netlist {path} not found")
    text = path.read_text(errors="replace")
    subcircuits, current = {}, None
    for line in _lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower() if len(fields) > 1 else None
            if current is not None:
                subcircuits[current] = (fields[2:], [])
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is not None and keyword[0] == "x":
            subcircuits[current][1].append(line)
    if top.lower() not in subcircuits:
        raise ComplianceError(f"{path} holds no subcircuit {top}")
    ports = subcircuits[top.lower()][0]
    devices = []
    _expand(path, subcircuits, top.lower(), {port: port for port in ports}, "", devices, ())
    if not devices:
        raise ComplianceError(f"{path}: subcircuit {top} holds no {PFET}")
    return ports, devices


def _expand(path, subcircuits, name, nets, prefix, devices, parents):
    if name in parents:
        raise ComplianceError(f"{path}: subcircuit {name} places itself")
    for line in subcircuits[name][1]:
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            raise ComplianceError(f"{path}: unparsed instance {line!r}")
        model, terminals = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
        if model.lower() in subcircuits and not model.startswith("sky130_fd_pr__"):
            ports = subcircuits[model.lower()][0]
            if len(ports) != len(terminals):
                raise ComplianceError(f"{path}: {fields[0]} places {model} with {len(terminals)} nets for its "
                                      f"{len(ports)} ports")
            _expand(path, subcircuits, model.lower(), dict(zip(ports, terminals)), f"{prefix}{fields[0]}.",
                    devices, parents + (name,))
            continue
        if len(nodes) < 5:
            raise ComplianceError(f"{path}: unparsed instance {line!r}")
        if model.startswith("sky130_fd_pr__") and len(nodes) != 5:
            raise ComplianceError(f"{path}: a kit transistor needs four terminals: {line!r}")
        if model == PFET:
            devices.append(Device(prefix + fields[0], *terminals, model))


def current_sources(devices):
    """Gate on IBIAS, one diffusion on VDD and the other on neither.

    This leaves out the bias diode (its drain is IBIAS), a capacitor on the bias
    net (both diffusions on VDD) and every dummy (gate on VDD). Magic writes source
    and drain by position, so either diffusion may be the one on VDD.
    """
    found = []
    for device in devices:
        if _net(device.gate) != BIAS:
            continue
        diffusions = [_net(device.drain), _net(device.source)]
        if diffusions.count(SUPPLY) != 1:
            continue
        if BIAS in diffusions:
            continue
        found.append(device)
    return found


def check_count(found, expected):
    if len(found) != expected:
        raise ComplianceError(f"found {len(found)} current sources, expected {expected} "
                              f"({expected - 1} for the bits and 1 for the reference cell)")
    return found


def probe(device):
    """ngspice vector of a kit transistor's inner BSIM4 instance in xdut."""
    return f"@m.xdut.{device.name.lower()}.m{device.model}"


def node(name):
    return f"v(xdut.{name.lower()})"


@dataclass(frozen=True)
class Point:
    """One operating point of the bench: its file, the outputs' voltage and whether REF is high."""
    name: str
    vout: float
    reference: bool


def points(vout, span):
    """The margin with every source on IOUT, then the full scale at both ends of the range with REF low."""
    return [Point("margin", vout, True)] + [Point(f"full_scale_vout_{end:g}", end, False) for end in span]


def deck(header, netlist, ports, devices, vdd, bias_a, top, sequence, option_line=""):
    """Every operating point of sequence in one run, each written to its own file.

    Every data input is high. The first point sets the sources' values, and
    alter moves the outputs and REF for each point after it, so the kit's
    models are expanded once.
    """
    sequence = list(sequence)
    if not sequence:
        raise ComplianceError("the bench has no operating point to run")
    upper = [port.upper() for port in ports]
    if any(not point.reference for point in sequence) and REFERENCE not in upper:
        raise ComplianceError(f"{top} has no {REFERENCE} port to steer the reference cell away with")
    first = sequence[0]
    lines = ["* compliance at its operating points", f".include {header}", f".include {netlist}"]
    if option_line:
        lines.append(option_line)
    drives = []
    for port in ports:
        name = port.upper()
        if name == "VDD":
            drives.append(f"vsup {port} 0 {vdd}")
        elif name == "VSS":
            drives.append(f"vgnd {port} 0 0")
        elif name == "IBIAS":
            drives.append(f"ibias {port} 0 {bias_a:g}")
        elif name in ("IOUT", "IOUTB"):
            drives.append(f"vhold_{name.lower()} {port} 0 {first.vout}")
        elif name == REFERENCE:
            drives.append(f"vin_{name.lower()} {port} 0 {vdd if first.reference else 0}")
        else:
            drives.append(f"vin_{name.lower()} {port} 0 {vdd}")
    lines.append("xdut " + " ".join(ports) + " " + top)
    lines += drives

    vectors = [f"v({port})" for port in ports if port.upper() == "VDD"]
    for device in devices:
        vectors += [node(device.other()), f"{probe(device)}[vdsat]"]
    currents = ["i(vhold_iout)", "i(vhold_ioutb)"]
    lines += [".control", "save " + " ".join(vectors + currents)]
    for index, point in enumerate(sequence):
        if index:
            lines += [f"alter vhold_iout dc = {point.vout}", f"alter vhold_ioutb dc = {point.vout}"]
            if REFERENCE in upper:
                lines.append(f"alter vin_{REFERENCE.lower()} dc = {vdd if point.reference else 0}")
        lines.append("op")
        printed = (vectors if point.reference else []) + currents
        for order, vector in enumerate(printed):
            lines.append(f"print {vector} {'>' if order == 0 else '>>'} {point.name}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(path):
    """Vectors printed by the deck's print lines."""
    try:
        values = measure.read_printed(path, "operating point", r"\S+")
    except measure.MeasureError as error:
        raise ComplianceError(str(error)) from None
    return {key.lower(): value for key, value in values.items()}


@dataclass(frozen=True)
class Margin:
    device: str
    vds: float
    vdsat: float

    @property
    def margin_v(self):
        return self.vds - self.vdsat


def margins(values, ports, devices):
    supply = next((port for port in ports if port.upper() == "VDD"), None)
    if supply is None:
        raise ComplianceError("the block has no VDD port")

    def value(key):
        key = key.lower()
        if key not in values:
            raise ComplianceError(f"the operating point lacks {key}")
        return values[key]

    vdd = value(f"v({supply})")
    return [Margin(device.name, abs(vdd - value(node(device.other()))), abs(value(f"{probe(device)}[vdsat]")))
            for device in devices]


def output_current(values):
    if "i(vhold_iout)" not in values:
        raise ComplianceError("the operating point lacks i(vhold_iout)")
    return abs(values["i(vhold_iout)"])


def fs_change_lsb(low, high, bits):
    """Fall of the full scale from the low to the high end of the range, in LSB of the full scale at the low end.

    Both currents must be taken with the reference cell steered to IOUTB, as the
    specification defines full scale. With REF high the current holds 2^N units
    and the LSB would come out 2^N / (2^N - 1) of one.
    """
    if not low > 0:
        raise ComplianceError(f"the full scale at the low end of the range is {low:g} A")
    lsb = low / (2 ** bits - 1)
    return (low - high) / lsb


def least(found):
    """The least margin; where two are equal, the first device by name."""
    if not found:
        raise ComplianceError("no margin to choose from")
    return min(found, key=lambda item: (item.margin_v, item.device))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m necma.compliance")
    parser.add_argument("--design", required=True, help="design record of the block")
    parser.add_argument("--vout", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--range", type=float, nargs=2, default=(0.3, 1.2), metavar=("LOW", "HIGH"),
                        help="output voltages between which the full-scale change is printed")
    parser.add_argument("--spice", default=str(spice.SETTING),
                        help="the [spice] table whose start-up and options the run takes, as signoff's benches do")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        setting = spice.setting(arguments.spice)
        record = design_record.load(arguments.design)
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise ComplianceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and netlist")
        ports, devices = read_netlist(netlist, record.name)
        expected = 2 ** record.bits
        selected = check_count(current_sources(devices), expected)
        header, netlist = Path(header).resolve(), Path(netlist).resolve()

        sequence = points(arguments.vout, arguments.range)
        text = deck(header, netlist, ports, selected, arguments.vdd, record.unit_current_a, record.name, sequence,
                    setting.option_line())
        spice.run(text, folder / "op", outputs=tuple(f"{point.name}.txt" for point in sequence), init=setting.init)
        found = {point.name: read_op(folder / "op" / f"{point.name}.txt") for point in sequence}

        # margin with every source on IOUT, full scale with the reference cell on IOUTB
        worst = least(margins(found["margin"], ports, selected))
        low, high = (output_current(found[point.name]) for point in sequence[1:])
        change = fs_change_lsb(low, high, record.bits)
    except (ComplianceError, design_record.DesignError, spice.SpiceError) as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {1000 * worst.margin_v:.6g}")
    print(f"fs_change_lsb = {change:.6g}")
    print(f"least margin at {worst.device}: |vds| {worst.vds:.4f} V, |vdsat| {worst.vdsat:.4f} V; "
          f"{len(selected)} current sources")
    print(f"full scale with REF low: {1e6 * low:.5g} uA at {arguments.range[0]:g} V, {1e6 * high:.5g} uA at "
          f"{arguments.range[1]:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
