import copy
import json

import pytest

from conftest import ROOT
from necma import cli, converter, report_values

VALUES = ROOT / "tests" / "fixtures" / "report_values.json"
THREE, TWO = converter.searches(converter.load(VALUES))
COLUMNS = ("one comparator (non-binary)", "two comparators", "three comparators")
SHARED = "T_T / tau, one comparator (non-binary), from the A/B of the three comparators column"


@pytest.fixture(scope="module")
def data():
    return converter.load(VALUES)


def statuses(data):
    blocks, rows = converter.compare(data)
    return {row.quantity: row.status for row in rows}


def rows_of(data, kind):
    blocks, rows = converter.compare(data)
    return {row.quantity: row.status for row in rows if row.kind == kind}


def changed(data, keys, new):
    copied = copy.deepcopy(data)
    entry = converter.item(copied, *keys)
    entry["value"] = new
    entry["printed"] = f"{new:g}"
    return copied


# redundancy by hand

def test_three_comparator_q2_by_hand():
    # p(3) = 64 and p(4) + ... + p(9) = 63 LSB
    assert converter.redundancy(THREE, 2) == -64 + 2 + 3 * 63
    assert converter.redundancy(THREE, 2) == 1024 / 8 - 1


def test_two_comparator_q2_by_hand():
    # p(3) = 128 and p(4) + ... + p(10) = 127 LSB
    assert converter.redundancy(TWO, 2) == -128 / 2 + 1.5 + 127


@pytest.mark.xfail(strict=False, reason="equation 1-3 gives V_FS/16 + 1/2 LSB (64.5 LSB) for 10 bits, "
                                        "while the report prints 1-4 as V_FS/16 - 1/2 LSB")
def test_two_comparator_q2_against_equation_1_4():
    assert converter.redundancy(TWO, 2) == 1024 / 16 - 0.5


def test_equations_hold_below_the_last_step():
    for search in (THREE, TWO):
        with pytest.raises(converter.ConverterError, match="holds for steps 1 to"):
            converter.redundancy(search, search.steps)
        with pytest.raises(converter.ConverterError, match="holds for steps 1 to"):
            converter.redundancy(search, 0)


def test_redundancy_needs_the_equation_form():
    with pytest.raises(converter.ConverterError, match="no form of equation 1-1"):
        converter.redundancy(converter.ThreeComparators(), 2)


# simulated search

@pytest.mark.parametrize("search", [THREE, TWO], ids=["three", "two"])
def test_search_converts_every_input_without_error(search):
    inputs = converter.input_grid(search)
    assert inputs.min() >= 0 and inputs.max() < search.full_scale
    assert converter.converts(search, inputs)


@pytest.mark.parametrize("search, step", [(THREE, 2), (THREE, 6), (TWO, 2), (TWO, 7)],
                         ids=["three-2", "three-6", "two-2", "two-7"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_error_just_past_redundancy_converts_wrongly(search, step, sign):
    inputs = converter.input_grid(search)
    limit = converter.redundancy(search, step)
    assert converter.converts(search, inputs, step, sign * (limit - 1 / 64))
    assert not converter.converts(search, inputs, step, sign * (limit + 1 / 64))


@pytest.mark.parametrize("search", [THREE, TWO], ids=["three", "two"])
def test_last_step_has_no_redundancy(search):
    inputs = converter.input_grid(search)
    assert not converter.converts(search, inputs, search.steps, 1 / 64)
    assert converter.simulated_redundancy(search, search.steps) == pytest.approx(0, abs=converter.SIMULATION_TOLERANCE)


def test_simulated_redundancy_matches_equation():
    for search, step in ((THREE, 1), (TWO, 9)):
        assert converter.simulated_redundancy(search, step) == pytest.approx(
            converter.redundancy(search, step), abs=converter.SIMULATION_TOLERANCE)


def test_growth_that_never_fails_is_refused(monkeypatch):
    monkeypatch.setattr(converter, "GROWTH_STEPS", 3)
    with pytest.raises(converter.ConverterError, match="every input survives"):
        converter.survived_error(THREE, 1, 1)


# settling and conversion time

@pytest.mark.parametrize("ratio", [1.01, 4.66, 6.0, 1e4])
def test_settling_time_solves_equation_1_8(ratio):
    assert converter.settling_time_solved(ratio) == pytest.approx(converter.settling_time(ratio), abs=1e-12)


@pytest.mark.parametrize("ratio", [1.0, 0.5])
def test_settling_refuses_a_bound_at_or_above_the_amplitude(ratio):
    with pytest.raises(converter.ConverterError, match="no settling"):
        converter.settling_time(ratio)
    with pytest.raises(converter.ConverterError, match="no settling"):
        converter.settling_time_solved(ratio)


def test_longest_step_in_both_orders():
    slow, fast = converter.Settling(3, 6.0, 1.0), converter.Settling(1, 8.0, 2.0)
    assert converter.longest_step([slow, fast]) is slow
    assert converter.longest_step([fast, slow]) is slow
    with pytest.raises(converter.ConverterError):
        converter.longest_step([])


def test_longest_steps_of_the_searches():
    three = converter.longest_step(converter.settling_steps(THREE))
    two = converter.longest_step(converter.settling_steps(TWO))
    assert (three.step, three.amplitude, three.bound) == (8, 6.0, 1.0)
    assert (two.step, two.amplitude, two.bound) == (1, 511.5, 128.5)


def test_table_1_times_from_the_printed_ratios(data):
    # the A/B that necma report prints for each column, to three decimals
    for index, ratio in enumerate((4.659, 5.989, 4.659)):
        steps = converter.value(data, "table_1", "steps", index)
        printed = converter.value(data, "table_1", "conversion_time_tau", index)
        assert round(converter.implied_ratio(printed, steps), 3) == ratio
        assert converter.conversion_time(steps, ratio) == pytest.approx(printed, abs=0.05)


# detection limit

def test_detection_limit_is_5_ppm(data):
    error = converter.value(data, "values", "detection_error")
    gain = converter.value(data, "values", "detection_gain")
    assert (error, gain) == (2e-3, 400)
    assert error / gain == pytest.approx(5e-6, rel=1e-12)
    assert 2.5e-9 / 500e-6 == pytest.approx(5e-6, rel=1e-12)
    assert statuses(data)["2e-3 / 400, ppm"] == converter.AGREES


# comparison

@pytest.mark.parametrize("printed, inside, outside", [("27.7", 27.749, 27.751), ("27.7", 27.651, 27.649),
                                                      ("18", 18.49, 18.51), ("1.04", 1.0449, 1.0451)])
def test_agreement_is_half_the_last_printed_digit(printed, inside, outside):
    entry = {"printed": printed, "value": float(printed)}
    assert converter.agrees(entry, inside)
    assert not converter.agrees(entry, outside)


@pytest.mark.parametrize("difference", [0.5, -0.5])
def test_judged_limit_in_both_signs(difference):
    assert converter.judged(difference, 0.5, converter.CHECKED) == converter.CHECKED
    assert converter.judged(difference * 1.001, 0.5, converter.CHECKED) == converter.DIFFERS


@pytest.mark.parametrize("computed, status", [(27.749, converter.RESTATED), (27.751, converter.DIFFERS),
                                              (27.651, converter.RESTATED), (27.649, converter.DIFFERS)])
def test_restated_row_that_does_not_rebuild_differs(computed, status):
    entry = {"printed": "27.7", "value": 27.7, "section": "4(1)⑤", "where": "table 1"}
    row = converter.restated("T_T", entry, computed, 2, "")
    assert (row.status, row.kind) == (status, converter.RESTATED)


def test_committed_data_meets_the_computation(data):
    found = statuses(data)
    assert converter.DIFFERS not in found.values()
    assert sorted(name for name, status in found.items() if status == converter.EXPLAINED) == [
        "M_3 = 2M, M = 10", "q(2), two comparators, LSB"]


def test_restated_and_checked_rows_are_apart(data):
    restated = rows_of(data, converter.RESTATED)
    assert sorted(restated) == sorted(f"T_T / tau from its own A/B = {ratio}, {column}"
                                      for ratio, column in zip(("4.659", "5.989", "4.659"), COLUMNS))
    assert set(restated.values()) == {converter.RESTATED}
    checked = rows_of(data, converter.CHECKED)
    assert sorted(checked) == ["T_s / tau, three comparators", "T_s / tau, two comparators",
                               "q(10), two comparators, last step", "q(9), three comparators, last step"]
    assert set(checked.values()) == {converter.CHECKED}


def test_report_counts_on_the_committed_data(data):
    text, met = converter.report(VALUES)
    assert met
    assert text.splitlines()[-1] == ("33 agrees, 2 explained, 4 printed kept, 4 unreadable, 2 printed only, "
                                     "3 restated, 4 checked, 0 DIFFERS")
    apart = text.split("Restated and checked rows, not counted as agreeing")[1].split("Notes")[0]
    assert apart.count("restated") == 3 and apart.count("checked") == 4 and "agrees" not in apart


@pytest.mark.parametrize("new", [99.9, 5.0])
@pytest.mark.parametrize("index", [0, 1, 2], ids=["one", "two", "three"])
def test_changed_printed_time_is_only_restated(data, index, new):
    found = converter.compare(changed(data, ("table_1", "conversion_time_tau", index), new))[1]
    rebuilt = [row for row in found if row.kind == converter.RESTATED and row.quantity.endswith(COLUMNS[index])]
    assert [row.status for row in rebuilt] == [converter.RESTATED]
    shared = next(row.status for row in found if row.quantity == SHARED)
    differing = [row.quantity for row in found if row.status == converter.DIFFERS]
    if index == 1:
        # no comparison in the report reaches the two-comparator time
        assert differing == []
    else:
        assert shared == converter.DIFFERS and differing == [SHARED]


@pytest.mark.parametrize("keys, new, failing", [
    (("table_1", "steps", 1), 11, "steps, two comparators"),
    (("table_1", "power_ratio", 0), 1.25, "power ratio, one comparator (non-binary)"),
    (("table_1", "conversion_time_tau", 2), 28.7,
     "T_T / tau, one comparator (non-binary), from the A/B of the three comparators column"),
    (("values", "m3"), 19, "M_3 = 2M, M = 10"),
    (("values", "detection_limit_ppm"), 6, "2e-3 / 400, ppm"),
    (("values", "m2"), 17, "M_2 = log2(3^M - 1), M = 10"),
], ids=["steps", "power", "time", "m3", "detection", "m2"])
def test_changed_report_value_fails_the_comparison(data, keys, new, failing):
    assert statuses(changed(data, keys, new))[failing] == converter.DIFFERS


@pytest.mark.parametrize("lsb_term", [-0.5, -1.5])
def test_changed_equation_1_2_fails_q2(data, lsb_term):
    copied = copy.deepcopy(data)
    copied["equations"]["1-2"]["form"]["lsb_term"] = lsb_term
    assert statuses(copied)["q(2), three comparators, LSB"] == converter.DIFFERS


# the simulated q(k) lie 1/1024 LSB above the equations, and the limit is 2/1024 LSB
@pytest.mark.parametrize("label, key, change, status", [
    ("1-1", "constant", 0.0029, converter.AGREES), ("1-1", "constant", 0.0030, converter.DIFFERS),
    ("1-1", "constant", -0.0009, converter.AGREES), ("1-1", "constant", -0.0010, converter.DIFFERS),
    ("1-3", "next_weight", 0.5, converter.DIFFERS), ("1-3", "sum_weight", 1.0, converter.DIFFERS),
], ids=["constant-inside", "constant-past", "constant-low-inside", "constant-low-past", "next", "sum"])
def test_changed_redundancy_equation_against_the_simulation(data, label, key, change, status):
    copied = copy.deepcopy(data)
    copied["equations"][label]["form"][key] += change
    search = "three comparators" if label == "1-1" else "two comparators"
    assert statuses(copied)[f"q(3), {search}"] == status


def test_changed_equation_1_4_is_not_explained(data):
    copied = copy.deepcopy(data)
    copied["equations"]["1-4"]["form"]["lsb_term"] = -1.0
    assert statuses(copied)["q(2), two comparators, LSB"] == converter.DIFFERS


def test_unreadable_values_are_marked_not_filled(data):
    cells = converter.item(data, "table_1", "first_step_redundancy")
    for cell in cells:
        assert cell["readable"] is False and "value" not in cell
    assert [cell["legible"]["value"] for cell in cells] == [1 / 4, 1 / 3, 1 / 4]
    assert converter.item(data, "equations", "1-5")["readable"] is False
    with pytest.raises(converter.ConverterError, match="marked unreadable"):
        converter.value(data, "table_1", "first_step_redundancy", 2)
    found = statuses(data)
    assert found["q(1) / V_FS, three comparators"] == converter.UNREADABLE
    assert found["q(k), one comparator"] == converter.UNREADABLE


def test_equation_1_6_is_printed_only(data):
    assert converter.item(data, "equations", "1-6", "form") == {"full_scale_fraction": 0.25, "p_weight": -2,
                                                                 "p_step": 3}
    blocks, rows = converter.compare(data)
    row = next(row for row in rows if row.quantity == "q(2), one comparator")
    assert (row.printed, row.status) == ("1/4 V_FS - 2 p(3)", converter.PRINTED)


def test_comparison_data_names_its_source_and_generator(data):
    assert data["source"]["title"] == report_values.TITLE
    assert report_values.GENERATOR in data["about"]


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["table_1"].pop("steps"), "no table_1.steps"),
    (lambda data: data["values"]["loop_gain"].update(value="400"), "not a number"),
    (lambda data: data.pop("equations"), "has no equations"),
    (lambda data: data["equations"]["1-1"].pop("form"), "no equations.1-1.form.next_weight"),
    (lambda data: data["equations"]["1-3"]["form"].update(constant="1.5"), "not a number"),
    (lambda data: data["equations"]["1-6"]["form"].pop("p_step"), "no equations.1-6.form.p_step"),
    (lambda data: data["table_1"]["first_step_redundancy"][1]["legible"].update(value="1/3"), "not a number"),
], ids=["missing", "text", "section", "form", "coefficient", "equation-1-6", "legible"])
def test_garbled_comparison_data_fails_clearly(data, tmp_path, damage, message, capsys):
    copied = copy.deepcopy(data)
    damage(copied)
    path = tmp_path / "values.json"
    path.write_text(json.dumps(copied))
    assert cli.main(["report", "--values", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_report_command_exit_codes(data, tmp_path, capsys):
    assert cli.main(["report", "--values", str(VALUES)]) == 0
    assert "0 DIFFERS" in capsys.readouterr().out

    path = tmp_path / "values.json"
    path.write_text(json.dumps(changed(data, ("table_1", "steps", 2), 10)))
    assert cli.main(["report", "--values", str(path)]) == 1

    assert cli.main(["report", "--values", str(tmp_path / "absent.json")]) == 2
    assert "not found" in capsys.readouterr().err
    path.write_text("{not json")
    assert cli.main(["report", "--values", str(path)]) == 2
    assert "is not JSON" in capsys.readouterr().err


# extraction

def test_sections_follow_the_headings():
    lines = ["4. results", "(1) converters", "① three", "text", "(2) detector", "④ loop", "5. papers", "- ① a paper"]
    assert report_values.section_of_lines(lines) == ["4", "4(1)", "4(1)①", "4(1)①", "4(2)", "4(2)④", "5", "5"]


def test_extraction_refuses_a_missing_file(tmp_path, capsys):
    out = tmp_path / "values.json"
    assert report_values.main([str(tmp_path / "absent.txt"), "--out", str(out)]) == 2
    assert "not found" in capsys.readouterr().err
    assert not out.exists()


def test_extraction_refuses_a_text_without_the_values(tmp_path, capsys):
    text = tmp_path / "report.txt"
    text.write_text("研究課題名（英文） A report without its section 4\n", encoding="utf-8")
    out = tmp_path / "values.json"
    assert report_values.main([str(text), "--out", str(out)]) == 2
    assert "not found in the report text" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cell, legible, value", [
    ("$\\approx \\frac{2}{7} \\cdot \\frac{1}{X_9}$", 2 / 7, None),
    ("$\\approx \\frac{2}{7} V_{FS}$", None, 2 / 7),
    ("$\\approx ?$", None, None),
], ids=["garbled-factor", "fraction", "garbled"])
def test_first_row_cells(cell, legible, value):
    found = report_values.first_step_cell(cell, "4(1)⑤", "table 1")
    assert found.get("value") == value
    assert (found.get("readable") is False) == (value is None)
    assert found.get("legible", {}).get("value") == legible


def test_one_comparator_equation_form():
    assert report_values.one_comparator_form("q(2) = \\frac{1}{8} V_{FS} + 3p(5)") == {
        "full_scale_fraction": 0.125, "p_weight": 3.0, "p_step": 5}
    assert report_values.one_comparator_form("q(2) = \\frac{1}{8} V_{FS} - 3p(k)") is None


def test_extraction_refuses_a_garbled_table_cell():
    lines = ["表 1. 10bit table", "", "\tone\ttwo\tthree", "ステップ数\t1\t2\t3", "変換時間\t1 τ\tx τ\t3 τ",
             "消費電力比\t1\t1\t1", "1ステップ目の冗長性\t?\t?\t?"]
    with pytest.raises(report_values.ReportValuesError, match="is not a number"):
        report_values.table_1(report_values.Reader("\n".join(lines)))
