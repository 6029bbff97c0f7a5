import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, patched_copy
from necma import measure

BITS = 6
LIMIT_LSB = 0.05
UNIT = 1e-6


def _readings(errors, reference_error=0.0, upper=0, offset=2e-11, load=None):
    """Readings of an ideal array whose bit k carries 2^k units plus errors[k].

    upper is the setting of the bits above the one under test: 0 puts them on
    IOUTB and 1 on IOUT. load, where given, moves each reading's output currents
    by the same amount on both outputs, as a common output conductance would.
    """
    reference = UNIT * (1 + reference_error)
    bits = [2 ** index * reference + error for index, error in enumerate(errors)]
    values = {"direct_off": offset, "direct_ref": reference + offset}
    for index, current in enumerate(bits):
        values[f"direct_b{index}"] = current + offset
    for index, current in enumerate(bits):
        lower = sum(bits[:index]) + reference
        above = sum(bits[index + 1:])
        for reading, (out, outb) in (("first", (current, lower)), ("second", (lower, current))):
            out += above if upper else 0.0
            outb += 0.0 if upper else above
            common = load(out + outb) if load else 0.0
            values[f"{reading}_iout_b{index}"] = out + common
            values[f"{reading}_ioutb_b{index}"] = outb + common
    return values


ERRORS = [3e-9, -7e-9, 12e-9, -20e-9, 41e-9, -65e-9]


def test_recursion_returns_known_errors_of_both_signs():
    found = measure.selfcal_figures(_readings(ERRORS, reference_error=0.004), BITS)
    lsb = found["lsb_a"]
    assert found["recovered_lsb"] == pytest.approx([error / lsb for error in ERRORS], abs=1e-9)
    assert found["direct_lsb"] == pytest.approx(found["recovered_lsb"], abs=1e-9)
    assert found["recovery_error_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bits", [4, 5, 8])
def test_other_resolutions_recover_their_errors(bits):
    errors = [(-1) ** index * 3e-9 * (index + 1) for index in range(bits)]
    found = measure.selfcal_figures(_readings(errors, reference_error=-0.002), bits)
    assert found["lsb_a"] == pytest.approx((sum(2 ** index * UNIT * 0.998 for index in range(bits)) + sum(errors))
                                           / (2 ** bits - 1))
    assert found["recovered_lsb"] == pytest.approx([error / found["lsb_a"] for error in errors], abs=1e-9)
    assert found["recovery_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match=f"lack .*first_iout_b{bits}"):
        measure.selfcal_figures(_readings(errors), bits + 1)


def test_upper_bits_at_zero_and_at_one_give_the_same_corrections():
    # second review, case 1: the bits above k cancel in dI_E(k)
    low = measure.selfcal_figures(_readings(ERRORS, upper=0), BITS)
    high = measure.selfcal_figures(_readings(ERRORS, upper=1), BITS)
    assert low["correction_lsb"] == pytest.approx(high["correction_lsb"], abs=1e-12)
    assert low["recovered_lsb"] == pytest.approx(high["recovered_lsb"], abs=1e-12)


def test_corrections_by_hand():
    # dI_E(k) = B_k - (bits below + reference); for ideal bits it is the bit's
    # own error less the errors below it
    found = measure.selfcal_figures(_readings(ERRORS), BITS)
    lsb = found["lsb_a"]
    for index in range(BITS):
        assert found["correction_lsb"][index] * lsb == pytest.approx(ERRORS[index] - sum(ERRORS[:index]), abs=1e-15)


@pytest.mark.parametrize("gap_lsb, passes", [(0.049, True), (0.051, False)])
@pytest.mark.parametrize("bit", [0, BITS - 1])
def test_gap_at_the_limit_placed_first_and_last(gap_lsb, passes, bit):
    # a gap in the direct reading of one bit alone; it moves the LSB by 1/63 of
    # itself, so delta = gap LSB / (1 - gap / 63) gives exactly gap in the new LSB
    values = _readings(ERRORS)
    lsb = measure.selfcal_figures(values, BITS)["lsb_a"]
    values[f"direct_b{bit}"] += gap_lsb * lsb / (1 - gap_lsb / 63)
    found = measure.selfcal_figures(values, BITS)
    assert found["worst_bit"] == bit
    assert found["recovery_error_lsb"] == pytest.approx(gap_lsb, rel=1e-9)
    assert (found["recovery_error_lsb"] <= LIMIT_LSB) is passes


def test_fixture_by_hand():
    # one sample of the extracted dac6 at tt, from signoff's self-measurement bench;
    # the errors are worked out here in the report's expanded form,
    # dI(2) = dI_E(2) + 2 dI_E(0) + dI_E(1) and so on, apart from the code
    values = measure.read_readings(CASES / "selfcal_readings.txt")
    found = measure.selfcal_figures(values, BITS)
    off = values["direct_off"]
    lsb = sum(values[f"direct_b{index}"] - off for index in range(BITS)) / 63
    corrections = [((values[f"first_iout_b{k}"] - values[f"first_ioutb_b{k}"])
                    - (values[f"second_iout_b{k}"] - values[f"second_ioutb_b{k}"])) / 2 for k in range(BITS)]
    by_hand = [corrections[0],
               corrections[1] + corrections[0],
               corrections[2] + 2 * corrections[0] + corrections[1],
               corrections[3] + 4 * corrections[0] + 2 * corrections[1] + corrections[2]]
    for index, value in enumerate(by_hand):
        assert found["recovered_lsb"][index] == pytest.approx(value / lsb, rel=1e-9)
    reference = values["direct_ref"] - off
    for index in range(BITS):
        direct = values[f"direct_b{index}"] - off - 2 ** index * reference
        assert found["direct_lsb"][index] == pytest.approx(direct / lsb, rel=1e-9)
    assert found["recovery_error_lsb"] < LIMIT_LSB


def _post(folder, measure_path=None):
    command = [sys.executable, "-m", "necma.measure", "selfcal", "--design", str(ROOT / "designs" / "dac6.toml")]
    return subprocess.run(command, cwd=measure_path or ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def test_fault_without_the_reference_fails_the_row(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(CASES / "selfcal_readings.txt", folder / "readings.txt")
    clean = _post(folder)
    assert clean.returncode == 0, clean.stderr
    copy = patched_copy(tmp_path / "copy", "selfcal_no_reference.patch")
    faulty = _post(folder, copy)
    assert faulty.returncode == 0, faulty.stderr

    def figure(result):
        line = next(line for line in result.stdout.splitlines() if line.startswith("recovery_error_lsb = "))
        return float(line.split("=")[1])

    assert figure(clean) <= LIMIT_LSB < figure(faulty)


def test_missing_readings_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_readings(tmp_path / "readings.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "is empty"),
    ("direct_off = 1e-11\nnot a reading\n", r"readings.txt:2: unparsed line 'not a reading'"),
    ("direct_off = x\n", "unparsed value"),
    ("direct_off = inf\n", "not finite"),
    ("direct_off = nan\n", "not finite"),
])
def test_garbled_readings_fail(tmp_path, text, message):
    path = tmp_path / "readings.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_readings(path)


def test_short_readings_fail():
    values = _readings(ERRORS)
    del values["second_ioutb_b5"]
    del values["direct_ref"]
    with pytest.raises(measure.MeasureError, match="lack direct_ref, second_ioutb_b5"):
        measure.selfcal_figures(values, BITS)
