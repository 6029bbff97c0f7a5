"""The leaf cells of the array: unit source, dummy, switch pair and driver."""

from necma.kit import rule_nm
from necma.layout import devices
from necma.layout.geometry import Box, CellBuilder, new_layout, nm

TAP_HEIGHT = 290
TAP_GAP = rule_nm("poly.6")
WELL = rule_nm("difftap.8")


def _tap_below(builder, x1, x2, bottom_of_gate, kind="n"):
    top = bottom_of_gate - TAP_GAP
    return devices.tap(builder, kind, Box(x1, top - TAP_HEIGHT, x2, top))


def _tap_above(builder, x1, x2, top_of_gate, kind="n"):
    bottom = top_of_gate + TAP_GAP
    return devices.tap(builder, kind, Box(x1, bottom, x2, bottom + TAP_HEIGHT))


def _join(builder, layer, *boxes):
    box = boxes[0]
    for other in boxes[1:]:
        box = box.union(other)
    return builder.rect(layer, box)


def _stem(builder, layer, strip, target):
    """Extend a vertical strip until it overlaps target."""
    return builder.rect(layer, Box(strip.x1, min(strip.y1, target.y1), strip.x2, max(strip.y2, target.y2)))


def _nwell(builder, *boxes):
    box = boxes[0]
    for other in boxes[1:]:
        box = box.union(other)
    return builder.rect("nwell", box.grown(WELL))


def _source_device(layout, name, device, tie_gate_to_vdd):
    builder = CellBuilder(layout, name)
    w, l = nm(device.w_um), nm(device.l_um)
    fet = devices.mosfet(builder, "pfet", w, l, gate_contacts=["top"])
    source, drain = fet.sd
    gate = fet.gates[0]
    ntap = _tap_below(builder, fet.diff.x1, fet.diff.x2, fet.diff.y1)
    _stem(builder, "met1", source["met1"], ntap["met1"])
    _nwell(builder, fet.diff, ntap["tap"])
    if tie_gate_to_vdd:
        _stem(builder, "met1", drain["met1"], ntap["met1"])
        centre = gate["met1"].cx
        half = 150
        builder.rect("met1", Box(centre - half, ntap["met1"].y1, centre + half, gate["met1"].y2))
        builder.port("VDD", "met1", ntap["met1"])
    else:
        builder.port("VDD", "met1", ntap["met1"])
        builder.port("IBIAS", "met1", gate["met1"])
        builder.port("X", "met1", drain["met1"])
    return builder


def unit_source(layout, design):
    return _source_device(layout, "unit_source", design.unit_source, tie_gate_to_vdd=False)


def dummy(layout, design):
    return _source_device(layout, "dummy", design.dummy, tie_gate_to_vdd=True)


def switch_pair(layout, design):
    builder = CellBuilder(layout, "switch_pair")
    w, l = nm(design.switch_pair.w_um), nm(design.switch_pair.l_um)
    fet = devices.mosfet(builder, "pfet", w, l, fingers=2, gate_contacts=["top", "top"])
    out, common, out_b = fet.sd
    ntap = _tap_below(builder, fet.diff.x1, fet.diff.x2, fet.diff.y1)
    _nwell(builder, fet.diff, ntap["tap"])
    builder.port("VDD", "met1", ntap["met1"])
    builder.port("X", "met1", common["met1"])
    builder.port("SW", "met1", fet.gates[0]["met1"])
    builder.port("SWB", "met1", fet.gates[1]["met1"])
    builder.port("IOUT", "met1", out["met1"])
    builder.port("IOUTB", "met1", out_b["met1"])
    return builder


# driver floor plan, in nm from the nfet diffusion's lower left corner
INPUT_CONTACT_Y = 630
PFET_Y = 1035
INVERTER_PITCH = 1000


def _inverter(builder, x, nfet, pfet):
    """One inverter with its input on li and met1 left of the gate."""
    wn, ln = nm(nfet.w_um), nm(nfet.l_um)
    wp, lp = nm(pfet.w_um), nm(pfet.l_um)
    if ln != lp:
        raise ValueError("the driver's nfet and pfet must have one gate length")
    n = devices.mosfet(builder, "nfet", wn, ln, x=x, y=0, gate_contacts=[None], implant=False)
    pfet_y = max(PFET_Y, wn + 615)
    p = devices.mosfet(builder, "pfet", wp, lp, x=x, y=pfet_y, gate_contacts=[None], implant=False)
    gate_x1 = n.gates[0]["poly"].x1
    builder.rect("poly", Box(gate_x1, n.gates[0]["poly"].y1, gate_x1 + ln, p.gates[0]["poly"].y2))

    # input contact between the two diffusions
    contact_y = max(INPUT_CONTACT_Y, wn + 210)
    centre = gate_x1 + ln // 2
    licon_x = centre - devices.LICON // 2
    licon_x -= licon_x % 5
    contact = builder.rect("licon", Box(licon_x, contact_y, licon_x + devices.LICON, contact_y + devices.LICON))
    builder.rect("poly", Box(contact.x1 - rule_nm("licon.8"), contact.y1 - rule_nm("licon.8a"),
                             contact.x2 + rule_nm("licon.8"), contact.y2 + rule_nm("licon.8a")))
    builder.rect("npc", contact.grown(rule_nm("licon.15")))
    li = builder.rect("li", Box(x + rule_nm("licon.5"), contact.y1 - 40, contact.x2 + rule_nm("li.5"), contact.y2 + 40))
    mcon = builder.rect("mcon", Box(li.x1 + 30, contact.y1, li.x1 + 30 + devices.MCON, contact.y2))
    input_m1 = builder.rect("met1", mcon.grown(rule_nm("m1.5")))

    # output joins the two drains
    output = _join(builder, "met1", n.sd[1]["met1"], p.sd[1]["met1"])
    return {"n": n, "p": p, "input": input_m1, "output": output}


def driver(layout, design):
    builder = CellBuilder(layout, "driver")
    first = _inverter(builder, 0, design.driver_nfet, design.driver_pfet)
    second = _inverter(builder, INVERTER_PITCH, design.driver_nfet, design.driver_pfet)
    builder.rect("met1", Box(first["output"].x2 - 10, second["input"].y1, second["input"].x1 + 10, second["input"].y2))

    # implants of both inverters in one piece each
    enclosure = rule_nm("n/psdm.5a")
    ndiff = first["n"].diff.union(second["n"].diff)
    pdiff = first["p"].diff.union(second["p"].diff)
    builder.rect("nsdm", ndiff.grown(enclosure))
    builder.rect("psdm", pdiff.grown(enclosure))

    # rails on their taps
    ptap = _tap_below(builder, ndiff.x1, ndiff.x2, ndiff.y1, kind="p")
    ntap = _tap_above(builder, pdiff.x1, pdiff.x2, pdiff.y2, kind="n")
    for inverter in (first, second):
        _stem(builder, "met1", inverter["n"].sd[0]["met1"], ptap["met1"])
        _stem(builder, "met1", inverter["p"].sd[0]["met1"], ntap["met1"])
    _nwell(builder, pdiff, ntap["tap"])

    builder.port("VDD", "met1", ntap["met1"])
    builder.port("VSS", "met1", ptap["met1"])
    builder.port("D", "met1", first["input"])
    builder.port("SW", "met1", first["output"])
    builder.port("SWB", "met1", second["output"])
    return builder


CELLS = {
    "unit_source": unit_source,
    "dummy": dummy,
    "switch_pair": switch_pair,
    "driver": driver,
}


def build(name, design):
    """A fresh layout holding the named cell alone."""
    layout = new_layout()
    builder = CELLS[name](layout, design)
    return layout, builder
