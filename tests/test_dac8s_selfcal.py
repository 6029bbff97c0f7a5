import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, patched_copy
from necma import measure

BITS = 8
UNARY_BITS = 6
CELLS = 2 ** UNARY_BITS - 1
GROUP = 4
LIMIT_LSB = 0.05
UNIT = 1e-6
FIXTURE = CASES / "dac8s_selfcal_readings.txt"

BINARY_ERRORS = [3e-9, -7e-9]
UNARY_ERRORS = [((17 * cell) % 41 - 20) * 2e-9 for cell in range(1, CELLS + 1)]


def _readings(binary_errors=BINARY_ERRORS, unary_errors=UNARY_ERRORS, reference_error=0.004, offset=2e-11):
    """Readings of an ideal dac8s whose bit k carries 2^k units and each unary cell 4, plus the given errors.

    The direct readings carry offset on IOUT, and the paired readings carry it on
    both outputs.
    """
    reference = UNIT * (1 + reference_error)
    bits = [2 ** index * reference + error for index, error in enumerate(binary_errors)]
    unary = [GROUP * reference + error for error in unary_errors]
    group = sum(bits) + reference

    values = {"direct_off": offset, "direct_ref": reference + offset}
    for index, current in enumerate(bits):
        values[f"direct_b{index}"] = current + offset
    for cell in range(1, len(unary) + 1):
        values[f"direct_u{cell}"] = sum(unary[:cell]) + offset

    # bits: bit k against the bits below and REF, every cell above it on IOUTB
    for index, current in enumerate(bits):
        lower = sum(bits[:index]) + reference
        above = sum(bits[index + 1:]) + sum(unary)
        pairs = (("first", current, lower + above), ("second", lower, current + above))
        for reading, out, outb in pairs:
            values[f"{reading}_iout_b{index}"] = out + offset
            values[f"{reading}_ioutb_b{index}"] = outb + offset

    # unary cells: cell j against the group, cells below j on IOUT and above j on IOUTB
    for cell in range(1, len(unary) + 1):
        current = unary[cell - 1]
        below = sum(unary[:cell - 1])
        above = sum(unary[cell:])
        pairs = (("first", below + current, group + above), ("second", below + group, current + above))
        for reading, out, outb in pairs:
            values[f"{reading}_iout_u{cell}"] = out + offset
            values[f"{reading}_ioutb_u{cell}"] = outb + offset
    return values


def _figures(values):
    return measure.selfcal_figures(values, BITS, unary_bits=UNARY_BITS)


def _write(path, values):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


def _raise_direct(values, gaps):
    # each direct reading raised also raises the LSB by 1/255 of itself
    lsb = _figures(values)["lsb_a"]
    scale = lsb / (1 - sum(gaps.values()) / (2 ** BITS - 1))
    for cell, gap in gaps.items():
        values[f"direct_{cell}"] += gap * scale


def test_recursion_returns_known_errors_of_both_signs():
    found = _figures(_readings())
    lsb = found["lsb_a"]
    expected = (sum(2 ** index * UNIT * 1.004 for index in range(2)) + CELLS * GROUP * UNIT * 1.004
                + sum(BINARY_ERRORS) + sum(UNARY_ERRORS)) / (2 ** BITS - 1)
    assert lsb == pytest.approx(expected, rel=1e-12)
    assert found["cells"] == ["b0", "b1"] + [f"u{cell}" for cell in range(1, CELLS + 1)]
    assert found["recovered_lsb"] == pytest.approx([error / lsb for error in BINARY_ERRORS + UNARY_ERRORS],
                                                   abs=1e-9)
    assert found["direct_lsb"] == pytest.approx(found["recovered_lsb"], abs=1e-9)
    assert found["recovery_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_unary_corrections_are_against_the_group():
    found = _figures(_readings())
    lsb = found["lsb_a"]
    group_error = sum(BINARY_ERRORS)
    for cell, error in enumerate(UNARY_ERRORS, 1):
        assert found["correction_lsb"][1 + cell] * lsb == pytest.approx(error - group_error, abs=1e-15)


@pytest.mark.parametrize("gap_lsb, passes", [(0.049, True), (0.051, False)])
@pytest.mark.parametrize("cell", ["b0", "u63"])
def test_gap_at_the_limit_placed_first_and_last(gap_lsb, passes, cell):
    # u63 is the last cell, so raising direct_u63 changes no other cell's current
    values = _readings()
    _raise_direct(values, {cell: gap_lsb})
    found = _figures(values)
    assert found["worst_cell"] == cell
    assert found["cells"][found["worst_bit"]] == cell
    assert found["recovery_error_lsb"] == pytest.approx(gap_lsb, rel=1e-9)
    assert (found["recovery_error_lsb"] <= LIMIT_LSB) is passes


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_unequal_direct_gaps_in_both_orders(first, second):
    values = _readings()
    _raise_direct(values, {"b1": first, "u63": second})
    found = _figures(values)
    assert found["worst_cell"] == ("b1" if first > second else "u63")
    assert found["recovery_error_lsb"] == pytest.approx(max(first, second), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_unequal_recovered_gaps_in_both_orders(first, second):
    # a raised first reading of a unary cell moves that cell's correction alone
    values = _readings()
    lsb = _figures(values)["lsb_a"]
    values["first_iout_u17"] += 2 * first * lsb
    values["first_iout_u40"] += 2 * second * lsb
    found = _figures(values)
    assert found["worst_cell"] == ("u17" if first > second else "u40")
    assert found["recovery_error_lsb"] == pytest.approx(max(first, second), rel=1e-9)


def test_short_readings_fail(tmp_path):
    values = _readings()
    del values["second_ioutb_u40"]
    path = tmp_path / "readings.txt"
    _write(path, values)
    with pytest.raises(measure.MeasureError, match="^the readings lack second_ioutb_u40$"):
        _figures(measure.read_readings(path))


def test_many_absent_readings_are_counted():
    values = _readings()
    for cell in range(60, CELLS + 1):
        for name in [f"direct_u{cell}"] + [f"{reading}_{output}_u{cell}" for reading in ("first", "second")
                                           for output in ("iout", "ioutb")]:
            del values[name]
    shown = "direct_u60, direct_u61, direct_u62, direct_u63, first_iout_u60, first_ioutb_u60 and 14 more"
    with pytest.raises(measure.MeasureError, match=f"^the readings lack {shown}$"):
        _figures(values)


def test_readings_of_dac6_are_short_for_dac8s():
    with pytest.raises(measure.MeasureError, match="lack direct_u1, "):
        _figures(measure.read_readings(CASES / "selfcal_readings.txt"))


def _post(folder, measure_path=None):
    command = [sys.executable, "-m", "necma.measure", "selfcal", "--design", str(ROOT / "designs" / "dac8s.toml")]
    return subprocess.run(command, cwd=measure_path or ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def _printed(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_post_script_prints_every_cell(tmp_path):
    values = _readings()
    _write(tmp_path / "readings.txt", values)
    result = _post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = _printed(result)
    lsb = _figures(values)["lsb_a"]
    assert printed["recovery_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert printed["recovered_u63_lsb"] == pytest.approx(UNARY_ERRORS[-1] / lsb, rel=1e-5)
    assert printed["direct_u63_lsb"] == pytest.approx(UNARY_ERRORS[-1] / lsb, rel=1e-5)
    assert len(printed) == 1 + 2 * (2 + CELLS)
    assert "largest gap at " in result.stdout


def test_post_script_fails_on_short_readings(tmp_path):
    values = _readings()
    del values["second_ioutb_u40"]
    _write(tmp_path / "readings.txt", values)
    result = _post(tmp_path)
    assert result.returncode != 0
    assert "lack second_ioutb_u40" in result.stderr
    assert "recovery_error_lsb" not in result.stdout


def test_post_script_fails_without_readings(tmp_path):
    result = _post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def _fixture():
    return measure.read_readings(FIXTURE)


def test_fixture_by_hand():
    # mismatch sample 1 of the dac8s schematic at tt, from the selfcal deck run by signoff sim
    values = _fixture()
    found = _figures(values)
    off = values["direct_off"]
    reference = values["direct_ref"] - off
    lsb = sum(values[f"direct_{cell}"] - off for cell in ("b0", "b1", "u63")) / (2 ** BITS - 1)

    def correction(cell):
        return ((values[f"first_iout_{cell}"] - values[f"first_ioutb_{cell}"])
                - (values[f"second_iout_{cell}"] - values[f"second_ioutb_{cell}"])) / 2

    b0 = reference + correction("b0")
    b1 = b0 + reference + correction("b1")
    u32 = b1 + b0 + reference + correction("u32")
    index = found["cells"].index("u32")
    assert found["lsb_a"] == pytest.approx(lsb, rel=1e-9)
    assert found["recovered_lsb"][index] == pytest.approx((u32 - GROUP * reference) / lsb, rel=1e-9)
    direct = values["direct_u32"] - values["direct_u31"] - GROUP * reference
    assert found["direct_lsb"][index] == pytest.approx(direct / lsb, rel=1e-9)
    assert found["recovery_error_lsb"] < LIMIT_LSB


@pytest.mark.parametrize("source", ["fixture", "ideal"])
def test_fault_without_the_reference_fails_the_row(tmp_path, source):
    folder = tmp_path / "run"
    folder.mkdir()
    if source == "fixture":
        _fixture()
        shutil.copyfile(FIXTURE, folder / "readings.txt")
    else:
        _write(folder / "readings.txt", _readings())
    clean = _post(folder)
    assert clean.returncode == 0, clean.stderr

    copy = patched_copy(tmp_path / "copy", "selfcal_no_reference.patch")
    faulty = _post(folder, copy)
    assert faulty.returncode == 0, faulty.stderr

    # the fault is in the bits' recursion, and the unary cells inherit it through the group
    assert _printed(clean)["recovery_error_lsb"] <= LIMIT_LSB < _printed(faulty)["recovery_error_lsb"]
    assert "largest gap at u" in faulty.stdout
    values = measure.read_readings(folder / "readings.txt")
    reference = (values["direct_ref"] - values["direct_off"]) / _figures(values)["lsb_a"]
    shift = _printed(faulty)["recovered_u32_lsb"] - _printed(clean)["recovered_u32_lsb"]
    assert shift == pytest.approx(-3 * reference, abs=1e-4)
