"""Sizing of the unit source, switches and drivers from the gm/ID tables."""

import dataclasses
import functools
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from necma import design, gmid, kit, measure, records
from necma.layout import cells, placement, top
from necma.layout.geometry import new_layout, snap_down
from necma.layout.slot import Slot

GRID_UM = kit.GRID_NM / 1000
MIN_W_UM = 0.42


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Goals:
    bits: int = 6
    unit_current_a: float = 1e-6
    dnl_limit: float = 0.5
    inl_limit: float = 0.5
    target_yield: float = 0.997
    vout: tuple = (0.3, 1.2)
    vdd: float = 1.8
    stretch_vdd: tuple = (1.62, 1.98)
    margin_v: float = 0.1
    min_unit_w_um: float = 1.0
    a_beta_pct_um: float = 0.0
    max_block_area_um2: float = 15000.0
    dnl_3sigma_lsb: float = 0.25
    switch_l_um: float = 0.5
    switch_widths_um: tuple = (0.42, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0)
    driver_l_um: float = 0.15
    edge_s: float = 1e-9
    gm_id_step: float = 0.1
    samples: int = 200_000
    seed: int = 20261223
    unary_bits: int = 0
    inl_3sigma_lsb: float = 0.25
    wire_per_stage_f: float = 2e-15


def check_bits(bits):
    try:
        return design.check_bits(bits)
    except design.DesignError as error:
        raise SizingError(str(error)) from None


def check_unary_bits(unary_bits, bits):
    try:
        return design.check_unary_bits(unary_bits, bits)
    except design.DesignError as error:
        raise SizingError(str(error)) from None


def snap_up(value_um):
    return math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM


# area of the drawn block

def matrix_shape(bits):
    """Rows and columns of the unit matrix: the core and its ring of dummies."""
    rows, columns = placement.shape(bits)
    return rows + 2, columns + 2


def _probe(bits, unit, switch=None, nfet=None, pfet=None):
    least = design.Device(design.MIN_W_UM, design.MIN_L_UM)
    switch = switch or design.Device(design.MIN_W_UM, Goals.switch_l_um)
    return design.Design(name="probe", kit=kit.DEFAULT_KIT, bits=bits, unit_current_a=1e-6, vdd_v=1.8,
                         unit_source=unit, dummy=unit, bias_diode=unit, switch_pair=switch,
                         driver_nfet=nfet or least, driver_pfet=pfet or least,
                         bit=tuple(design.Bit(index, 2 ** index, unit) for index in range(bits)),
                         reference=design.Bit(-1, 1, unit), source="probe")


@functools.cache
def _drawn_pitch_nm(l_um, bits):
    """Column pitch of the block generator, and the row height less W that its straps need."""
    unit = design.Device(1.0, l_um)
    block = top.Block(_probe(bits, unit))
    # every constraint on the row pitch grows with the unit's width, nm for nm
    return block.pitch_x, top.row_reach(block.leaf["unit_source"]) - round(1000 * unit.w_um)


def unit_pitch_um(w_um, l_um, bits):
    """Unit pitch along x and y, as the block generator draws it."""
    pitch_x, needed = _drawn_pitch_nm(l_um, bits)
    pitch_y = max(top.LEAST_PITCH_Y, round(w_um * 1000) + needed)
    return pitch_x / 1000, snap_up(pitch_y / 1000)


def core_area_um2(w_um, l_um, bits):
    """The unit matrix with its ring of dummies, which orders the candidates."""
    pitch_x, pitch_y = unit_pitch_um(w_um, l_um, bits)
    rows, columns = matrix_shape(bits)
    return columns * pitch_x * rows * pitch_y


def block_area_um2(bits, unit, switch, nfet, pfet):
    """Bounding box of the block as drawn, with its switch row, drivers and rings."""
    layout, builder, _ = top.build(_probe(bits, unit, switch, nfet, pfet))
    box = builder.cell.bbox()
    return box.width() * box.height() / 1e6


# estimate of the segmented block, whose top cell is not drawn yet

SLOT_W_UM = 4.5                # two switch pairs side by side
SLOT_H_UM = 20.0               # decode gate, latch, driver and two rows of switch pairs, stacked
BINARY_SLOTS = 2               # bits 1 and 0 and the reference cell need three slots where a cluster needs one
FANOUT_TRACKS = 16             # two drain nets from each of the eight clusters of a column
LINE_TRACKS = 18               # R1 to R7, C1 to C7, CLK, D1, D0 and REF along the slot rows
DECODER_W_UM = 24.0            # eight AO21 gates in a row, one decoder beside each slot row
DECODER_GAP_UM = 2.0           # well and implant spacing between a decoder and its slot row
RINGS_UM = 4 * (top.RING_WIDTH + top.RING_GAP) / 1000     # an n-tap and a p-tap ring on both sides


@functools.cache
def _pair_box_um(w_um, l_um):
    unit = design.Device(design.MIN_W_UM, design.MIN_L_UM)
    builder = cells.switch_pair(new_layout(), _probe(8, unit, design.Device(w_um, l_um)))
    box = builder.cell.bbox()
    return box.width() / 1000, box.height() / 1000


def segmented_block_area_um2(unit, switch, slot_w_um=SLOT_W_UM, slot_h_um=SLOT_H_UM, bits=8, unary_bits=6):
    """Estimated box of a segmented block: matrix, fan-out channel, two slot rows, decoders and rings."""
    pitch_x, pitch_y = unit_pitch_um(unit.w_um, unit.l_um, bits)
    rows, columns = matrix_shape(bits)
    pair_w, _ = _pair_box_um(switch.w_um, switch.l_um)
    slot_w = max(slot_w_um, 2 * pair_w)
    slots = 2 ** unary_bits // 2 + BINARY_SLOTS
    track = top.COLLECTION_PITCH / 1000
    width = max(columns * pitch_x, slots * slot_w + DECODER_W_UM + DECODER_GAP_UM) + RINGS_UM
    height = rows * pitch_y + FANOUT_TRACKS * track + 2 * slot_h_um + LINE_TRACKS * track + RINGS_UM
    return width * height


# linearity of a binary-weighted array with unit errors of one sigma

def worst_of_bits(bits):
    """Largest |DNL| and endpoint |INL| in LSB, from the bit currents of each sample.

    bits has one row for each sample and one column for each bit, LSB first.
    A code whose lowest set bit is k steps by B(k) minus the bits below it, so
    only as many steps as bits differ. The endpoint INL of a code is the sum of
    its bits' errors, so its extremes are the sums of the positive and of the
    negative errors.
    """
    bits = np.asarray(bits, dtype=float)
    count = bits.shape[1]
    lsb = bits.sum(axis=1) / (2 ** count - 1)
    below = np.cumsum(bits, axis=1) - bits
    dnl = (bits - below) / lsb[:, None] - 1.0
    errors = bits / lsb[:, None] - 2.0 ** np.arange(count)[None, :]
    inl = np.maximum(np.where(errors > 0, errors, 0).sum(axis=1), -np.where(errors < 0, errors, 0).sum(axis=1))
    return np.abs(dnl).max(axis=1), inl


def worst_of_codes(current):
    """The same from the output current at every code, as the benches measure it."""
    rows = [measure.linearity(row) for row in np.atleast_2d(np.asarray(current, dtype=float))]
    return np.array([np.abs(dnl).max() for _, dnl, _ in rows]), np.array([np.abs(inl).max() for _, _, inl in rows])


class Linearity:
    """DNL and INL of many mismatch samples, drawn once with a fixed seed."""

    def __init__(self, bits, samples, seed):
        self.bits = bits
        self.units = 2.0 ** np.arange(bits)
        # the error of bit k, a sum of 2^k unit errors, is drawn as one normal of variance 2^k
        rng = np.random.default_rng(seed)
        self.sums = rng.standard_normal((samples, bits)) * np.sqrt(self.units)[None, :]

    def worst(self, sigma):
        """Largest |DNL| and largest endpoint |INL| of every sample, in LSB."""
        return worst_of_bits(self.units[None, :] + sigma * self.sums)

    def figures(self, sigma, dnl_limit, inl_limit):
        dnl, inl = self.worst(sigma)
        return {
            "dnl_yield": float(np.mean(dnl <= dnl_limit)),
            "inl_yield": float(np.mean(inl <= inl_limit)),
            "dnl_mean_lsb": float(dnl.mean()),
            "dnl_sigma_lsb": float(dnl.std(ddof=1)),
            "dnl_3sigma_lsb": float(dnl.mean() + 3 * dnl.std(ddof=1)),
            "inl_mean_lsb": float(inl.mean()),
            "inl_sigma_lsb": float(inl.std(ddof=1)),
            "inl_3sigma_lsb": float(inl.mean() + 3 * inl.std(ddof=1)),
        }

    def largest_sigma(self, test, low=1e-4, high=0.2, steps=24):
        """Largest unit sigma for which test(figures-of-sigma) holds."""
        if not test(low):
            raise SizingError("the linearity goal is not met even at a unit sigma of 0.01%")
        if test(high):
            return high
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if test(middle):
                low = middle
            else:
                high = middle
        return low


# linearity of a segmented array: unary cells of 2^b units over b binary bits

def segmented_codes(cells, bits):
    """Output current at every code of one draw, summed code by code."""
    cells = [float(value) for value in cells]
    bits = [float(value) for value in bits]
    steps = 2 ** len(bits)
    current = []
    for code in range((len(cells) + 1) * steps):
        upper, lower = divmod(code, steps)
        current.append(sum(cells[:upper]) + sum(bit for index, bit in enumerate(bits) if lower >> index & 1))
    return np.array(current)


def segmented_transfer(cells, bits):
    """DNL of codes 1 on and endpoint INL of every code of one draw, in LSB, as the benches measure them."""
    _, dnl, inl = measure.linearity(segmented_codes(cells, bits))
    return dnl, inl


def worst_of_segments(cells, bits):
    """Largest |DNL| and endpoint |INL| in LSB from the unary cell and binary bit currents of each sample.

    cells has one row for each sample and one column for each unary cell in
    switching order, bits one column for each binary bit, LSB first. The
    binary steps are the same in every segment. At the step into segment m,
    cell m replaces every binary bit. The endpoint INL at upper code U and
    lower code B is s(U) + e(B), the error of the first U cells plus that of
    the bits set in B, so its extremes are those of s and e added.
    """
    cells = np.asarray(cells, dtype=float)
    bits = np.asarray(bits, dtype=float)
    steps = 2 ** bits.shape[1]
    lsb = (cells.sum(axis=1) + bits.sum(axis=1)) / ((cells.shape[1] + 1) * steps - 1)
    scaled_cells = cells / lsb[:, None]
    scaled_bits = bits / lsb[:, None]

    below = np.cumsum(scaled_bits, axis=1) - scaled_bits
    inner = np.abs(scaled_bits - below - 1.0).max(axis=1, initial=0.0)
    outer = np.abs(scaled_cells - scaled_bits.sum(axis=1)[:, None] - 1.0).max(axis=1)

    segments = np.cumsum(scaled_cells - steps, axis=1)
    errors = scaled_bits - 2.0 ** np.arange(bits.shape[1])[None, :]
    high = np.maximum(segments.max(axis=1), 0) + np.where(errors > 0, errors, 0).sum(axis=1)
    low = np.minimum(segments.min(axis=1), 0) + np.where(errors < 0, errors, 0).sum(axis=1)
    return np.maximum(inner, outer), np.maximum(high, -low)


class SegmentedLinearity(Linearity):
    """DNL and INL of many mismatch samples of a segmented array, drawn once with a fixed seed."""

    CHUNK = 20_000

    def __init__(self, bits, unary_bits, samples, seed):
        self.bits = bits
        self.unary_bits = unary_bits
        binary = bits - unary_bits
        self.units = 2.0 ** np.arange(binary)
        self.cell_units = 2.0 ** binary
        # a cell of 2^b units and bit k are each drawn as one normal of variance 2^b and 2^k
        rng = np.random.default_rng(seed)
        self.cells = rng.standard_normal((samples, 2 ** unary_bits - 1)) * math.sqrt(self.cell_units)
        self.sums = rng.standard_normal((samples, binary)) * np.sqrt(self.units)[None, :]

    def worst(self, sigma):
        found = [worst_of_segments(self.cell_units + sigma * self.cells[start:start + self.CHUNK],
                                   self.units[None, :] + sigma * self.sums[start:start + self.CHUNK])
                 for start in range(0, len(self.cells), self.CHUNK)]
        return np.concatenate([dnl for dnl, _ in found]), np.concatenate([inl for _, inl in found])


def linearity_of(goals):
    if goals.unary_bits:
        return SegmentedLinearity(goals.bits, goals.unary_bits, goals.samples, goals.seed)
    return Linearity(goals.bits, goals.samples, goals.seed)


def required_sigma(goals, linearity):
    def meets(sigma):
        figures = linearity.figures(sigma, goals.dnl_limit, goals.inl_limit)
        return figures["dnl_yield"] >= goals.target_yield and figures["inl_yield"] >= goals.target_yield

    def meets_stretch(sigma):
        figures = linearity.figures(sigma, goals.dnl_limit, goals.inl_limit)
        if goals.unary_bits:
            return figures["inl_3sigma_lsb"] <= goals.inl_3sigma_lsb
        return figures["dnl_3sigma_lsb"] <= goals.dnl_3sigma_lsb

    return linearity.largest_sigma(meets), linearity.largest_sigma(meets_stretch)


# operating points

def amps(value):
    """A current in the unit that keeps it between 1 and 1000."""
    for scale, unit in ((1.0, "A"), (1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-12:.3g} pA"


def _bisect(function, low, high, what, steps=50):
    """Root of a rising function between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise SizingError(f"no operating point of {what} between {low:.3f} and {high:.3f} V")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def switch_current(table, goals, w_um, x, vout, vdd):
    """Current of a conducting switch whose gate is at 0 V, with its source at x."""
    point = table.at_vgs(goals.switch_l_um, w_um, min(x, gmid.RAIL_V), vds=max(x - vout, 0.0), vsb=vdd - x)
    return w_um * point.id_per_um


def _lowest_source(table, vout, vdd):
    return max(vout, vdd - float(table.vsb[-1]))


def switch_source_voltage(table, goals, w_um, vout, vdd):
    """X, the common source of a conducting switch whose gate is at 0 V."""
    current = goals.unit_current_a

    def excess(x):
        return switch_current(table, goals, w_um, x, vout, vdd) - current

    what = (f"the {table.device} switch of W {w_um:g} um at {table.corner}, vdd {vdd:g} V and vout {vout:g} V "
            f"for {amps(current)}")
    return _bisect(excess, _lowest_source(table, vout, vdd), vdd, what)


def diode_vgs(table, w_um, l_um, current):
    def excess(vgs):
        return w_um * table.at_vgs(l_um, w_um, vgs, vds=vgs).id_per_um - current

    what = f"the {table.device} unit diode of W/L {w_um:g}/{l_um:g} um at {table.corner} for {amps(current)}"
    return _bisect(excess, 0.05, gmid.RAIL_V, what)


def switch_currents(tables, corners, goals):
    """Least and greatest unit current for which a switch pair conducts it at every corner, supply and vout.

    Below the least, the narrowest switch carries more than the unit even
    at the lowest source voltage of the tables. Above the greatest, the
    widest switch cannot carry it with its source at the supply.
    """
    narrow, wide = min(goals.switch_widths_um), max(goals.switch_widths_um)
    least, greatest = 0.0, math.inf
    for corner in corners:
        table = tables.get("pfet", corner.name)
        for vdd in (goals.vdd, *goals.stretch_vdd):
            for vout in goals.vout:
                x = _lowest_source(table, vout, vdd)
                least = max(least, switch_current(table, goals, narrow, x, vout, vdd))
                greatest = min(greatest, switch_current(table, goals, wide, vdd, vout, vdd))
    return least, greatest


def _accepts(tables, corners, goals, a_vt_mv_um, sigma_limit, l_um, w_um, source, order):
    """Whether _candidate returns a choice for the unit.

    The tests are those of _candidate, and a change to one must be made in
    both. Each switch width stops at the first corner that fails it, and
    that corner is tried first for the next width and unit, so a unit that
    fails costs a few lookups instead of a margin at every corner.
    """
    typical = tables.get("pfet", "tt")
    try:
        sigma, _ = _sigma(typical, goals, a_vt_mv_um, w_um, l_um, vds=0.5)
    except gmid.TableError:
        return False
    if sigma > 1.05 * sigma_limit:
        return False

    gates = {}
    for switch_w in goals.switch_widths_um:
        found = []
        for corner in list(order):
            table = tables.get("pfet", corner.name)
            if corner.name not in gates:
                try:
                    gates[corner.name] = diode_vgs(table, w_um, l_um, goals.unit_current_a)
                except (SizingError, gmid.TableError):
                    return False
            vgs = gates[corner.name]
            for vout in goals.vout:
                x = source(corner.name, switch_w, vout)
                if x is None:
                    break
                try:
                    point = table.at_vgs(l_um, w_um, vgs, vds=goals.vdd - x)
                except gmid.TableError:
                    break
                margin = Margin(corner.name, goals.vdd, vout, x, vgs, point.vdsat)
                if margin.margin_v < goals.margin_v:
                    break
                found.append(margin)
            else:
                continue
            order.remove(corner)
            order.insert(0, corner)
            break
        else:
            if goals.unary_bits:
                try:
                    spread = corner_sigmas(tables, corners, goals, a_vt_mv_um, w_um, l_um, found)
                except gmid.TableError:
                    return False
                return widest(spread).sigma <= sigma_limit
            nominal = [item for item in found if item.corner == "tt"]
            sigma, _ = _sigma(typical, goals, a_vt_mv_um, w_um, l_um,
                              vds=goals.vdd - sum(item.x for item in nominal) / len(nominal))
            return sigma <= sigma_limit
    return False


class _Kept(gmid.Table):
    """A table that keeps the curves it interpolated last."""

    SIZE = 256

    def __init__(self, table):
        self.__dict__.update(table.__dict__)
        self.kept = {}

    def curves(self, l_um, w_um, vds, vsb=0.0):
        key = (l_um, w_um, vds, vsb)
        if key not in self.kept:
            if len(self.kept) >= self.SIZE:
                self.kept.clear()
            self.kept[key] = super().curves(l_um, w_um, vds, vsb)
        return self.kept[key]


def _sources(tables, goals):
    """X of each corner, switch width and vout at the goals' current and supply, worked out once."""
    found = {}

    def source(corner, switch_w, vout):
        key = (corner, switch_w, vout)
        if key not in found:
            try:
                found[key] = switch_source_voltage(tables.get("pfet", corner), goals, switch_w, vout, goals.vdd)
            except (SizingError, gmid.TableError):
                found[key] = None
        return found[key]

    return source


def served_unit(tables, corners, goals, a_vt_mv_um, sigma_limit, typical=None, ranked=True):
    """A unit that the search would accept at the goals' current, or None when it finds none.

    Ranked, the units are taken in order of area as the search takes them,
    so that a served current is decided about as early as its search ends.
    Otherwise they are taken as they are found, which saves the time to
    find them all when one is accepted early.
    """
    least, greatest = switch_currents(tables, corners, goals)
    if not least <= goals.unit_current_a <= greatest:
        return None
    source = _sources(tables, goals)
    units = _unit_candidates(typical or tables.get("pfet", "tt"), goals)
    if ranked:
        units = sorted(set(units), key=lambda unit: (core_area_um2(unit[1], unit[0], goals.bits), unit))
    order = list(corners)
    return next((unit for unit in units
                 if _accepts(tables, corners, goals, a_vt_mv_um, sigma_limit, *unit, source, order)), None)


def serves(tables, corners, goals, a_vt_mv_um, sigma_limit):
    return served_unit(tables, corners, goals, a_vt_mv_um, sigma_limit) is not None


def served_currents(tables, corners, goals, a_vt_mv_um, sigma_limit, tolerance=0.01):
    """Least and greatest unit current that the search serves at the goals' resolution.

    Each end is a served current. A current beyond it by the factor
    1 + tolerance is refused, unless the end is that of the switch pair.
    The served currents are taken to form one interval.
    """
    least, greatest = switch_currents(tables, corners, goals)
    # every width lookup of the candidates starts on the same curve of its length
    typical = _Kept(tables.get("pfet", "tt"))

    def served(current):
        goal = dataclasses.replace(goals, unit_current_a=current)
        return served_unit(tables, corners, goal, a_vt_mv_um, sigma_limit, typical, ranked=False) is not None

    probes = [least * (greatest / least) ** (step / 8) for step in (4, 3, 5, 2, 6, 1, 7)]
    inside = next((current for current in probes if served(current)), None)
    if inside is None:
        raise SizingError(f"at {goals.bits} bits the search finds no unit at any of {len(probes)} currents "
                          f"between {amps(least)} and {amps(greatest)}")

    def end(inner, outer):
        if served(outer):
            return outer
        while abs(math.log(outer / inner)) > math.log1p(tolerance):
            middle = math.sqrt(inner * outer)
            if served(middle):
                inner = middle
            else:
                outer = middle
        return inner

    return end(inside, least), end(inside, greatest)


def refusal(tables, corners, goals, a_vt_mv_um, sigma_limit):
    """The error that refuses the goals' unit current, with the currents served at its resolution."""
    current = amps(goals.unit_current_a) if goals.unit_current_a else "0 A"
    try:
        least, greatest = served_currents(tables, corners, goals, a_vt_mv_um, sigma_limit)
    except SizingError as error:
        return SizingError(f"a unit current of {current} is refused, because {error}")
    served = f"{amps(least)} to {amps(greatest)}"
    if least <= goals.unit_current_a <= greatest:
        return SizingError(f"a unit current of {current} is refused, because at {goals.bits} bits the search "
                           f"finds no unit for it, although it serves {served}")
    return SizingError(f"a unit current of {current} is refused, because at {goals.bits} bits the search finds a "
                       f"unit with the saturation margin and the sigma(I)/I limit only from {served}")


@dataclass
class Margin:
    corner: str
    vdd: float
    vout: float
    x: float
    vgs: float
    vdsat: float

    @property
    def margin_v(self):
        return (self.vdd - self.x) - self.vdsat


def margins(tables, corners, goals, unit, switch_w_um, vdds=None):
    """Saturation margin of the unit source at every corner, supply and vout."""
    found = []
    for corner in corners:
        table = tables.get("pfet", corner.name)
        vgs = diode_vgs(table, unit["w_um"], unit["l_um"], goals.unit_current_a)
        for vdd in vdds or (goals.vdd,):
            for vout in goals.vout:
                x = switch_source_voltage(table, goals, switch_w_um, vout, vdd)
                point = table.at_vgs(unit["l_um"], unit["w_um"], vgs, vds=vdd - x)
                found.append(Margin(corner.name, vdd, vout, x, vgs, point.vdsat))
    return found


def worst(items, key):
    """The item of least key; equal keys are ordered by corner name, supply and vout."""
    if not items:
        raise SizingError("nothing to choose the worst from")
    return min(items, key=lambda item: (round(key(item), 12), item.corner, item.vdd, item.vout))


# search

@dataclass
class Choice:
    w_um: float
    l_um: float
    gm_id: float
    sigma: float
    switch_w_um: float
    margin: Margin
    core_area_um2: float
    block_area_um2: float
    margins: list = field(default_factory=list)
    sigma_corner: str = "tt"
    corner_sigmas: list = field(default_factory=list)


def _unit_candidates(table, goals):
    first = int(round(3.0 / goals.gm_id_step))
    last = int(round(25.0 / goals.gm_id_step))
    for l_um in table.lengths:
        for step in range(first, last + 1):
            target = round(step * goals.gm_id_step, 6)
            try:
                w_um, _ = table.width_for(goals.unit_current_a, float(l_um), target, vds=0.5)
            except gmid.TableError:
                continue
            w_um = snap_up(w_um)
            if goals.min_unit_w_um <= w_um <= table.widths[-1]:
                yield float(l_um), w_um


def _sigma(table, goals, a_vt_mv_um, w_um, l_um, vds):
    point = table.at_density(l_um, w_um, goals.unit_current_a / w_um, vds=vds)
    a_vt = a_vt_mv_um * 1e-3
    a_beta = goals.a_beta_pct_um / 100
    return math.sqrt((point.gm_id * a_vt) ** 2 + a_beta ** 2) / math.sqrt(w_um * l_um), point


@dataclass(frozen=True)
class CornerSigma:
    corner: str
    sigma: float
    gm_id: float
    vds: float


def corner_sigmas(tables, corners, goals, a_vt_mv_um, w_um, l_um, found):
    """sigma(I)/I of the unit at each corner, at the vds that the corner's switches leave it."""
    spread = []
    for corner in corners:
        points = [item for item in found if item.corner == corner.name]
        vds = goals.vdd - sum(item.x for item in points) / len(points)
        sigma, point = _sigma(tables.get("pfet", corner.name), goals, a_vt_mv_um, w_um, l_um, vds=vds)
        spread.append(CornerSigma(corner.name, sigma, point.gm_id, vds))
    return spread


def widest(spread):
    """The corner of greatest sigma; equal sigmas are ordered by corner name."""
    if not spread:
        raise SizingError("no corner to take the unit's sigma from")
    return min(spread, key=lambda item: (-round(item.sigma, 12), item.corner))


def _estimate(goals, w_um, l_um, switch_w_um=None):
    switch = design.Device(switch_w_um or min(goals.switch_widths_um), goals.switch_l_um)
    return segmented_block_area_um2(design.Device(w_um, l_um), switch, bits=goals.bits, unary_bits=goals.unary_bits)


def _candidate(tables, corners, goals, a_vt_mv_um, sigma_limit, area, l_um, w_um):
    """The unit with the narrowest switch that meets the goals, or None."""
    typical = tables.get("pfet", "tt")
    try:
        sigma, _ = _sigma(typical, goals, a_vt_mv_um, w_um, l_um, vds=0.5)
    except gmid.TableError:
        return None
    # a loose first test at a nominal vds; the figure is taken again below
    if sigma > 1.05 * sigma_limit:
        return None
    unit = {"w_um": w_um, "l_um": l_um}
    for switch_w in goals.switch_widths_um:
        try:
            found = margins(tables, corners, goals, unit, switch_w)
        except (SizingError, gmid.TableError):
            continue
        least = worst(found, lambda item: item.margin_v)
        if least.margin_v < goals.margin_v:
            continue
        if goals.unary_bits:
            # the segmented unit must meet the limit at its worst corner, not at tt alone
            try:
                spread = corner_sigmas(tables, corners, goals, a_vt_mv_um, w_um, l_um, found)
            except gmid.TableError:
                return None
            top_corner = widest(spread)
            if top_corner.sigma > sigma_limit:
                return None
            typical_gm_id = next(item.gm_id for item in spread if item.corner == "tt")
            return Choice(w_um, l_um, typical_gm_id, top_corner.sigma, switch_w, least, area, math.nan, found,
                          top_corner.corner, spread)
        nominal = [item for item in found if item.corner == "tt"]
        vds = goals.vdd - sum(item.x for item in nominal) / len(nominal)
        sigma, point = _sigma(typical, goals, a_vt_mv_um, w_um, l_um, vds=vds)
        if sigma > sigma_limit:
            return None
        # the block's area needs the drivers, which size() draws it with
        return Choice(w_um, l_um, point.gm_id, sigma, switch_w, least, area, math.nan, found)
    return None


def search(tables, corners, goals, a_vt_mv_um, sigma_limit):
    """The least area whose sigma and saturation margin meet the goals.

    A binary unit is ranked by its core area. A segmented unit is ranked by
    the block estimate and then by its core area, because the slot rows can
    be wider than the matrix, and units of one row pitch then share an estimate.
    """
    typical = tables.get("pfet", "tt")
    units = {(l_um, w_um) for l_um, w_um in _unit_candidates(typical, goals)}
    if goals.unary_bits:
        candidates = sorted((round(_estimate(goals, w_um, l_um), 6), core_area_um2(w_um, l_um, goals.bits),
                             l_um, w_um) for l_um, w_um in units)
    else:
        candidates = sorted((core_area_um2(w_um, l_um, goals.bits), None, l_um, w_um) for l_um, w_um in units)
    for rank, core, l_um, w_um in candidates:
        found = _candidate(tables, corners, goals, a_vt_mv_um, sigma_limit, core or rank, l_um, w_um)
        if found is not None:
            return found
    raise SizingError(f"no unit of {amps(goals.unit_current_a)} meets sigma(I)/I <= {100 * sigma_limit:.3f}% "
                      f"with a saturation margin of {1000 * goals.margin_v:.0f} mV at every corner")


def inverter(tables, corners, goals, load):
    """Least nfet and pfet widths that swing load by half the supply within the edge time at every corner."""
    swing = goals.vdd / 2
    widths = {}
    for device in ("nfet", "pfet"):
        needed = MIN_W_UM
        for corner in corners:
            table = tables.get(device, corner.name)
            # the density depends on the width, so the width is found by iteration
            w_um = needed
            for _ in range(20):
                point = table.at_vgs(goals.driver_l_um, w_um, goals.vdd, vds=swing)
                w_um = max(MIN_W_UM, load * swing / (goals.edge_s * point.id_per_um))
            needed = max(needed, w_um)
        widths[device] = snap_up(needed)
    return {"load_f": load, "nfet_w_um": widths["nfet"], "pfet_w_um": widths["pfet"]}


# switch gates and their wiring as the driver swings them

def gate_charge_f(table, goals, w_um, x, vout, vdd):
    """Charge that one switch gate takes on a swing from 0 to vdd, over vdd, with its source at x."""
    curves = table.curves(goals.switch_l_um, w_um, vds=max(x - vout, 0.0), vsb=vdd - x)
    vsg = table.vgs
    grid = np.append(vsg[vsg < x], x)
    charge = np.trapezoid(np.interp(grid, vsg, curves["cgg"]), grid)
    # the tables start at vsg = 0, so the part of the swing with the gate above the source is taken at cgg(0)
    charge += curves["cgg"][0] * (vdd - x)
    return w_um * float(charge) / vdd


@dataclass(frozen=True)
class GateLoad:
    corner: str
    vout: float
    x: float
    load_f: float


def heaviest(loads):
    """The load of greatest charge; equal loads are ordered by corner name and vout."""
    if not loads:
        raise SizingError("no corner to take the switch gate's load from")
    return min(loads, key=lambda item: (-round(item.load_f * 1e15, 9), item.corner, item.vout))


def switch_gate_f(tables, corners, goals, w_um):
    """The switch gate's load at the corner and output voltage where it takes the most charge."""
    loads = []
    for corner in corners:
        table = tables.get("pfet", corner.name)
        for vout in goals.vout:
            x = switch_source_voltage(table, goals, w_um, vout, goals.vdd)
            loads.append(GateLoad(corner.name, vout, x, gate_charge_f(table, goals, w_um, x, vout, goals.vdd)))
    return heaviest(loads)


WIRING = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
MAGIC_TYPES = {"poly": "*poly", "li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3"}
FRINGE_REACH = {"li": "li.3", "met1": "m1.2"}


def _wiring_f(name, amount):
    if name not in kit.WIRING_CAPS:
        raise SizingError(f"the kit's wiring table has no {name}")
    return kit.WIRING_CAPS[name] * amount * 1e-18


def net_wire_f(layout, cell, point):
    """Wiring capacitance of the net whose met1 covers point, from the kit's coefficients.

    Every layer of the net adds its area and perimeter capacitance, and the li
    and met1 of other nets add their fringe onto the net's poly where their edges
    lie within the layer's spacing rule of it.
    """
    layers = {name: layout.layer(*kit.LAYERS[name]) for name in ("diff",) + WIRING}
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, list(layers.values())))
    regions = {name: extractor.make_layer(layers[name], name) for name in WIRING}
    chain = [regions[name] for name in WIRING]
    for layer in chain:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    net = extractor.probe_net(regions["met1"], db.Point(*point))
    if net is None:
        raise SizingError(f"no net on met1 at {point} of {cell.name}")
    own = {name: extractor.shapes_of_net(net, regions[name], True).merged() for name in MAGIC_TYPES}

    # poly over diffusion is the gate, which the tables hold, and its edges there are the channel's
    diff = db.Region(cell.begin_shapes_rec(layers["diff"])).merged()
    total = 0.0
    for name, kind in MAGIC_TYPES.items():
        shapes = own[name]
        edges = shapes.edges()
        if name == "poly":
            shapes = shapes - diff
            edges = shapes.edges() - (own["poly"] & diff).edges()
        total += _wiring_f(f"defaultareacap {kind}", shapes.area() / 1e6)
        total += _wiring_f(f"defaultperimeter {kind}", edges.length() / 1e3)

    # source and drain columns beside the gates
    for name, rule in FRINGE_REACH.items():
        others = db.Region(cell.begin_shapes_rec(layers[name])).merged() - own[name]
        facing = others.separation_check(own["poly"], kit.rule_nm(rule), False, db.Metrics.Projection)
        total += _wiring_f(f"defaultsideoverlap {MAGIC_TYPES[name]} allpolynonres",
                           facing.first_edges().length() / 1e3)
    return total


def _centre(box, offset=(0, 0)):
    return snap_down(box.cx) + offset[0], snap_down(box.cy) + offset[1]


@functools.cache
def block_wire_f(bits, unit, switch):
    """Wiring of the MSB's SW and SWB nets in the block as drawn, from the pad of the first gate of each."""
    # the block is drawn with the chosen unit, because a smaller matrix can leave the bias port no room
    # to drop, and with the least driver, which adds little to the switch nets
    layout, builder, block = top.build(_probe(bits, unit, switch))
    group = block.groups[placement.bit_name(bits - 1)]
    return {net: net_wire_f(layout, builder.cell, _centre(pads[0], block.offset))
            for net, pads in (("SW", group.sw_pads), ("SWB", group.swb_pads))}


@functools.cache
def slot_wire_f(bits, unary_bits, switch):
    """Wiring of the SW and SWB nets in the slot of a unary cell, from the driver's outputs."""
    least = design.Device(design.MIN_W_UM, design.MIN_L_UM)
    probe = dataclasses.replace(_probe(bits, least, switch), unary_bits=unary_bits, gate_nfet=least,
                                gate_pfet=least, latch_nfet=least, latch_pfet=least)
    layout = new_layout()
    drawn = Slot(layout, probe, "slot")
    drawn.build()
    return {net: net_wire_f(layout, drawn.builder.cell, _centre(drawn.xd.port(net))) for net in ("SW", "SWB")}


def drivers(tables, corners, goals, switch_w_um, pairs=None, unit=None):
    """Inverter widths that swing the largest bit's switch gates and their wiring within the edge time."""
    pairs = pairs or 2 ** (goals.bits - 1)
    switch = design.Device(switch_w_um, goals.switch_l_um)
    if goals.unary_bits:
        wiring = slot_wire_f(goals.bits, goals.unary_bits, switch)
    else:
        if unit is None:
            raise SizingError("the wiring of a binary block's switch nets needs the unit it is drawn with")
        wiring = block_wire_f(goals.bits, unit, switch)
    gate = switch_gate_f(tables, corners, goals, switch_w_um)
    return inverter(tables, corners, goals, pairs * gate.load_f + max(wiring.values()))


def input_f(tables, goals, nfet_w_um, pfet_w_um):
    """Gate capacitance of one nfet and one pfet of the logic length at tt, fully on."""
    total = 0.0
    for device, w_um in (("nfet", nfet_w_um), ("pfet", pfet_w_um)):
        point = tables.get(device, "tt").at_vgs(goals.driver_l_um, w_um, goals.vdd, vds=goals.vdd / 2)
        total += point.cgg_per_um * w_um
    return total


def slot_drive(tables, corners, goals, switch_w_um):
    """Driver, latch and decode gate of a unary slot, each sized for the stage after it."""
    driver = drivers(tables, corners, goals, switch_w_um, pairs=2 ** (goals.bits - goals.unary_bits))
    latch = inverter(tables, corners, goals,
                     input_f(tables, goals, driver["nfet_w_um"], driver["pfet_w_um"]) + goals.wire_per_stage_f)
    # The tables hold no diffusion capacitance, so every diffusion on the latch's D and N nodes is taken as a
    # gate of its own size. While CLK is high the gate drives D, and through the transmission gate N, which
    # carries both sides of that gate, the feedback inverter's two drains and the forward inverter's gates.
    gate = inverter(tables, corners, goals,
                    3 * input_f(tables, goals, latch["nfet_w_um"], latch["pfet_w_um"]) + goals.wire_per_stage_f)
    return {"driver": driver, "latch": latch, "gate": gate}


def size(tables, corners, goals, a_vt_mv_um):
    check_bits(goals.bits)
    check_unary_bits(goals.unary_bits, goals.bits)
    if "tt" not in {corner.name for corner in corners}:
        raise SizingError("the corners hold no tt, at which the unit's gm/ID and the switch loads are read")
    linearity = linearity_of(goals)
    sigma_limit, sigma_stretch = required_sigma(goals, linearity)
    least, greatest = switch_currents(tables, corners, goals)
    if not serves(tables, corners, goals, a_vt_mv_um, sigma_limit):
        raise refusal(tables, corners, goals, a_vt_mv_um, sigma_limit)
    choice = search(tables, corners, goals, a_vt_mv_um, sigma_limit)
    slot = None
    if goals.unary_bits:
        slot = slot_drive(tables, corners, goals, choice.switch_w_um)
        drive = slot["driver"]
    else:
        drive = drivers(tables, corners, goals, choice.switch_w_um, unit=design.Device(choice.w_um, choice.l_um))
    nfet = design.Device(drive["nfet_w_um"], goals.driver_l_um)
    pfet = design.Device(drive["pfet_w_um"], goals.driver_l_um)

    def drawn(found):
        if goals.unary_bits:
            found.block_area_um2 = _estimate(goals, found.w_um, found.l_um, found.switch_w_um)
        else:
            found.block_area_um2 = block_area_um2(goals.bits, design.Device(found.w_um, found.l_um),
                                                  design.Device(found.switch_w_um, goals.switch_l_um), nfet, pfet)
        return found

    drawn(choice)
    if choice.block_area_um2 > goals.max_block_area_um2:
        kind = "an estimated block" if goals.unary_bits else "a block"
        raise SizingError(f"the yield target {goals.target_yield} needs {kind} of about "
                          f"{choice.block_area_um2:.0f} um2, above the bound {goals.max_block_area_um2:.0f} um2")
    figures = linearity.figures(choice.sigma, goals.dnl_limit, goals.inl_limit)
    try:
        stretch = drawn(search(tables, corners, goals, a_vt_mv_um, sigma_stretch))
    except SizingError:
        stretch = None
    supply = margins(tables, corners, goals, {"w_um": choice.w_um, "l_um": choice.l_um},
                     choice.switch_w_um, vdds=goals.stretch_vdd)
    return {
        "goals": goals,
        "served_a": (least, greatest),
        "a_vt_mv_um": a_vt_mv_um,
        "sigma_limit": sigma_limit,
        "sigma_stretch": sigma_stretch,
        "choice": choice,
        "figures": figures,
        "stretch": stretch,
        "supply_margin": worst(supply, lambda item: item.margin_v),
        "drivers": drive,
        "slot": slot,
    }


# design record

def _f(value, digits=4):
    """A figure rounded to a few significant digits, for a stable record."""
    if value == 0:
        return "0.0"
    text = f"{value:.{digits}g}"
    if "e" not in text and "." not in text:
        text += ".0"
    return text


def _size(value_um):
    return f"{round(value_um, 3):.3f}".rstrip("0").rstrip(".") if value_um % 1 else f"{value_um:.1f}"


def record_text(result, name="dac6", kit_name=kit.DEFAULT_KIT, command="design", decode=None, options=""):
    """The design record; a segmented one also takes its decode table and the command's further options."""
    if result["goals"].unary_bits:
        if decode is None:
            raise SizingError("a segmented record needs its decode table")
        return _segmented_record_text(result, name, kit_name, command, decode, options)
    goals = result["goals"]
    choice = result["choice"]
    figures = result["figures"]
    drive = result["drivers"]
    unit_w, unit_l = _size(choice.w_um), _size(choice.l_um)
    lines = [
        f"# {name} design record, generated by necma.sizing from the gm/ID tables and",
        "# mismatch coefficients that make tables builds, with the command",
        f"# necma {command} --bits {goals.bits} --unit-current {1e6 * goals.unit_current_a:g}u --name {name}",
        "# necma views reads it and never writes it.",
        "",
        f'name = "{name}"',
        f'kit = "{kit_name}"',
        f"bits = {goals.bits}",
        f"unit_current_a = {goals.unit_current_a:g}",
        f"vdd_v = {goals.vdd:g}",
        "",
    ]
    for table in ("unit_source", "dummy", "bias_diode"):
        lines += [f"[{table}]", f"w_um = {unit_w}", f"l_um = {unit_l}", ""]
    lines += ["[switch_pair]", f"w_um = {_size(choice.switch_w_um)}", f"l_um = {_size(goals.switch_l_um)}", ""]
    lines += ["[driver]", f"nfet_w_um = {_size(drive['nfet_w_um'])}", f"nfet_l_um = {_size(goals.driver_l_um)}",
              f"pfet_w_um = {_size(drive['pfet_w_um'])}", f"pfet_l_um = {_size(goals.driver_l_um)}", ""]
    lines += ["[reference]", "units = 1", f"unit_w_um = {unit_w}", f"unit_l_um = {unit_l}", ""]
    for index in range(goals.bits):
        lines += ["[[bit]]", f"index = {index}", f"units = {2 ** index}", f"unit_w_um = {unit_w}",
                  f"unit_l_um = {unit_l}", ""]
    least = choice.margin
    supply = result["supply_margin"]
    lines += [
        "[prediction]",
        f"a_vt_mv_um = {_f(result['a_vt_mv_um'])}",
        f"unit_gm_id = {_f(choice.gm_id)}",
        f"sigma_i_pct = {_f(100 * choice.sigma)}",
        f"sigma_limit_pct = {_f(100 * result['sigma_limit'])}",
        f"target_yield = {_f(goals.target_yield)}",
        f"dnl_yield = {_f(figures['dnl_yield'], 5)}",
        f"inl_yield = {_f(figures['inl_yield'], 5)}",
        f"dnl_mean_lsb = {_f(figures['dnl_mean_lsb'])}",
        f"dnl_3sigma_lsb = {_f(figures['dnl_3sigma_lsb'])}",
        f"margin_mv = {_f(1000 * least.margin_v)}",
        f'margin_corner = "{least.corner}"',
        f"margin_vout = {least.vout:g}",
        f"supply_margin_mv = {_f(1000 * supply.margin_v)}",
        f"supply_margin_vdd = {supply.vdd:g}",
        f"core_area_um2 = {_f(choice.core_area_um2)}",
        f"block_area_um2 = {_f(choice.block_area_um2)}",
        f"driver_load_ff = {_f(1e15 * drive['load_f'])}",
        "",
        "[prediction.corner_margin_mv]",
    ]
    for corner in dict.fromkeys(item.corner for item in choice.margins):
        value = min(item.margin_v for item in choice.margins if item.corner == corner)
        lines.append(f"{corner} = {_f(1000 * value)}")
    stretch = result["stretch"]
    lines += ["", "[prediction.dnl_3sigma_design]", f"sigma_limit_pct = {_f(100 * result['sigma_stretch'])}"]
    if stretch is None:
        lines.append('status = "no unit meets it within the tables"')
    else:
        lines += [f"unit_w_um = {_size(stretch.w_um)}", f"unit_l_um = {_size(stretch.l_um)}",
                  f"sigma_i_pct = {_f(100 * stretch.sigma)}", f"core_area_um2 = {_f(stretch.core_area_um2)}",
                  f"block_area_um2 = {_f(stretch.block_area_um2)}"]
    return "\n".join(lines) + "\n"


def _device_lines(table, nfet_w_um, pfet_w_um, l_um):
    return [f"[{table}]", f"nfet_w_um = {_size(nfet_w_um)}", f"nfet_l_um = {_size(l_um)}",
            f"pfet_w_um = {_size(pfet_w_um)}", f"pfet_l_um = {_size(l_um)}", ""]


def _segmented_record_text(result, name, kit_name, command, decode, options):
    goals = result["goals"]
    choice = result["choice"]
    figures = result["figures"]
    slot = result["slot"]
    unit_w, unit_l = _size(choice.w_um), _size(choice.l_um)
    binary = goals.bits - goals.unary_bits
    places = 2 ** goals.unary_bits
    call = f"necma {command} --bits {goals.bits} --unary-bits {goals.unary_bits} " \
           f"--unit-current {1e6 * goals.unit_current_a:g}u --name {name}"
    lines = [
        f"# {name} design record, generated by necma.sizing from the gm/ID tables and",
        "# mismatch coefficients that make tables builds, with the command",
        f"# {call}",
    ]
    if options:
        lines.append(f"#   {options}")
    lines += [
        f"# The decode table [order] is the switching order from {decode.source}.",
        "# necma views reads it and never writes it.",
        "",
        f'name = "{name}"',
        f'kit = "{kit_name}"',
        f"bits = {goals.bits}",
        f"unary_bits = {goals.unary_bits}",
        f"unit_current_a = {goals.unit_current_a:g}",
        f"vdd_v = {goals.vdd:g}",
        "",
    ]
    for table in ("unit_source", "dummy", "bias_diode"):
        lines += [f"[{table}]", f"w_um = {unit_w}", f"l_um = {unit_l}", ""]
    lines += ["[switch_pair]", f"w_um = {_size(choice.switch_w_um)}", f"l_um = {_size(goals.switch_l_um)}", ""]
    for table, key in (("driver", "driver"), ("gate", "gate"), ("latch", "latch")):
        lines += _device_lines(table, slot[key]["nfet_w_um"], slot[key]["pfet_w_um"], goals.driver_l_um)
    lines += ["[reference]", "units = 1", f"unit_w_um = {unit_w}", f"unit_l_um = {unit_l}", ""]
    for index in range(binary):
        lines += ["[[bit]]", f"index = {index}", f"units = {2 ** index}", f"unit_w_um = {unit_w}",
                  f"unit_l_um = {unit_l}", ""]
    lines += ["[unary]", f"cells = {places - 1}", f"units = {2 ** binary}", f"unit_w_um = {unit_w}",
              f"unit_l_um = {unit_l}", ""]
    width = len(str(places))
    rows = ",\n".join("  [" + ", ".join(str(value).rjust(width) for value in row) + "]" for row in decode.rows)
    lines += ["# the cluster grid, row 1 at the top: a place's number is the step at which its unary cell",
              f"# switches on, and {places} marks the cluster of the binary bits and the reference cell",
              "[order]", f'source = "{decode.source}"', f"rows = [\n{rows},\n]", ""]

    least = choice.margin
    supply = result["supply_margin"]
    lines += [
        "[prediction]",
        f"a_vt_mv_um = {_f(result['a_vt_mv_um'])}",
        f"unit_gm_id = {_f(choice.gm_id)}",
        f"sigma_i_pct = {_f(100 * choice.sigma)}",
        f'sigma_corner = "{choice.sigma_corner}"',
        f"sigma_limit_pct = {_f(100 * result['sigma_limit'])}",
        f"target_yield = {_f(goals.target_yield)}",
        f"dnl_yield = {_f(figures['dnl_yield'], 5)}",
        f"inl_yield = {_f(figures['inl_yield'], 5)}",
        f"dnl_mean_lsb = {_f(figures['dnl_mean_lsb'])}",
        f"dnl_3sigma_lsb = {_f(figures['dnl_3sigma_lsb'])}",
        f"inl_mean_lsb = {_f(figures['inl_mean_lsb'])}",
        f"inl_3sigma_lsb = {_f(figures['inl_3sigma_lsb'])}",
        f"margin_mv = {_f(1000 * least.margin_v)}",
        f'margin_corner = "{least.corner}"',
        f"margin_vout = {least.vout:g}",
        f"supply_margin_mv = {_f(1000 * supply.margin_v)}",
        f"supply_margin_vdd = {supply.vdd:g}",
        f"core_area_um2 = {_f(choice.core_area_um2)}",
        f"block_area_um2 = {_f(choice.block_area_um2)}",
        'block_area_basis = "estimate of necma.sizing.segmented_block_area_um2, before the block is drawn"',
        f"driver_load_ff = {_f(1e15 * slot['driver']['load_f'])}",
        f"latch_load_ff = {_f(1e15 * slot['latch']['load_f'])}",
        f"gate_load_ff = {_f(1e15 * slot['gate']['load_f'])}",
        "",
        "[prediction.corner_sigma_pct]",
    ]
    lines += [f"{item.corner} = {_f(100 * item.sigma)}" for item in choice.corner_sigmas]
    lines += ["", "[prediction.corner_margin_mv]"]
    for corner in dict.fromkeys(item.corner for item in choice.margins):
        value = min(item.margin_v for item in choice.margins if item.corner == corner)
        lines.append(f"{corner} = {_f(1000 * value)}")
    stretch = result["stretch"]
    lines += ["", "[prediction.inl_3sigma_design]", f"sigma_limit_pct = {_f(100 * result['sigma_stretch'])}"]
    if stretch is None:
        lines.append('status = "no unit meets it within the tables"')
    else:
        lines += [f"unit_w_um = {_size(stretch.w_um)}", f"unit_l_um = {_size(stretch.l_um)}",
                  f"sigma_i_pct = {_f(100 * stretch.sigma)}", f"core_area_um2 = {_f(stretch.core_area_um2)}",
                  f"block_area_um2 = {_f(stretch.block_area_um2)}"]
    return "\n".join(lines) + "\n"


def summary(result):
    """The chosen sizes and predicted figures as a table."""
    goals = result["goals"]
    choice = result["choice"]
    figures = result["figures"]
    drive = result["drivers"]
    supply = result["supply_margin"]
    least, greatest = result["served_a"]
    matrix_rows, matrix_columns = matrix_shape(goals.bits)
    segmented = goals.unary_bits > 0
    load = "slot" if segmented else "MSB"
    rows = [
        ("unit current", amps(goals.unit_current_a), f"switch operating points {amps(least)} to {amps(greatest)}"),
        ("unit source W/L", f"{_size(choice.w_um)} / {_size(choice.l_um)} um", f"gm/ID {choice.gm_id:.2f} /V at tt"),
        ("switch pair W/L", f"{_size(choice.switch_w_um)} / {_size(goals.switch_l_um)} um", ""),
        ("driver nfet, pfet W", f"{_size(drive['nfet_w_um'])}, {_size(drive['pfet_w_um'])} um",
         f"L {_size(goals.driver_l_um)} um, {load} load {1e15 * drive['load_f']:.0f} fF"),
    ]
    if segmented:
        binary = goals.bits - goals.unary_bits
        rows.insert(2, ("unary cells", f"{2 ** goals.unary_bits - 1} x {2 ** binary} units",
                        f"{binary} binary bits below them"))
        for label, key in (("latch nfet, pfet W", "latch"), ("decode gate nfet, pfet W", "gate")):
            part = result["slot"][key]
            rows.append((label, f"{_size(part['nfet_w_um'])}, {_size(part['pfet_w_um'])} um",
                         f"L {_size(goals.driver_l_um)} um, load {1e15 * part['load_f']:.1f} fF"))
    limit = f"limit {100 * result['sigma_limit']:.3f} % for the yield target"
    rows += [
        ("A_VT (pfet)", f"{result['a_vt_mv_um']:.3f} mV um", ""),
        ("sigma(I)/I", f"{100 * choice.sigma:.3f} %",
         f"at {choice.sigma_corner}, the worst corner, {limit}" if segmented else limit),
        ("DNL yield", f"{100 * figures['dnl_yield']:.3f} %",
         f"window {goals.dnl_limit} LSB, target {100 * goals.target_yield:.1f} %"),
        ("INL yield", f"{100 * figures['inl_yield']:.3f} %", f"window {goals.inl_limit} LSB"),
    ]
    if segmented:
        rows += [("largest |DNL| mean + 3 sigma", f"{figures['dnl_3sigma_lsb']:.3f} LSB", ""),
                 ("largest |INL| mean + 3 sigma", f"{figures['inl_3sigma_lsb']:.3f} LSB",
                  f"stretch {goals.inl_3sigma_lsb} LSB")]
    else:
        rows.append(("largest |DNL| mean + 3 sigma", f"{figures['dnl_3sigma_lsb']:.3f} LSB",
                     f"stretch {goals.dnl_3sigma_lsb} LSB"))
    how = "estimated before the block is drawn" if segmented else "drawn by the generator"
    rows += [
        ("least saturation margin", f"{1000 * choice.margin.margin_v:.0f} mV",
         f"{choice.margin.corner}, vout {choice.margin.vout:g} V, goal {1000 * goals.margin_v:.0f} mV"),
        ("margin at supply stretch", f"{1000 * supply.margin_v:.0f} mV", f"{supply.corner}, vdd {supply.vdd:g} V"),
        ("matrix area", f"{choice.core_area_um2:.0f} um2",
         f"{matrix_rows} x {matrix_columns} unit pitches, dummies included"),
        ("block area", f"{choice.block_area_um2:.0f} um2", f"{how}, bound {goals.max_block_area_um2:.0f} um2"),
    ]
    stretch = result["stretch"]
    if stretch is not None:
        name = "inl_3sigma" if segmented else "dnl_3sigma"
        rows.append((f"for {name}", f"{_size(stretch.w_um)} / {_size(stretch.l_um)} um",
                     f"sigma {100 * stretch.sigma:.3f} %, core {stretch.core_area_um2:.0f} um2, "
                     f"block {stretch.block_area_um2:.0f} um2"))
    width = [max(len(row[column]) for row in rows) for column in range(3)]
    return "\n".join("  ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip() for row in rows)


def goals_from_limits(path, **overrides):
    """Goals whose windows, output range, supplies and area bound are the limits file's."""
    data = records.read_toml(path, "limits file", SizingError)
    rows = {row.get("name"): row for row in data.get("spec", [])}

    def row(name):
        if name not in rows:
            raise SizingError(f"limits file {path} has no row {name}")
        return rows[name]

    def pair(value):
        return tuple(float(item) for item in (value if isinstance(value, list) else [value]))

    # a binary block's stretch is dnl_3sigma and a segmented one's inl_3sigma
    stretches = [name for name in ("dnl_3sigma", "inl_3sigma") if name in rows]
    if not stretches:
        raise SizingError(f"limits file {path} has no row dnl_3sigma or inl_3sigma")
    try:
        values = {
            "dnl_limit": float(row("dnl_yield")["at"]["dnl_limit"]),
            "inl_limit": float(row("inl_yield")["at"]["inl_limit"]),
            "vout": pair(row("saturation")["at"]["vout"]),
            "stretch_vdd": pair(row("saturation_supply")["at"]["vdd"]),
            "max_block_area_um2": float(row("area")["max"]),
        }
        for name in stretches:
            values[f"{name}_lsb"] = float(rows[name]["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"limits file {path}: a row lacks {error}") from None
    values.update(overrides)
    return Goals(**values)
