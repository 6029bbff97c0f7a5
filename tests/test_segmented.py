import re

import numpy as np
import pytest

from conftest import ROOT
from necma import design, measure, order, sizing, spice

LIMITS = ROOT / "signoff" / "dac8s.limits.toml"
QUICK = {"bits": 8, "unary_bits": 6, "samples": 20_000, "gm_id_step": 0.5}
A_VT = 6.0


@pytest.fixture(scope="module")
def corners():
    return spice.corners(LIMITS)


# one draw by hand

def test_one_draw_by_hand():
    # cells of 2.2, 1.8 and 2.1 units over one bit of 0.9: 7.0 units in 7 steps, so the LSB is 1 unit
    cells, bits = [2.2, 1.8, 2.1], [0.9]
    # 0, 0.9, 2.2, 2.2 + 0.9, 2.2 + 1.8, 4.0 + 0.9, 4.0 + 2.1, 6.1 + 0.9
    assert sizing.segmented_codes(cells, bits) == pytest.approx([0, 0.9, 2.2, 3.1, 4.0, 4.9, 6.1, 7.0])
    dnl, inl = sizing.segmented_transfer(cells, bits)
    # 0.9 - 1, (2.2 - 0.9) - 1, (3.1 - 2.2) - 1, (4.0 - 3.1) - 1, (4.9 - 4.0) - 1, (6.1 - 4.9) - 1, (7.0 - 6.1) - 1
    assert dnl == pytest.approx([-0.1, 0.3, -0.1, -0.1, -0.1, 0.2, -0.1], abs=1e-12)
    # each code's current less the code
    assert inl == pytest.approx([0.0, -0.1, 0.2, 0.1, 0.0, -0.1, 0.1, 0.0], abs=1e-12)
    worst_dnl, worst_inl = sizing.worst_of_segments([cells], [bits])
    assert (worst_dnl[0], worst_inl[0]) == pytest.approx((0.3, 0.2), abs=1e-12)


def test_one_draw_at_another_lsb():
    # the draw above at 1.5 times the current
    cells, bits = [3.3, 2.7, 3.15], [1.35]
    dnl, inl = sizing.segmented_transfer(cells, bits)
    assert dnl == pytest.approx([-0.1, 0.3, -0.1, -0.1, -0.1, 0.2, -0.1], abs=1e-12)
    assert inl == pytest.approx([0.0, -0.1, 0.2, 0.1, 0.0, -0.1, 0.1, 0.0], abs=1e-12)
    worst_dnl, worst_inl = sizing.worst_of_segments([cells], [bits])
    assert (worst_dnl[0], worst_inl[0]) == pytest.approx((0.3, 0.2), abs=1e-12)


# With a single binary bit its four steps and the three segment steps sum to zero, so a segment step is
# always the worst. These draws have two binary bits below three cells of 4 units, 15 units in 15 steps.
@pytest.mark.parametrize("cells, bits, worst_dnl, worst_inl, steps", [
    # segment steps 4.5 - 3 - 1 = 0.5 and 3.5 - 3 - 1 = -0.5, binary steps 0.1 and 1.9 - 1.1 - 1 = -0.2
    # code 5 is 4.5 + 1.1 = 5.6
    ([4.5, 3.5, 4.0], [1.1, 1.9], 0.5, 0.6, [3, 7]),
    # binary steps 0.3 and 1.7 - 1.3 - 1 = -0.6, segment steps 4.2 - 3 - 1 = 0.2 and 3.8 - 3 - 1 = -0.2
    # code 5 is 4.2 + 1.3 = 5.5
    ([4.2, 3.8, 4.0], [1.3, 1.7], 0.6, 0.5, [1, 5, 9, 13]),
], ids=["segment step", "binary step"])
def test_worst_step_of_either_kind(cells, bits, worst_dnl, worst_inl, steps):
    dnl, inl = sizing.segmented_transfer(cells, bits)
    largest = np.abs(dnl).max()
    assert largest == pytest.approx(worst_dnl, abs=1e-12)
    assert np.flatnonzero(np.isclose(np.abs(dnl), largest, atol=1e-9)).tolist() == steps
    assert np.abs(inl).max() == pytest.approx(worst_inl, abs=1e-12)
    fast_dnl, fast_inl = sizing.worst_of_segments([cells], [bits])
    assert (fast_dnl[0], fast_inl[0]) == pytest.approx((worst_dnl, worst_inl), abs=1e-12)


def test_fast_form_equals_the_code_form():
    rng = np.random.default_rng(4)
    cells = 4 + 0.1 * rng.standard_normal((40, 63))
    bits = np.array([1.0, 2.0]) + 0.1 * rng.standard_normal((40, 2))
    dnl, inl = sizing.worst_of_segments(cells, bits)
    for index in range(40):
        slow_dnl, slow_inl = sizing.segmented_transfer(cells[index], bits[index])
        assert dnl[index] == pytest.approx(np.abs(slow_dnl).max(), abs=1e-12)
        assert inl[index] == pytest.approx(np.abs(slow_inl).max(), abs=1e-12)


def test_draw_without_current_fails():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        sizing.segmented_transfer([0.0, 0.0, 0.0], [0.0])
    with np.errstate(divide="ignore", invalid="ignore"):
        dnl, inl = sizing.worst_of_segments([[0.0, 0.0, 0.0]], [[0.0]])
    assert not dnl[0] <= 0.5 and not inl[0] <= 0.5


def test_draw_without_its_sample_axis_fails():
    with pytest.raises(IndexError):
        sizing.worst_of_segments([2.2, 1.8, 2.1], [0.9])


# Monte Carlo

def test_figures_repeat_with_the_seed():
    one = sizing.SegmentedLinearity(8, 6, 20_000, 7)
    two = sizing.SegmentedLinearity(8, 6, 20_000, 7)
    assert one.figures(0.02, 0.5, 0.5) == two.figures(0.02, 0.5, 0.5)
    assert one.figures(0.02, 0.5, 0.5) == one.figures(0.02, 0.5, 0.5)
    other = sizing.SegmentedLinearity(8, 6, 20_000, 8)
    assert other.figures(0.02, 0.5, 0.5) != one.figures(0.02, 0.5, 0.5)


def test_inl_yield_falls_as_sigma_rises():
    linearity = sizing.SegmentedLinearity(8, 6, 20_000, sizing.Goals.seed)
    found = [linearity.figures(sigma, 0.5, 0.5)["inl_yield"] for sigma in (0.015, 0.02, 0.025, 0.03)]
    assert all(low > high for low, high in zip(found, found[1:])), found
    assert found[0] > 0.99 and found[-1] < 0.9


def test_chunks_give_the_whole_draw():
    linearity = sizing.SegmentedLinearity(8, 6, 41, 3)
    linearity.CHUNK = 20
    whole = sizing.worst_of_segments(linearity.cell_units + 0.02 * linearity.cells,
                                     linearity.units + 0.02 * linearity.sums)
    for found, expected in zip(linearity.worst(0.02), whole):
        assert np.array_equal(found, expected)


# area bound

@pytest.fixture(scope="module")
def estimate(tables, corners):
    goals = sizing.goals_from_limits(LIMITS, **QUICK)
    return sizing.size(tables, corners, goals, A_VT)["choice"].block_area_um2


def test_estimate_at_the_area_bound_passes(tables, corners, estimate):
    assert estimate <= 30000
    goals = sizing.goals_from_limits(LIMITS, max_block_area_um2=estimate, **QUICK)
    assert sizing.size(tables, corners, goals, A_VT)["choice"].block_area_um2 == estimate


def test_estimate_just_past_the_area_bound_is_refused(tables, corners, estimate):
    # The chosen unit meets both windows in every sample, so even a target of 1 keeps it. The bound is
    # therefore moved instead of the target.
    bound = estimate - 1.0
    goals = sizing.goals_from_limits(LIMITS, max_block_area_um2=bound, **QUICK)
    message = f"the yield target 0.997 needs an estimated block of about {estimate:.0f} um2, above the bound " \
              f"{bound:.0f} um2"
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.size(tables, corners, goals, A_VT)


def test_corners_without_tt_are_refused(tables, corners):
    goals = sizing.goals_from_limits(LIMITS, **QUICK)
    with pytest.raises(sizing.SizingError, match="tt"):
        sizing.size(tables, [corner for corner in corners if corner.name != "tt"], goals, A_VT)


# dac6 sizing
# test_sizing.test_committed_record_equals_a_fresh_one holds a fresh dac6 record equal to designs/dac6.toml


# decode table

def _grid():
    return [[8 * row + column + 1 for column in range(8)] for row in range(8)]


def test_valid_table_passes(tmp_path):
    rows = _grid()
    assert design.check_order(rows, 6) == tuple(tuple(row) for row in rows)
    path = tmp_path / "switching_order.toml"
    path.write_text(order.record_text(np.array(rows), steps=100))
    decode = design.load_order(path, 6)
    assert decode.rows == tuple(tuple(row) for row in rows)
    assert decode.source == f"necma order, search seed {order.SEARCH_SEED}, 100 steps"


def _changed(change):
    rows = _grid()
    change(rows)
    return rows


@pytest.mark.parametrize("rows, message", [
    (_changed(lambda rows: rows[7].__setitem__(7, 65)), "65 at row 8 column 8 is outside 1 to 64"),
    (_changed(lambda rows: rows[0].__setitem__(0, 0)), "0 at row 1 column 1 is outside 1 to 64"),
    (_changed(lambda rows: rows[2].__setitem__(3, 1)), "1 is repeated, at row 1 column 1 and row 3 column 4"),
    (_changed(lambda rows: rows[4].pop()), "row 5 holds 7 places, expected 8"),
    (_changed(lambda rows: rows[4].append(65)), "row 5 holds 9 places, expected 8"),
    (_changed(lambda rows: rows.pop()), "expected 8 rows of 8 places, found 7 rows"),
    (_changed(lambda rows: rows[0].__setitem__(2, 3.0)), "3.0 at row 1 column 3 is not a whole number"),
    (_changed(lambda rows: rows[0].__setitem__(2, "3")), "'3' at row 1 column 3 is not a whole number"),
    (_changed(lambda rows: rows[0].__setitem__(0, True)), "True at row 1 column 1 is not a whole number"),
    (_changed(lambda rows: rows.__setitem__(1, 9)), "row 2 holds 9, expected 8"),
    ("1, 2, 3", "expected 8 rows of 8 places, found '1, 2, 3'"),
], ids=["65", "0", "repeated", "short row", "long row", "seven rows", "float", "text", "bool", "bare number",
        "text rows"])
def test_bad_table_fails_clearly(rows, message):
    with pytest.raises(design.DesignError, match=re.escape(f"dac8s.toml: decode table: {message}")):
        design.check_order(rows, 6, "dac8s.toml")


def test_table_for_other_unary_bits_fails():
    with pytest.raises(design.DesignError, match=re.escape("decode table: expected 4 rows of 4 places, found 8 rows")):
        design.check_order(_grid(), 4)


def test_bad_table_file_fails_clearly(tmp_path):
    path = tmp_path / "switching_order.toml"
    path.write_text(order.record_text(np.array(_changed(lambda rows: rows[7].__setitem__(7, 65)))))
    with pytest.raises(design.DesignError, match=re.escape(f"{path}: decode table: 65 at row 8 column 8")):
        design.load_order(path, 6)


@pytest.mark.parametrize("text, message", [
    ("[order]\nrows = [[1]]\n", "holds no [switching_order] table"),
    ("switching_order = 3\n", "holds no [switching_order] table"),
    ("[switching_order]\nseed = 1\n", "[switching_order] has no rows"),
    ("[switching_order\nrows = ", "is not valid TOML"),
], ids=["other table", "no table", "no rows", "garbled"])
def test_bad_order_file_fails_clearly(text, message, tmp_path):
    path = tmp_path / "switching_order.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=re.escape(f"decode table {path}")) as error:
        design.load_order(path, 6)
    assert message in str(error.value)


def test_missing_order_file_fails_clearly(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(design.DesignError, match=re.escape(f"decode table {path} not found (necma order writes it)")):
        design.load_order(path, 6)


# unary bits

@pytest.mark.parametrize("bits, unary_bits", [(8, 0), (8, 2), (8, 4), (8, 6), (7, 6), (4, 2)])
def test_unary_bits_that_pass(bits, unary_bits):
    assert design.check_unary_bits(unary_bits, bits) == unary_bits


@pytest.mark.parametrize("bits, unary_bits", [
    (8, 1), (8, 3), (8, 7), (8, 8), (8, 10), (6, 6), (4, 4), (8, -2), (8, True), (8, False), (8, 6.0), (8, "6"),
    (8, None),
])
def test_unary_bits_that_are_refused(bits, unary_bits):
    with pytest.raises(design.DesignError, match=re.escape(f"unary_bits = {unary_bits!r} is refused")):
        design.check_unary_bits(unary_bits, bits)


def test_sizing_refuses_odd_unary_bits():
    with pytest.raises(sizing.SizingError, match="unary_bits = 5 is refused"):
        sizing.check_unary_bits(5, 8)


# block estimate

def test_estimate_grows_with_the_unit_length():
    switch = design.Device(0.42, 0.5)
    found = [sizing.segmented_block_area_um2(design.Device(1.0, l_um), switch) for l_um in (0.15, 1, 4, 8, 10, 12)]
    assert found == sorted(found)
    # short units leave the slot rows wider than the matrix, so only the long ones widen the block
    assert found[3] < found[4] < found[5]


def test_slot_is_widened_to_two_switch_pairs():
    unit, switch = design.Device(1.02, 6.0), design.Device(0.42, 0.5)
    pairs = 2 * sizing._pair_box_um(switch.w_um, switch.l_um)[0]
    below = sizing.segmented_block_area_um2(unit, switch, slot_w_um=pairs - 0.05)
    assert below == sizing.segmented_block_area_um2(unit, switch, slot_w_um=pairs)
    assert sizing.segmented_block_area_um2(unit, switch, slot_w_um=pairs + 0.05) > below


@pytest.mark.xfail(strict=True, reason="segmented_block_area_um2 takes only the switch pair's width, and the slot "
                                       "keeps the fixed height SLOT_H_UM while the pair grows from 1.71 to 3.29 um "
                                       "tall between W 0.42 and 2 um")
def test_estimate_grows_with_the_switch_pair():
    unit = design.Device(1.02, 6.0)
    narrow = sizing.segmented_block_area_um2(unit, design.Device(0.42, 0.5))
    assert sizing.segmented_block_area_um2(unit, design.Device(2.0, 0.5)) > narrow


# worst corner of the unit's sigma

def _spread(*pairs):
    return [sizing.CornerSigma(corner, sigma, 10.0, 0.6) for corner, sigma in pairs]


@pytest.mark.parametrize("pairs, corner", [
    ((("ss_hot", 0.0130), ("ff_cold", 0.0125)), "ss_hot"),
    ((("ss_hot", 0.0125), ("ff_cold", 0.0130)), "ff_cold"),
    ((("tt", 0.013), ("ff_cold", 0.013)), "ff_cold"),
    ((("tt", 0.013), ("ff_cold", 0.013 + 1e-15)), "ff_cold"),
], ids=["first wider", "second wider", "tie", "tie within rounding"])
def test_widest_in_both_orders(pairs, corner):
    assert sizing.widest(_spread(*pairs)).corner == corner
    assert sizing.widest(_spread(*pairs[::-1])).corner == corner


def test_widest_of_no_corner_fails():
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.widest([])


def test_corner_sigmas_ignore_the_order_of_corners(tables, corners):
    goals = sizing.goals_from_limits(LIMITS, **QUICK)
    found = sizing.margins(tables, corners, goals, {"w_um": 1.02, "l_um": 6.0}, 0.6)
    one = sizing.corner_sigmas(tables, corners, goals, A_VT, 1.02, 6.0, found)
    two = sizing.corner_sigmas(tables, corners[::-1], goals, A_VT, 1.02, 6.0, found)
    assert [item.corner for item in one] == [corner.name for corner in corners]
    assert {item.corner: item.sigma for item in one} == {item.corner: item.sigma for item in two}
    assert sizing.widest(one) == sizing.widest(two)
