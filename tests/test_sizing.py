import tomllib

import numpy as np
import pytest

from conftest import ROOT
from necma import cli, gmid, netlist, pelgrom, sizing, spice

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
TABLES = ROOT / "build" / "tables"
QUICK = {"samples": 20_000, "gm_id_step": 0.5}


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "pfet_tt.npz").is_file():
        pytest.fail(f"{TABLES} holds no tables; run make tables first")
    return gmid.Tables(TABLES)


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


def test_size_without_tables_fails(tmp_path, capsys):
    assert cli.main(["size", "--tables", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_unit_current_suffixes():
    assert cli.current("1u") == pytest.approx(1e-6)
    assert cli.current("500n") == pytest.approx(5e-7)
    assert cli.current("2e-6") == pytest.approx(2e-6)


def test_committed_record_equals_a_fresh_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = tmp_path / "dac6.toml"
    assert cli.main(["design", "--out", str(fresh), "--tables", "build/tables", "--limits", str(LIMITS)]) == 0
    assert fresh.read_text() == (ROOT / "designs" / "dac6.toml").read_text()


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
             "xunit vdd ibias x unit_source", "xswitch vdd x sw swb iout ioutb switch_pair",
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
