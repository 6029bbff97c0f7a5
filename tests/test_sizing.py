import argparse
import dataclasses
import math
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, TABLES
from necma import cli, design, netlist, pelgrom, sizing, spice
from necma.layout import placement, top

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
QUICK = {"samples": 20_000, "gm_id_step": 0.5}


@pytest.fixture(scope="module")
def corners():
    return spice.corners(LIMITS)


@pytest.fixture(scope="module")
def prediction():
    return tomllib.loads((ROOT / "designs" / "dac6.toml").read_text())["prediction"]


# linearity figures

def test_missized_msb_by_hand():
    # 31 units in the MSB: code 32 equals code 31, LSB = 62/63
    bits = np.array([[1, 2, 4, 8, 16, 31]], dtype=float)
    dnl, inl = sizing.worst_of_bits(bits)
    assert dnl[0] == pytest.approx(1.0, abs=1e-12)
    assert inl[0] == pytest.approx(0.5, abs=1e-12)


def test_wide_lsb_by_hand():
    # bit 0 at 1.2 units: DNL -0.2 * 63 / 63.2 at every carry, INL 0.2 * 63 / 63.2 - 0.2 * 0 at code 1
    bits = np.array([[1.2, 2, 4, 8, 16, 32]])
    dnl, inl = sizing.worst_of_bits(bits)
    assert dnl[0] == pytest.approx(1 - 0.8 * 63 / 63.2, abs=1e-12)
    assert inl[0] == pytest.approx(1.2 * 63 / 63.2 - 1, abs=1e-12)


def test_bit_form_equals_the_code_form():
    rng = np.random.default_rng(3)
    units = 1 + 0.05 * rng.standard_normal((200, 63))
    bits = np.stack([units[:, 2 ** k - 1: 2 ** (k + 1) - 1].sum(axis=1) for k in range(6)], axis=1)
    codes = np.arange(64)
    current = bits @ ((codes[:, None] >> np.arange(6)) & 1).T
    for fast, slow in zip(sizing.worst_of_bits(bits), sizing.worst_of_codes(current)):
        assert np.allclose(fast, slow, atol=1e-12)


@pytest.mark.parametrize("position", [0, 5])
def test_worst_step_is_found_first_or_last(position):
    bits = 2.0 ** np.arange(6)
    bits[position] += 0.3
    dnl, _ = sizing.worst_of_bits(bits[None, :])
    lsb = bits.sum() / 63
    steps = [(bits[k] - bits[:k].sum()) / lsb - 1 for k in range(6)]
    assert dnl[0] == pytest.approx(max(abs(step) for step in steps))
    assert dnl[0] > 0.25


def _unit_sums(bits, samples, seed):
    """Bit errors as sums of one draw for each unit, the form the bit sums replace."""
    units = np.random.default_rng(seed).standard_normal((samples, 2 ** bits - 1))
    return np.stack([units[:, 2 ** k - 1: 2 ** (k + 1) - 1].sum(axis=1) for k in range(bits)], axis=1)


def test_draws_grow_with_bits_not_with_codes():
    # one draw per unit would take 1000 x 1048575 values here
    linearity = sizing.Linearity(20, 1000, 5)
    assert linearity.sums.shape == (1000, 20)


@pytest.mark.parametrize("sigma", [0.021, 0.035])
def test_bit_sums_give_the_yield_of_unit_draws(sigma):
    # The two yields are independent estimates of one proportion from n
    # samples each. Their difference has a standard error of
    # sqrt(2 p (1 - p) / n) with p pooled, and four of them are allowed, so a
    # sound draw fails about once in 16,000 seeds. The seeds are fixed.
    samples = 100_000
    linearity = sizing.Linearity(6, samples, 11)
    dnl, inl = sizing.worst_of_bits(linearity.units + sigma * _unit_sums(6, samples, 12))
    figures = linearity.figures(sigma, 0.5, 0.5)
    for new, old in ((figures["dnl_yield"], np.mean(dnl <= 0.5)), (figures["inl_yield"], np.mean(inl <= 0.5))):
        pooled = (new + old) / 2
        assert abs(new - old) <= 4 * math.sqrt(2 * pooled * (1 - pooled) / samples), (sigma, new, old)


def test_sigma_limit_is_just_met():
    goals = sizing.Goals(samples=50_000)
    linearity = sizing.Linearity(goals.bits, goals.samples, goals.seed)
    limit, _ = sizing.required_sigma(goals, linearity)
    assert linearity.figures(limit, 0.5, 0.5)["dnl_yield"] >= goals.target_yield
    assert linearity.figures(1.02 * limit, 0.5, 0.5)["dnl_yield"] < goals.target_yield


# worst corner

def test_worst_ignores_the_order_of_corners():
    # margins 250, 300 and 340 mV
    items = [sizing.Margin("ss_hot", 1.8, 1.2, 1.25, 1.2, 0.3), sizing.Margin("ff_cold", 1.8, 1.2, 1.25, 1.2, 0.25),
             sizing.Margin("tt", 1.8, 0.3, 1.16, 1.2, 0.3)]
    first = sizing.worst(items, lambda item: item.margin_v)
    second = sizing.worst(list(reversed(items)), lambda item: item.margin_v)
    assert first is second
    assert first.corner == "ss_hot"


def test_worst_of_equal_margins_ignores_the_order():
    items = [sizing.Margin("ss_hot", 1.8, 1.2, 1.25, 1.2, 0.3), sizing.Margin("ff_cold", 1.8, 1.2, 1.25, 1.2, 0.3)]
    assert sizing.worst(items, lambda item: item.margin_v).corner == "ff_cold"
    assert sizing.worst(items[::-1], lambda item: item.margin_v).corner == "ff_cold"


def test_sizing_ignores_the_order_of_corners(tables, corners):
    goals = sizing.goals_from_limits(LIMITS, **QUICK)
    one = sizing.size(tables, corners, goals, 6.0)["choice"]
    two = sizing.size(tables, list(reversed(corners)), goals, 6.0)["choice"]
    assert (one.w_um, one.l_um, one.switch_w_um) == (two.w_um, two.l_um, two.switch_w_um)
    assert (one.margin.corner, one.margin.vout) == (two.margin.corner, two.margin.vout)


# area estimate

def _with_unit(record, w_um, l_um):
    unit = design.Device(w_um, l_um)
    return dataclasses.replace(record, unit_source=unit, dummy=unit, bias_diode=unit,
                               bit=tuple(dataclasses.replace(bit, unit=unit) for bit in record.bit),
                               reference=dataclasses.replace(record.reference, unit=unit))


@pytest.mark.parametrize("w_um, l_um", [(1.005, 3.5), (1.02, 6.0), (1.21, 8.0)])
@pytest.mark.parametrize("bits", [5, 6, 8])
def test_matrix_pitch_against_the_drawn_block(record, w_um, l_um, bits):
    probe = sizing._probe(bits, design.Device(w_um, l_um))
    _, builder, block = top.build(probe)
    assert sizing.unit_pitch_um(w_um, l_um, bits) == (block.pitch_x / 1000, block.pitch_y / 1000)
    rows, columns = sizing.matrix_shape(bits)
    assert sizing.core_area_um2(w_um, l_um, bits) == pytest.approx(
        rows * columns * block.pitch_x * block.pitch_y / 1e6)


@pytest.mark.parametrize("case", ["design_dac4.toml", "design_dac5.toml", "design_dac7.toml"])
def test_block_area_is_the_drawn_one(case):
    record = design.load(CASES / case)
    _, builder, _ = top.build(record)
    box = builder.cell.bbox()
    area = sizing.block_area_um2(record.bits, record.unit_source, record.switch_pair, record.driver_nfet,
                                 record.driver_pfet)
    assert area == pytest.approx(box.width() * box.height() / 1e6, rel=1e-9)
    predicted = tomllib.loads((CASES / case).read_text())["prediction"]["block_area_um2"]
    assert area == pytest.approx(predicted, rel=1e-3)


def test_row_pitch_past_the_widest_unit_at_the_least_pitch():
    # rows are drawn at 2.25 um at least, and a wider unit needs more
    assert sizing.unit_pitch_um(1.0, 3.5, 6)[1] == pytest.approx(2.25)
    assert sizing.unit_pitch_um(1.21, 8.0, 8)[1] > 2.25


@pytest.mark.parametrize("bits, shape", [(4, (6, 6)), (5, (6, 10)), (6, (10, 10)), (7, (10, 18)), (8, (18, 18))])
def test_matrix_shape(bits, shape):
    assert sizing.matrix_shape(bits) == shape


# area bound

def test_yield_past_the_area_bound_is_refused(tables, corners):
    goals = sizing.goals_from_limits(LIMITS, **QUICK)
    area = sizing.size(tables, corners, goals, 6.0)["choice"].block_area_um2
    bounded = sizing.goals_from_limits(LIMITS, max_block_area_um2=area, **QUICK)
    assert sizing.size(tables, corners, bounded, 6.0)["choice"].block_area_um2 <= area
    stricter = sizing.goals_from_limits(LIMITS, max_block_area_um2=area, target_yield=0.9995, **QUICK)
    with pytest.raises(sizing.SizingError, match="above the bound"):
        sizing.size(tables, corners, stricter, 6.0)


def test_limits_give_the_windows():
    goals = sizing.goals_from_limits(LIMITS)
    assert (goals.dnl_limit, goals.inl_limit, goals.vout) == (0.5, 0.5, (0.3, 1.2))
    assert goals.stretch_vdd == (1.62, 1.98)
    assert goals.max_block_area_um2 == 15000


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.goals_from_limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.goals_from_limits(garbled)


# command

def test_size_refuses_nokit(capsys):
    assert cli.main(["size", "--kit", "nokit"]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_size_without_tables_names_make_tables(tmp_path, capsys):
    assert cli.main(["size", "--tables", str(tmp_path)]) == 2
    assert "not found; run make tables" in capsys.readouterr().err


def test_size_without_mismatch_record_names_make_tables(tmp_path, capsys):
    for table in TABLES.glob("*.npz"):
        (tmp_path / table.name).symlink_to(table)
    assert cli.main(["size", "--tables", str(tmp_path)]) == 2
    assert "pelgrom.json not found (make tables writes it)" in capsys.readouterr().err


@pytest.mark.parametrize("bits", [3, 9, 0, -1, 1, 20])
def test_bits_outside_the_range_are_refused_first(bits, tmp_path, capsys):
    # an empty tables folder shows that the range is checked before the tables are read
    assert cli.main(["size", "--bits", str(bits), "--tables", str(tmp_path)]) == 2
    assert f"bits = {bits} is refused, because the generator serves 4 to 8 bits" in capsys.readouterr().err


@pytest.mark.parametrize("bits", [4, 8])
def test_bits_at_the_ends_pass_the_check(bits, tmp_path, capsys):
    assert cli.main(["size", "--bits", str(bits), "--tables", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "run make tables" in error and "refused" not in error


def test_sizing_refuses_bits_outside_the_range(tables, corners):
    with pytest.raises(sizing.SizingError, match="serves 4 to 8 bits"):
        sizing.size(tables, corners, sizing.Goals(bits=9), 6.0)


@pytest.mark.parametrize("value", ["-1u", "-1e-6", "0", "0u", "-0.5n"])
def test_unit_current_that_is_not_positive(value, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "--unit-current", value])
    assert stop.value.code == 2
    assert f"argument --unit-current: {value!r} is not a positive current" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["1x", "nan", "1e400", "u", "inf"])
def test_unit_current_that_is_no_number(value):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a current"):
        cli.current(value)


def test_negative_values_are_joined_to_their_option():
    assert cli.join_negative_values(["size", "--unit-current", "-1u", "--bits", "-1", "--tables", "-x"]) == \
        ["size", "--unit-current=-1u", "--bits=-1", "--tables", "-x"]
    assert cli.join_negative_values(["size", "--unit-current"]) == ["size", "--unit-current"]


def test_switch_currents_just_past_each_end(tables, corners):
    goals = sizing.goals_from_limits(LIMITS)
    least, greatest = sizing.switch_currents(tables, corners, goals)
    assert (least, greatest) == sizing.switch_currents(tables, list(reversed(corners)), goals)
    assert least < 1e-6 < greatest
    for current in (0.99 * least, 1.01 * greatest):
        with pytest.raises(sizing.SizingError, match="is refused, because at 6 bits the search finds a unit with "
                                                     "the saturation margin and the sigma.I./I limit only from"):
            sizing.size(tables, corners, dataclasses.replace(goals, unit_current_a=current), 6.0)

    # just inside, the narrowest and the widest switch still find their source voltage everywhere
    for current, width in ((1.01 * least, min(goals.switch_widths_um)), (0.99 * greatest, max(goals.switch_widths_um))):
        inside = dataclasses.replace(goals, unit_current_a=current)
        for corner in corners:
            for vdd in (goals.vdd, *goals.stretch_vdd):
                for vout in goals.vout:
                    sizing.switch_source_voltage(tables.get("pfet", corner.name), inside, width, vout, vdd)


def test_missing_operating_point_names_device_corner_and_current(tables):
    goals = sizing.Goals(unit_current_a=1e-8)
    with pytest.raises(sizing.SizingError, match="no operating point of the pfet switch of W 0.42 um at ff_hot, "
                                                 "vdd 1.98 V and vout 0.3 V for 10 nA between 0.780 and 1.980 V"):
        sizing.switch_source_voltage(tables.get("pfet", "ff_hot"), goals, 0.42, 0.3, 1.98)
    with pytest.raises(sizing.SizingError, match="no operating point of the pfet unit diode of W/L 1.005/3.5 um "
                                                 "at ss_cold for 1 mA"):
        sizing.diode_vgs(tables.get("pfet", "ss_cold"), 1.005, 3.5, 1e-3)


def test_size_outside_the_served_currents(capsys):
    assert cli.main(["size", "--unit-current", "10n"]) == 2
    assert "a unit current of 10 nA is refused" in capsys.readouterr().err


def test_unit_current_suffixes():
    assert cli.current("1u") == pytest.approx(1e-6)
    assert cli.current("500n") == pytest.approx(5e-7)
    assert cli.current("2e-6") == pytest.approx(2e-6)


def test_committed_record_equals_a_fresh_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = tmp_path / "dac6.toml"
    assert cli.main(["design", "--out", str(fresh), "--tables", str(TABLES), "--limits", str(LIMITS)]) == 0
    text = fresh.read_text()
    assert text == (ROOT / "designs" / "dac6.toml").read_text()
    assert str(ROOT) not in text and "build/tables" not in text


# cross-checks against ngspice

def test_predicted_sigma_against_monte_carlo(record, prediction, tmp_path):
    unit = record.unit_source
    vsd = 1.8 - 1.2
    model = netlist.PFET
    count = 200
    lines = ["unit sources in their mirror, 200 mismatch samples", spice.model_line("tt", mismatch=True),
             ".temp 27", ".option seed=7301", "vdd vdd 0 1.8", "ibias ibias 0 1u", f"vx x 0 {1.8 - vsd}",
             f"xdiode ibias ibias vdd vdd {model} W={unit.w_um} L={unit.l_um} nf=1"]
    lines += [f"xu{index} x ibias vdd vdd {model} W={unit.w_um} L={unit.l_um} nf=1" for index in range(count)]
    lines += [".control", "op"]
    for start in range(0, count, 50):
        vectors = " ".join(f"@m.xu{index}.m{model}[id]" for index in range(start, start + 50))
        lines.append(f"wrdata id{start}.txt {vectors}")
    lines += [".endc", ".end", ""]
    outputs = [f"id{start}.txt" for start in range(0, count, 50)]
    spice.run("\n".join(lines), tmp_path, outputs)
    currents = np.abs(np.concatenate([spice.read_columns(tmp_path / name, 50)[0] for name in outputs]))
    spread = currents.std(ddof=1) / currents.mean()
    low, high = pelgrom.sigma_bounds(spread, count - 1)
    print(f"sigma(I)/I: Monte Carlo {100 * spread:.3f} % [{100 * low:.3f}, {100 * high:.3f}], "
          f"predicted {prediction['sigma_i_pct']} %")
    assert low <= prediction["sigma_i_pct"] / 100 <= high, (spread, prediction["sigma_i_pct"])


def test_predicted_margin_against_an_operating_point(record, prediction, corners, tmp_path):
    corner = next(item for item in corners if item.name == prediction["margin_corner"])
    vout = prediction["margin_vout"]
    unit = record.unit_source
    model = netlist.PFET
    lines = ["unit cell at the worst corner of the sizing", spice.model_line(corner.process), f".temp {corner.temp}",
             netlist.subcircuit("unit_source", record), netlist.subcircuit("switch_pair", record),
             f"vdd vdd 0 {corner.vdd}", "ibias ibias 0 1u", "vsw sw 0 0", f"vswb swb 0 {corner.vdd}",
             f"vout iout 0 {vout}", f"voutb ioutb 0 {vout}",
             f"xdiode ibias ibias vdd vdd {model} W={unit.w_um} L={unit.l_um} nf=1",
             f"xunit vdd ibias x {record.name}_unit_source",
             f"xswitch vdd x sw swb iout ioutb {record.name}_switch_pair",
             ".control", "op", f"wrdata op.txt v(x) @m.xunit.xm1.m{model}[vdsat]", ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, ["op.txt"])
    x, vdsat = spice.read_columns(tmp_path / "op.txt", 2)[0]
    margin_mv = 1000 * (corner.vdd - x - abs(vdsat))
    print(f"margin at {corner.name}, vout {vout} V: operating point {margin_mv:.1f} mV (X {x:.4f} V, "
          f"vdsat {abs(vdsat):.4f} V), predicted {prediction['margin_mv']} mV")
    assert margin_mv == pytest.approx(prediction["margin_mv"], abs=15)


def test_narrow_width_moves_the_density(tables):
    # the reason the tables are swept at several widths
    table = tables.get("pfet", "tt")
    narrow = table.at_vgs(3.0, 0.42, 1.3, vds=0.5).id_per_um
    wide = table.at_vgs(3.0, 2.0, 1.3, vds=0.5).id_per_um
    assert narrow / wide > 1.2
