import dataclasses

import klayout.db as db
import pytest

from conftest import ROOT
from necma import design, kit, lef, segmented, views
from necma.layout import check, gds, placement, segmented_top
from necma.layout.geometry import LayoutError
from necma.layout.router import RouteError
from necma.layout.segmented_top import pack

RECORD = ROOT / "designs" / "dac8s.toml"
SIDES = {"VDD": ("top", "met2"), "IBIAS": ("top", "met3"), "VSS": ("right", "met1"),
         "IOUT": ("left", "met3"), "IOUTB": ("left", "met3")}


@pytest.fixture(scope="module")
def dac8s():
    return design.load(RECORD)


@pytest.fixture(scope="module")
def block(dac8s):
    return segmented_top.build(dac8s)


@pytest.fixture(scope="module")
def built(block, tmp_path_factory):
    layout, builder, _ = block
    return gds.write(layout, builder.cell, tmp_path_factory.mktemp("dac8s") / "dac8s.gds")


# the block read back from its GDS

def _placed(layout, cell, name):
    """The transformation of every instance of the cell called name in the top cell."""
    return [instance.trans for instance in cell.each_inst() if layout.cell(instance.cell_index).name == name]


def _pins(layout, name):
    """Each port label of the cell called name, by its text, as (metal, point)."""
    child = layout.cell(layout.cell_by_name(name))
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        if index is not None:
            for shape in child.each_shape(index):
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


class Wiring:
    """Nets extracted from the drawn metal, named by the block's own labels alone."""

    def __init__(self, path):
        self.layout, self.cell = check.load(path)
        self.l2n, self.layers = check._connectivity(self.layout, self.cell)
        self.circuit = self.l2n.netlist().circuit_by_name(self.cell.name)

    def at(self, trans, metal, point):
        placed = trans * db.Point(point.x, point.y)
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(placed.x * self.layout.dbu, placed.y * self.layout.dbu))
        assert net is not None, f"no {metal} at {placed}"
        return net.cluster_id

    def pins(self, name):
        """Each instance of a cell, with the net of every port of it."""
        pins = _pins(self.layout, name)
        return [(trans, {port: self.at(trans, metal, point) for port, (metal, point) in pins.items()})
                for trans in _placed(self.layout, self.cell, name)]

    def port(self, name):
        return self.circuit.net_by_name(name).cluster_id


@pytest.fixture(scope="module")
def wiring(built):
    return Wiring(built)


def _grid(places):
    """Decode table row (top first) and column of each place, from the places' sorted x and y."""
    xs = sorted({x for x, _ in places})
    ys = sorted({y for _, y in places}, reverse=True)
    return {(x, y): (ys.index(y), xs.index(x)) for x, y in places}


def test_every_unary_cell_sits_where_the_order_table_says(dac8s, wiring):
    clusters = wiring.pins("dac8s_cluster")
    grid = _grid([(trans.disp.x, trans.disp.y) for trans, _ in clusters])
    binary = [(row, column) for row, numbers in enumerate(dac8s.order) for column, number in enumerate(numbers)
              if number == 64]
    assert sorted(grid.values()) == sorted({(row, column) for row in range(8) for column in range(8)} - set(binary))

    # each cluster's drains reach the slot whose decode gate takes the lines of its step
    decoders = wiring.pins("dac8s_thermometer")
    rows = next(nets for _, nets in decoders if nets["I0"] == wiring.port("D5"))
    columns = next(nets for _, nets in decoders if nets["I0"] == wiring.port("D2"))
    lines = {"VDD": wiring.port("VDD"), "VSS": wiring.port("VSS")}
    lines.update({f"R{index}": rows[f"T{index}"] for index in range(1, 8)})
    lines.update({f"C{index}": columns[f"T{index}"] for index in range(1, 8)})
    slots = {nets["X"]: nets for _, nets in wiring.pins("dac8s_slot")}
    assert len(slots) == 63
    for trans, nets in clusters:
        row, column = grid[(trans.disp.x, trans.disp.y)]
        number = dac8s.order[row][column]
        assert nets["XA"] == nets["XB"]
        decode = slots[nets["XA"]]
        assert [decode[port] for port in "ABC"] == [lines[net] for net in segmented.slot_inputs(number)], number
        assert decode["CLK"] == wiring.port("CLK")


def test_binary_cluster_holds_bit_1_left_and_bit_0_below_the_reference(dac8s, block, wiring):
    clusters = [(trans.disp.x, trans.disp.y) for trans in _placed(wiring.layout, wiring.cell, "dac8s_cluster")]
    xs = sorted({x for x, _ in clusters})
    ys = sorted({y for _, y in clusters}, reverse=True)
    row, column = next((row, column) for row, numbers in enumerate(dac8s.order)
                       for column, number in enumerate(numbers) if number == 64)
    pitch_x, pitch_y = block[2].pitch_x, block[2].pitch_y
    expected = {(xs[column], ys[row]): "b1", (xs[column], ys[row] + pitch_y): "b1",
                (xs[column] + pitch_x, ys[row]): "b0", (xs[column] + pitch_x, ys[row] + pitch_y): "ref"}
    units = {(trans.disp.x, trans.disp.y): nets["X"] for trans, nets in wiring.pins("dac8s_unit_source")}
    assert set(units) == set(expected)
    drains = {bit: {units[place] for place, owner in expected.items() if owner == bit} for bit in ("b1", "b0", "ref")}
    assert all(len(nets) == 1 for nets in drains.values()) and len(set.union(*drains.values())) == 3

    found = {nets["D"]: nets["X"] for _, nets in wiring.pins("dac8s_slot_b1") + wiring.pins("dac8s_slot_b0")}
    assert found == {wiring.port("D1"): drains["b1"].pop(), wiring.port("D0"): drains["b0"].pop(),
                     wiring.port("REF"): drains["ref"].pop()}


def test_ibias_lies_under_no_drain_net(wiring):
    # every crossing of a drain track over the gates' li runs over a VDD tongue, and IBIAS's metal
    # never meets a drain net's metal above it
    def shapes(cluster_id, layer):
        net = wiring.circuit.net_by_cluster_id(cluster_id)
        return wiring.l2n.shapes_of_net(net, wiring.layers[layer], True)

    drains = {nets["X"] for _, nets in wiring.pins("dac8s_unit_source")}
    drains |= {nets[port] for _, nets in wiring.pins("dac8s_cluster") for port in ("XA", "XB")}
    assert len(drains) == 66
    ibias, vdd = wiring.port("IBIAS"), wiring.port("VDD")
    tracks = {layer: db.Region() for layer in ("met2", "met3")}
    for drain in drains:
        for layer in tracks:
            tracks[layer] += shapes(drain, layer)
    for layer in ("met1", "met2"):
        for above in ("met2", "met3"):
            if above != layer:
                assert (shapes(ibias, layer) & tracks[above]).is_empty(), f"IBIAS {layer} under a drain's {above}"
    crossings = shapes(ibias, "li") & tracks["met2"]
    assert not crossings.is_empty()
    assert (crossings - shapes(vdd, "met1")).is_empty()


def test_every_port_is_labelled_on_metal_at_the_edge(dac8s, built):
    layout, cell = check.load(built)
    box = cell.bbox()
    found = {}
    for metal in ("li", "met1", "met2", "met3"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        for shape in cell.each_shape(index) if index is not None else []:
            x, y = shape.text.trans.disp.x, shape.text.trans.disp.y
            side = {box.top: "top", box.bottom: "bottom"}.get(y) or {box.left: "left", box.right: "right"}.get(x)
            assert side is not None, f"{shape.text.string} at ({x}, {y}) is off the edge"
            for layer in (metal, f"{metal}.pin"):
                shapes = db.Region(cell.shapes(layout.find_layer(*kit.LAYERS[layer])))
                assert not (shapes & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), \
                    f"{shape.text.string} has no {layer} under it"
            found[shape.text.string] = (side, metal)
    assert sorted(found) == sorted(segmented.top_ports(dac8s))
    assert {name: found[name] for name in SIDES} == SIDES
    assert {found[name] for name in found if name not in SIDES} == {("right", "met2")}


def test_check_passes_on_the_block(built):
    findings = check.check(built)
    assert [finding.name for finding in findings if not finding.passed] == []
    assert "all 256 units" in next(finding.text for finding in findings if finding.name == "neighbours")
    assert "all 67 dummies" in next(finding.text for finding in findings if finding.name == "dummies")


def test_check_finds_a_unit_missing_inside_a_cluster(built, tmp_path):
    # one cluster is swapped for a copy with its upper right unit taken out
    layout, cell = check.load(built)
    original = layout.cell(layout.cell_by_name("dac8s_cluster"))
    faulty = layout.create_cell("cluster_short_of_a_unit")
    for index in layout.layer_indexes():
        faulty.shapes(index).insert(original.shapes(index))
    units = sorted(original.each_inst(), key=lambda instance: (instance.trans.disp.x, instance.trans.disp.y))
    for unit in units[:-1]:
        faulty.insert(unit.cell_inst)
    instance = next(item for item in cell.each_inst() if item.cell_index == original.cell_index())
    instance.cell_index = faulty.cell_index()
    path = gds.write(layout, cell, tmp_path / "short.gds")
    failed = {finding.name for finding in check.check(path) if not finding.passed}
    assert failed == {"neighbours"}


# drain lines and tracks

def test_binary_column_sends_the_reference_cell_to_a_neighbouring_channel(block):
    assembled = block[2]
    _, column = assembled.binary_place
    own = {x for channel in (column, column + 1) for x in assembled.channel(channel).positions}
    near = {x for channel in (column + 2, column - 1) for x in assembled.channel(channel).positions}
    assert assembled.drains["X_b1"].x in own and assembled.drains["X_b0"].x in own
    assert assembled.drains["X_ref"].x in near


@pytest.fixture
def lines(dac8s):
    assembled = segmented_top.Block(dac8s)
    assembled.place_matrix()
    assembled.drain_lines()
    return assembled


def test_full_column_takes_one_net_more_and_refuses_the_next(lines):
    # a column of eight clusters fills eight of its nine places: tracks 1 to 4 of both channels and
    # track 0 below its lowest cluster
    _, binary = lines.binary_place
    column = next(base for _, base in lines.clusters.values() if abs(base - binary) > 2)
    top = lines.drain_y(lines.rows)
    assert lines.claim((column, column + 1), top, "one more") is not None
    with pytest.raises(RouteError, match="no free track"):
        lines.claim((column, column + 1), top, "two more")


def test_binary_column_is_full_below_its_cluster(lines):
    row, column = lines.binary_place
    with pytest.raises(RouteError, match="no free track"):
        lines.claim((column, column + 1), lines.drain_y(row), "one more")


def test_fan_out_tracks_keep_every_crossed_line_above_the_landing(block):
    assembled = block[2]
    for upper, lower in assembled.fan_above:
        assert assembled.fan_tracks[upper] > assembled.fan_tracks[lower]
    landings = sorted(seat.landing for seat in assembled.seats)
    assert min(b - a for a, b in zip(landings, landings[1:])) >= segmented_top.LANDING_CLEAR
    for seat in assembled.seats:
        pad = assembled.slot_port(seat, "X")
        assert pad.x1 < seat.landing < pad.x2


@pytest.mark.parametrize("gap, clear", [(segmented_top.LANDING_CLEAR, True), (segmented_top.LANDING_CLEAR - 5, False)])
def test_landing_clearance_at_its_limit(gap, clear):
    taken = [0, 10000, 20000]
    assert segmented_top._clear(10000 + gap, taken) is clear
    assert segmented_top._clear(10000 - gap, taken) is clear


def test_rows_keep_their_input_pads_apart(block):
    assembled = block[2]
    pins = [pin for pins in assembled.lines.pins.values() for pin in pins]
    for one in pins:
        for other in pins:
            if one.side != other.side:
                assert abs(one.x - other.x) >= one.reach + other.reach + 140


@pytest.mark.parametrize("spans", [{"a": (0, 10), "b": (5, 20), "c": (11, 30)},
                                   {"c": (11, 30), "b": (5, 20), "a": (0, 10)}])
def test_pack_fills_each_track_from_the_left_in_either_order(spans):
    assert pack(spans) == {"a": 0, "c": 0, "b": 1}


def test_pack_keeps_apart_pairs_off_neighbouring_tracks():
    spans = {"a": (0, 10), "b": (0, 10), "c": (0, 10)}
    assert pack(spans) == {"a": 0, "b": 1, "c": 2}
    assert pack(spans, apart=[("a", "b")]) == {"a": 0, "c": 1, "b": 2}
    assert pack(spans, apart=[("b", "a")]) == {"a": 0, "c": 1, "b": 2}


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_pack_puts_the_net_that_must_pass_above_on_the_lower_track(upper, lower):
    tracks = pack({"a": (0, 10), "b": (20, 30)}, above=[(upper, lower)])
    assert tracks == {upper: 0, lower: 1}


def test_pack_refuses_nets_that_must_pass_above_each_other():
    with pytest.raises(RouteError, match="form a loop"):
        pack({"a": (0, 10), "b": (20, 30)}, above=[("a", "b"), ("b", "a")])


def test_wider_logic_builds_and_passes_the_check(dac8s, tmp_path):
    wide = dataclasses.replace(dac8s, gate_nfet=design.Device(1.0, 0.15), gate_pfet=design.Device(2.0, 0.15),
                               latch_nfet=design.Device(1.0, 0.15), latch_pfet=design.Device(1.5, 0.15),
                               driver_nfet=design.Device(1.0, 0.15), driver_pfet=design.Device(2.5, 0.15))
    layout, builder, assembled = segmented_top.build(wide)
    assert assembled.slot_height > 15500
    path = gds.write(layout, builder.cell, tmp_path / "dac8s.gds")
    assert [finding.name for finding in check.check(path) if not finding.passed] == []


# the record

def _record(tmp_path, text):
    path = tmp_path / "dac8s.toml"
    path.write_text(text)
    return path


ORDER_EDITS = [
    (lambda text: text[:text.index("\n[order]\n")] + text[text.index("\n[prediction]\n"):],
     r"missing table \[order\]"),
    (lambda text: text.replace("  [ 4,  6, 51, 40, 36, 32,  2,  7],", "  [ 4,  6, 51, 40, 36, 32,  2],"),
     "row 3 holds 7 places"),
    (lambda text: text.replace("[48, 58, 29,", "[58, 58, 29,"), "58 is repeated"),
    (lambda text: text.replace("[48, 58, 29,", "[48, 58, \"29\","), "is not a whole number"),
    (lambda text: text.replace("rows = [\n  [48", "rows = [\n  [48 58"), "not valid TOML"),
]


@pytest.mark.parametrize("edit, message", ORDER_EDITS)
def test_missing_or_garbled_order_table_fails(tmp_path, edit, message):
    text = RECORD.read_text()
    with pytest.raises(design.DesignError, match=message):
        design.load(_record(tmp_path, edit(text)))


def test_record_copy_loads_unchanged(tmp_path, dac8s):
    assert design.load(_record(tmp_path, RECORD.read_text())).order == dac8s.order


def test_block_refuses_a_record_without_a_decode_table(dac8s):
    with pytest.raises(LayoutError, match="decode table"):
        segmented_top.Block(dataclasses.replace(dac8s, order=None))
    with pytest.raises(LayoutError, match="two binary bits"):
        segmented_top.Block(dataclasses.replace(dac8s, unary_bits=4))


# views

def test_placement_report_lists_every_cell(block):
    assembled = block[2]
    text = placement.report(assembled.placement, assembled.pitch_x / 1000, assembled.pitch_y / 1000)
    units = {line.split()[0]: int(line.split()[1]) for line in text.splitlines()[1:]}
    assert units == {**{f"u{cell}": 4 for cell in range(1, 64)}, "b1": 2, "b0": 1, "ref": 1}


def test_abstract_takes_the_clock_and_refuses_an_unknown_port(built, tmp_path):
    layout, cell = check.load(built)
    assert next(pin for pin in lef.abstract(built).pins if pin.name == "CLK").direction == "INPUT"
    index = layout.find_layer(*kit.LAYERS["met2.label"])
    clock = next(shape for shape in cell.each_shape(index) if shape.text.string == "CLK")
    clock.text = db.Text("SCAN", clock.text.trans)
    with pytest.raises(lef.LefError, match="port SCAN has no direction"):
        lef.abstract(gds.write(layout, cell, tmp_path / "scan.gds"))


def test_views_write_the_block_and_its_abstract(dac8s, tmp_path):
    written = views.write(dac8s, tmp_path)
    assert "dac8s" in written.names and written.block is not None
    assert written.gds("dac8s").is_file() and written.spice("dac8s").is_file()
    macro = lef.abstract(written.gds("dac8s"))
    assert sorted(pin.name for pin in macro.pins) == sorted(segmented.top_ports(dac8s))
    assert written.lef("dac8s").read_text().count("  PIN ") == len(segmented.top_ports(dac8s))
