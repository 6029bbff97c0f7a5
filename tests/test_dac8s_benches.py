import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, patched_copy
from necma import benches, compliance, design, measure, segmented, spice

LIMITS = ROOT / "signoff" / "dac8s.limits.toml"
UNIT = 1e-6


@pytest.fixture(scope="module")
def dac8s():
    return design.load(ROOT / "designs" / "dac8s.toml")


@pytest.fixture(scope="module")
def conditions():
    return benches.own_conditions(LIMITS)


# the decks

def test_conditions_from_the_limits():
    assert benches.own_conditions(LIMITS) == benches.Conditions(vout="0.75", rload="3.7k", cload="1p",
                                                                tsettle="200n")


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"settling_half\"\nat = {rload = \"3.7k\", cload = \"1p\", tsettle = \"200n\"}\n",
     "row self_measurement has no condition vout"),
    ("[[spec]]\nname = \"self_measurement\"\nat = {vout = 0.75}\n[[spec]]\nname = \"settling_half\"\n"
     "at = {rload = \"3.7k\", tsettle = \"200n\"}\n", "row settling_half has no condition cload"),
    ("[[spec]]\nname = \"self_measurement\"\nat = {vout = [0.3, 1.2]}\n", "is not one value"),
    ("[[spec\nname = 1\n", "is not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(benches.BenchError, match=message):
        benches.own_conditions(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(benches.BenchError, match="not found"):
        benches.own_conditions(tmp_path / "absent.toml")


@pytest.mark.parametrize("name", benches.SEGMENTED_NAMES)
def test_committed_decks_equal_fresh_ones(name, dac8s, conditions):
    fresh = benches.text(name, dac8s, conditions, source="designs/dac8s.toml")
    assert (ROOT / "benches" / f"dac8s_{name}.sp").read_text() == fresh


def test_write_command_leaves_the_dac6_decks_as_committed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert benches.main(["designs/dac8s.toml", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        ["dac8s_linearity.sp", "dac8s_selfcal.sp", "dac8s_step.sp", "dac8s_transfer.sp"]
    assert benches.main(["designs/dac6.toml", str(tmp_path)]) == 0
    for name in benches.NAMES:
        committed = subprocess.run(["git", "show", f"HEAD:benches/{name}.sp"], cwd=ROOT, capture_output=True,
                                   text=True)
        assert committed.returncode == 0, committed.stderr
        assert (tmp_path / f"{name}.sp").read_text() == committed.stdout
        assert (ROOT / "benches" / f"{name}.sp").read_text() == committed.stdout


def test_write_command_with_garbled_limits_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("kind = \"analog\"\n")
    assert benches.main([str(ROOT / "designs" / "dac8s.toml"), str(tmp_path / "out"), "--limits",
                         str(limits)]) == 1
    assert "has no condition vout" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_sweeps_hold_clk_high_and_every_code(dac8s, conditions):
    transfer = benches.text("transfer", dac8s, conditions)
    linearity = benches.text("linearity", dac8s, conditions)
    for text in (transfer, linearity):
        assert "xdut vdd vss ibias d0 d1 d2 d3 d4 d5 d6 d7 clk ref iout ioutb dac8s" in text
        assert "vclk clk 0 {vdd}" in text and "vref ref 0 0" in text
        assert "vout iout 0 {vout}" in text and "voutb ioutb 0 {vout}" in text
    for text in (transfer, linearity):
        assert "bcode code 0 v = 4 * v(unary) + v(binary)" in text
        assert "dc vunary 0 63 1\nwrdata unary.txt i(vout)\ndc vbinary 0 3 1\nwrdata binary.txt i(vout)" in text
        assert ".option reltol=1e-5" in text
    assert ".option reltol" not in benches.text("step", dac8s, conditions)


# the clocked step deck, its times evaluated as ngspice would

PARAMETERS = {"tstep": 20e-9, "tedge": 1e-9, "tsettle": 200e-9, "vdd": 1.8}


def _value(text, values):
    text = text.strip("{}")
    text = re.sub(r"(\d)n\b", r"\1e-9", re.sub(r"(\d)p\b", r"\1e-12", text))
    return eval(text, {"floor": math.floor}, dict(values))


def _points(line, values):
    fields = re.findall(r"\{[^}]*\}|\S+", re.search(r"pwl\((.*)\)", line).group(1))
    return [(_value(time, values), _value(level, values)) for time, level in zip(fields[::2], fields[1::2])]


def _deck(dac8s, conditions, start=0, stop=128, tsettle=200e-9):
    text = benches.text("step", dac8s, conditions)
    values = dict(PARAMETERS, tsettle=tsettle)
    for name, code in (("from", start), ("to", stop)):
        values.update({f"{name}{index}": code >> index & 1 for index in range(8)})
    lines = {line.split()[0]: line for line in text.splitlines() if re.match(r"(vd\d|vclk|vmark) ", line)}
    return text, values, lines


def _level(points, time):
    return float(np.interp(time, [point[0] for point in points], [point[1] for point in points]))


@pytest.mark.parametrize("tsettle", [50e-9, 200e-9])
@pytest.mark.parametrize("start", [0, 127])
def test_step_data_change_while_clk_is_low(dac8s, conditions, tsettle, start):
    text, values, lines = _deck(dac8s, conditions, start, 128, tsettle)
    release = 20e-9
    clock = _points(lines["vclk"], values)
    assert _level(clock, release - 6e-9) == pytest.approx(1.8)
    for time in np.linspace(release - 5e-9, release, 11):
        assert _level(clock, time) == pytest.approx(0.0)
    assert _level(clock, release + 1e-9) == pytest.approx(1.8)
    for index in range(8):
        data = _points(lines[f"vd{index}"], values)
        changes = [time for (time, level), (_, after) in zip(data, data[1:]) if level != after]
        assert all(release - 5e-9 < time < release - 1e-9 for time in changes)
        assert _level(data, release - 6e-9) == pytest.approx(1.8 * (start >> index & 1))
        assert _level(data, release) == pytest.approx(1.8 * (128 >> index & 1))
    # each run ends 10 ns after its tsettle
    stop = _value(re.search(r"\.tran 0\.1n (\{[^}]*\})", text).group(1), values)
    assert stop == pytest.approx(release + tsettle + 10e-9)


def test_step_mark_opens_the_window(dac8s, conditions):
    _, values, lines = _deck(dac8s, conditions)
    mark = _points(lines["vmark"], values)
    time = np.linspace(0, mark[-1][0], 23001)
    level = np.array([_level(mark, moment) for moment in time])
    assert level[0] == -1
    # the window opens before CLK falls, at 14 ns
    assert measure.crossing(time, level, -0.5) == pytest.approx(10e-9, abs=1e-11)
    assert measure.crossing(time, level, 0.5) == pytest.approx(20.5e-9)
    assert measure.crossing(time, level, 1.5) == pytest.approx(220e-9, abs=1e-11)
    assert level[-1] == 2


def test_each_step_starts_from_its_own_operating_point(dac8s, conditions):
    text, _, _ = _deck(dac8s, conditions)
    control = text.split(".control\n", 1)[1]
    runs = control.split("* half scale, then the major carry", 1)[1].splitlines()[1:]
    assert runs == ["alterparam start=0", "alterparam stop=128", "reset", "run", "wrdata half.txt v(iout) v(mark)",
                    "alterparam start=127", "reset", "run", "wrdata carry.txt v(iout) v(mark)", ".endc", ".end"]
    assert re.search(r"^\.tran 0\.1n \{[^}]*\} 0 0\.2n$", text, re.M)
    assert "uic" not in text.lower() and text.count("\nrun\n") == 2
    # the operating points of levels.txt are taken at the same codes with every source at its value at t = 0
    for code in (0, 255, 127, 128):
        assert f"alterparam start={code}\nalterparam stop={code}\nreset\nop\nlet code_{code} = v(iout)" in control
    for name in ("rload", "cload", "tsettle"):
        assert re.search(rf"^[^*.].*\{{[^}}]*\b{name}\b", text, re.M), name


# the summed transfer

def test_summed_transfer_by_hand():
    # unary cells of 4.1, 3.9 and 4.2 units, binary bits of 1.02 and 1.97 units, 0.3 units off
    unary = np.array([0.3, 4.4, 8.3, 12.5]) * UNIT
    binary = np.array([0.3, 1.32, 2.27, 3.29]) * UNIT
    current = measure.summed(unary, binary)
    assert len(current) == 16
    assert current[0] == pytest.approx(0.3 * UNIT)
    assert current[6] == pytest.approx((4.4 + 1.97) * UNIT)
    assert current[13] == pytest.approx((12.5 + 1.02) * UNIT)
    assert current[15] == pytest.approx((12.5 + 2.99) * UNIT)


@pytest.mark.parametrize("unary, code, dnl", [
    # LSB 15.1/15; the steps into codes 8 and 12 are 1.6 and 0.5 units, or 0.5 and 1.6
    ([0, 4, 8.6, 12.1], 8, 1.6 * 15 / 15.1 - 1),
    ([0, 4, 7.5, 12.1], 12, 1.6 * 15 / 15.1 - 1),
])
def test_summed_transfer_worst_step_in_both_orders(unary, code, dnl):
    found = measure.figures(measure.summed(np.array(unary) * UNIT, np.arange(4) * UNIT))
    assert found["dnl_code"] == code
    assert found["dnl_lsb"] == pytest.approx(dnl)


@pytest.mark.parametrize("unary, binary, message", [
    (64, 3, "3 states, which is not 2\\^b"),
    (64, 1, "1 states, which is not 2\\^b"),
    (2, 4, "2 unary by 4 binary states are not 2\\^N codes"),
    (128, 4, "128 unary by 4 binary states are not 2\\^N codes"),
    (63, 4, "63 unary by 4 binary states are not 2\\^N codes"),
])
def test_summed_counts_past_each_limit_fail(unary, binary, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.summed(np.arange(unary) * 4 * UNIT, np.arange(binary) * UNIT)


def test_summed_counts_at_each_limit_pass():
    assert len(measure.summed(np.arange(4) * 4 * UNIT, np.arange(4) * UNIT)) == 16
    assert len(measure.summed(np.arange(64) * 4 * UNIT, np.arange(4) * UNIT)) == 256


def _sweep(path, current, step=1.0):
    path.write_text("".join(f" {index * step:.8e}  {value:.10e}\n" for index, value in enumerate(current)))


def _post(folder, *arguments):
    result = subprocess.run([sys.executable, "-m", "necma.measure", *arguments], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return result, dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def _stuck_cell(folder):
    # unary cell 32 never switches on, as under decoder_stuck
    unary = np.array([4 * state - (4 if state >= 32 else 0) for state in range(64)], dtype=float) * UNIT
    _sweep(folder / "unary.txt", unary)
    _sweep(folder / "binary.txt", np.arange(4) * UNIT)


LINEARITY = ("linearity", "unary.txt", "--binary", "binary.txt", "--dnl-limit", "0.5", "--inl-limit", "0.5")


def test_post_script_sums_the_sweeps(tmp_path):
    _stuck_cell(tmp_path)
    for design_arguments in ([], ["--design", str(ROOT / "designs" / "dac8s.toml")]):
        result, printed = _post(tmp_path, *LINEARITY, *design_arguments)
        assert result.returncode == 0, result.stderr
        # I(c) = c, less 4 from code 128: LSB 251/255, DNL(128) = -3 x 255/251 - 1
        assert float(printed["dnl_lsb"]) == pytest.approx(3 * 255 / 251 + 1, rel=1e-5)
        assert printed["dnl_pass"] == "0"
        assert "worst DNL at code 128" in result.stdout
    dnl, _ = measure.read_codes(tmp_path / "codes.csv")
    assert len(dnl) == 255


@pytest.mark.parametrize("name, text, message", [
    ("binary.txt", None, "binary sweep .* not found"),
    ("unary.txt", None, "unary sweep .* not found"),
    ("binary.txt", "", "binary sweep .* is empty"),
    ("binary.txt", " 0 0\n 1 1e-6\n 2 x\n 3 3e-6\n", "unparsed line"),
    ("binary.txt", " 0 0\n 1 1e-6\n 2 nan\n 3 3e-6\n", "not finite"),
    ("binary.txt", " 0 0\n 2 1e-6\n 1 2e-6\n 3 3e-6\n", "row 1 is code 2"),
    ("unary.txt", "".join(f" {state} {4e-6 * state}\n" for state in range(63)), "holds 63 states, expected 64"),
])
def test_missing_or_garbled_sweeps_fail(tmp_path, name, text, message):
    _stuck_cell(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    result, printed = _post(tmp_path, *LINEARITY, "--design", str(ROOT / "designs" / "dac8s.toml"))
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert printed == {}


def test_transfer_sums_the_sweeps_as_the_linearity_bench_does(tmp_path):
    _stuck_cell(tmp_path)
    result, printed = _post(tmp_path, "transfer", "unary.txt", "--binary", "binary.txt", "--design",
                            str(ROOT / "designs" / "dac8s.toml"))
    assert result.returncode == 0, result.stderr
    assert float(printed["dnl_lsb"]) == pytest.approx(3 * 255 / 251 + 1, rel=1e-5)
    assert float(printed["fs_ua"]) == pytest.approx(251.0, rel=1e-9)
    assert "unit_sigma_pct" not in printed


# spread of the unit sources from the unary cells' steps

def test_unit_sigma_by_hand():
    # cells of 3.96, 4.00 and 4.04 units: a spread of 1% over three cells of four units is 2% of one unit
    current = np.repeat([0.0, 3.96, 7.96, 12.0], 4) * UNIT
    assert measure.unit_sigma_pct(current, 2) == pytest.approx(2.0, abs=1e-9)


def test_unit_sigma_of_equal_cells_is_zero():
    assert measure.unit_sigma_pct(np.arange(256) * UNIT, 2) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("current, binary_bits, message", [
    (np.arange(8) * UNIT, 2, "do not hold three or more unary cells"),
    (np.arange(255) * UNIT, 2, "do not hold three or more unary cells"),
    (np.arange(256) * UNIT, 0, "do not hold three or more unary cells"),
    (-np.arange(256) * UNIT, 2, "mean current"),
])
def test_unit_sigma_of_too_few_or_falling_cells_fails(current, binary_bits, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.unit_sigma_pct(current, binary_bits)


def test_unit_sigma_row_is_the_record_limit(dac8s):
    configuration = tomllib.loads((ROOT / "signoff" / "dac8s.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    record = tomllib.loads((ROOT / "designs" / "dac8s.toml").read_text())
    assert rows["unit_sigma_short"]["max"] == record["prediction"]["sigma_limit_pct"]
    assert rows["unit_sigma_short"]["figure"] == "linearity_short.unit_sigma_pct"


def test_linearity_prints_the_unit_sigma_of_the_sample(tmp_path):
    rng = np.random.default_rng(3)
    cells = 4 * (1 + 0.01 * rng.standard_normal(63))
    _sweep(tmp_path / "unary.txt", np.concatenate([[0.0], np.cumsum(cells)]) * UNIT)
    _sweep(tmp_path / "binary.txt", np.arange(4) * UNIT)
    result, printed = _post(tmp_path, *LINEARITY, "--design", str(ROOT / "designs" / "dac8s.toml"))
    assert result.returncode == 0, result.stderr
    assert float(printed["unit_sigma_pct"]) == pytest.approx(200 * np.std(cells, ddof=1) / np.mean(cells), rel=1e-5)


# the clocked step runs

LSB = 3.7e-3
TAU = 3.7e-9
RELEASE = 20e-9
EDGE = RELEASE + 0.5e-9
TIME = np.linspace(0, 230e-9, 23001)
DESIGN = ("--design", str(ROOT / "designs" / "dac8s.toml"))
STEP = ("step", "--rload", "3.7k", "--cload", "1p", *DESIGN)


def _mark(time):
    points = [(0, -1), (RELEASE - 10e-9, -1), (RELEASE - 9.99e-9, 0), (RELEASE, 0), (RELEASE + 1e-9, 1),
              (RELEASE + 200e-9, 1), (RELEASE + 200.01e-9, 2)]
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def _pole(start, final, tau=TAU):
    return np.where(TIME < EDGE, start, final + (start - final) * np.exp(-np.clip(TIME - EDGE, 0, None) / tau))


def _write_wave(path, output, mark=None):
    mark = _mark(TIME) if mark is None else mark
    path.write_text("".join(f" {t:.9e} {v:.9e} {t:.9e} {m:.9e}\n" for t, v, m in zip(TIME, output, mark)))


def _step_folder(folder, half=None, carry=None):
    """A run folder of both steps, each a single pole of TAU unless given."""
    (folder / "levels.txt").write_text("".join(f"code_{code} = {code * LSB:.9e}\n" for code in (0, 255, 127, 128)))
    _write_wave(folder / "half.txt", _pole(0.0, 128 * LSB) if half is None else half)
    _write_wave(folder / "carry.txt", _pole(127 * LSB, 128 * LSB) if carry is None else carry)
    return folder


def _residual(size_lsb):
    # what is left of an earlier step, decaying over a microsecond as the bias net does
    return size_lsb * LSB * np.exp(-TIME / 1e-6)


def test_step_figures_by_hand(tmp_path):
    # the carry settles with 10 ns against the reference's 3.7 ns, so |v - r| is 1 LSB times
    # exp(-t / 10 ns) - exp(-t / 3.7 ns), whose area is 10 - 3.7 = 6.3 LSB ns and whose peak, at
    # t = ln(10 / 3.7) / (1 / 3.7 - 1 / 10) = 5.839 ns, is 0.5577 - 0.2064 = 0.3513 LSB
    folder = _step_folder(tmp_path, carry=_pole(127 * LSB, 128 * LSB, tau=10e-9))
    found = measure.step_figures(folder, "3.7k", "1p", 8, clocked=True)
    # a single pole settles 128 LSB to half an LSB in tau ln(256), and 1 LSB in tau ln(2)
    assert found["half_settle_ns"] == pytest.approx(3.7 * math.log(256), rel=2e-3)
    assert found["carry_settle_ns"] == pytest.approx(10 * math.log(2), rel=2e-3)
    assert found["half_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["carry_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["glitch_lsb_ns"] == pytest.approx(6.3, rel=1e-3)
    assert found["glitch_peak_lsb"] == pytest.approx(0.3513, rel=1e-3)
    assert found["lsb_mv"] == pytest.approx(3.7) and found["tau_ns"] == pytest.approx(3.7)
    assert found["settled"]


def test_single_pole_steps_have_no_glitch(tmp_path):
    found = measure.step_figures(_step_folder(tmp_path), "3.7k", "1p", 8, clocked=True)
    assert found["glitch_lsb_ns"] == pytest.approx(0.0, abs=1e-5)
    assert found["glitch_peak_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["half", "carry"])
def test_residual_of_an_earlier_step_fails(tmp_path, name):
    # 0.3 LSB left of an earlier step, decaying over a microsecond, would read as 0.24 LSB of error
    # at tsettle if it were measured
    waves = {"half": _pole(0.0, 128 * LSB) + _residual(0.3), "carry": _pole(127 * LSB, 128 * LSB) + _residual(0.3)}
    folder = _step_folder(tmp_path, **{name: waves[name]})
    step = "half-scale step from code 0" if name == "half" else "major carry from code 127"
    with pytest.raises(measure.MeasureError, match=rf"the {step} \({name}.txt\) starts 0.3 LSB off"):
        measure.step_figures(folder, "3.7k", "1p", 8, clocked=True)
    result, printed = _post(folder, *STEP)
    assert result.returncode == 1
    assert re.search(rf"the {step} .* starts 0.3 LSB off the operating point of its first code", result.stderr)
    assert printed == {}


def test_residual_is_found_without_the_design(tmp_path):
    # the mark's stretch at -1 marks a clocked run
    folder = _step_folder(tmp_path, carry=_pole(127 * LSB, 128 * LSB) - _residual(0.05))
    with pytest.raises(measure.MeasureError, match="major carry from code 127 .* starts 0.05 LSB off"):
        measure.step_figures(folder, "3.7k", "1p")
    result, _ = _post(folder, "step", "--rload", "3.7k", "--cload", "1p")
    assert result.returncode == 1 and "starts 0.05 LSB off" in result.stderr


@pytest.mark.parametrize("offset_lsb, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_start_at_the_band(tmp_path, offset_lsb, passes):
    # a level offset over the stretch ahead of the window, gone by the time it opens
    carry = _pole(127 * LSB, 128 * LSB) + np.where(TIME < RELEASE - 10e-9, offset_lsb * LSB, 0.0)
    folder = _step_folder(tmp_path, carry=carry)
    if passes:
        assert measure.step_figures(folder, "3.7k", "1p", 8, clocked=True)["carry_error_lsb"] < 1e-6
    else:
        with pytest.raises(measure.MeasureError, match="starts 0.0011 LSB off .* more than 0.001 LSB"):
            measure.step_figures(folder, "3.7k", "1p", 8, clocked=True)


def _triangle(start, height):
    return np.interp(TIME, [start, start + 1e-9, start + 2e-9], [0, height, 0], left=0, right=0)


@pytest.mark.parametrize("dip_first", [True, False])
def test_glitch_of_the_major_carry_in_both_orders(tmp_path, dip_first):
    # a dip of 2 LSB and a peak of 1 LSB, each 2 ns wide, after the release; a peak of 5 LSB
    # in the half-scale step, which the carry's figure must leave out
    heights = (-2 * LSB, LSB) if dip_first else (LSB, -2 * LSB)
    carry = _pole(127 * LSB, 128 * LSB) + _triangle(EDGE, heights[0]) + _triangle(EDGE + 3e-9, heights[1])
    half = _pole(0.0, 128 * LSB) + _triangle(RELEASE + 2e-9, 5 * LSB)
    found = measure.step_figures(_step_folder(tmp_path, half, carry), "3.7k", "1p", 8, clocked=True)
    # 2 LSB x 2 ns / 2 + 1 LSB x 2 ns / 2
    assert found["glitch_lsb_ns"] == pytest.approx(3.0, rel=1e-3)
    assert found["glitch_peak_lsb"] == pytest.approx(2.0, rel=1e-3)


def test_glitch_before_the_release_counts(tmp_path):
    # feedthrough of 1 LSB for 2 ns while CLK is low ahead of the release
    carry = _pole(127 * LSB, 128 * LSB) + _triangle(RELEASE - 5e-9, -LSB)
    found = measure.step_figures(_step_folder(tmp_path, carry=carry), "3.7k", "1p", 8, clocked=True)
    assert found["glitch_lsb_ns"] == pytest.approx(1.0, rel=1e-3)
    assert found["glitch_peak_lsb"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("name", ["half", "carry"])
@pytest.mark.parametrize("error_lsb, passes", [(0.49, True), (0.51, False)])
def test_settling_error_at_the_window(tmp_path, name, error_lsb, passes):
    # a slow pole chosen so that the error at tsettle, 199.5 ns after the middle of the release, is error_lsb
    size = 128 if name == "half" else 1
    tau = 199.5e-9 / math.log(size / error_lsb)
    waves = {"half": _pole(0.0, 128 * LSB, tau), "carry": _pole(127 * LSB, 128 * LSB, tau)}
    found = measure.step_figures(_step_folder(tmp_path, **{name: waves[name]}), "3.7k", "1p", 8, clocked=True)
    assert found[f"{name}_error_lsb"] == pytest.approx(error_lsb, rel=1e-3)
    assert (found[f"{name}_error_lsb"] <= 0.5) is passes
    assert found[f"{name}_settle_ns"] == pytest.approx(tau * math.log(2 * size) * 1e9, rel=2e-3)
    other = "carry" if name == "half" else "half"
    assert found[f"{other}_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_post_script_prints_every_figure_the_rows_read(tmp_path):
    _step_folder(tmp_path)
    result, printed = _post(tmp_path, *STEP)
    assert result.returncode == 0, result.stderr
    assert sorted(printed) == ["carry_error_lsb", "carry_settle_ns", "glitch_lsb_ns", "glitch_peak_lsb",
                               "half_error_lsb", "half_settle_ns"]
    assert float(printed["half_settle_ns"]) == pytest.approx(3.7 * math.log(256), rel=2e-3)
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    read = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("step.")}
    assert read == {"half_error_lsb", "carry_error_lsb", "glitch_lsb_ns"}
    assert read <= set(printed)
    configuration = tomllib.loads((ROOT / "signoff" / "dac8s.toml").read_text())
    bench = next(bench for bench in configuration["bench"] if bench["name"] == "step")
    assert bench["post"].split()[1:5] == ["-m", "necma.measure", "step", "--design"]


@pytest.mark.parametrize("change, message", [
    ("missing half", "waveform .*half.txt not found"),
    ("missing carry", "waveform .*carry.txt not found"),
    ("garbled", "carry.txt:23002: unparsed line"),
    ("fields", "carry.txt:1: expected time, output, time and mark"),
    ("not finite", "half.txt:23002: value is not finite"),
    ("short", "the mark never rises through -0.5"),
    ("before tsettle", "the mark never rises through 1.5"),
    ("no stretch", "half-scale step from code 0 \\(half.txt\\) has no stretch marked -1"),
    ("levels", "lacks code 128"),
    ("data file", "takes no data file"),
])
def test_missing_or_garbled_step_output_fails(tmp_path, change, message):
    _step_folder(tmp_path)
    arguments = STEP
    if change.startswith("missing"):
        (tmp_path / f"{change.split()[1]}.txt").unlink()
    elif change == "garbled":
        with (tmp_path / "carry.txt").open("a") as stream:
            stream.write(" 2.3e-07 0.47 2.3e-07 six\n")
    elif change == "fields":
        (tmp_path / "carry.txt").write_text(" 0 0.47 0\n" * 5)
    elif change == "not finite":
        with (tmp_path / "half.txt").open("a") as stream:
            stream.write(" 2.3e-07 nan 2.3e-07 2\n")
    elif change in ("short", "before tsettle"):
        # a carry run cut before its window opens, or before its tsettle
        end = RELEASE - 12e-9 if change == "short" else RELEASE + 100e-9
        lines = (tmp_path / "carry.txt").read_text().splitlines()
        (tmp_path / "carry.txt").write_text("\n".join(line for line, kept in zip(lines, TIME < end) if kept) + "\n")
    elif change == "no stretch":
        # a waveform of the unclocked deck, whose mark starts at 0
        _write_wave(tmp_path / "half.txt", _pole(0.0, 128 * LSB), np.clip(_mark(TIME), 0, None))
    elif change == "levels":
        (tmp_path / "levels.txt").write_text("code_0 = 0\ncode_255 = 0.94\ncode_127 = 0.47\n")
    else:
        arguments = ("step", "steps.txt", *STEP[1:])
    result, printed = _post(tmp_path, *arguments)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert printed == {}


# compliance on the schematic, whose sources sit inside the cluster cells

def test_compliance_finds_256_sources_in_the_schematic(tmp_path, dac8s):
    path = segmented.write_block(dac8s, tmp_path)
    ports, devices = compliance.read_netlist(path, "dac8s")
    assert ports == segmented.top_ports(dac8s)
    found = compliance.check_count(compliance.current_sources(devices), 256)
    names = {device.name for device in found}
    assert "XC1.XU0.XM1" in names and "XUref_0.XM1" in names and "XUb1_1.XM1" in names
    cell = next(device for device in found if device.name == "XC32.XU3.XM1")
    assert cell.other() == "X32"
    assert compliance.probe(cell) == "@m.xdut.xc32.xu3.xm1.msky130_fd_pr__pfet_01v8"


def test_compliance_names_inner_nets_by_their_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join([
        ".subckt leaf VDD IBIAS X", f"XM1 n IBIAS VDD VDD {compliance.PFET} w=1 l=5",
        f"XM2 X VSS n VDD {compliance.PFET} w=1 l=5", ".ends",
        ".subckt blk VDD VSS IBIAS IOUT", "XA VDD IBIAS IOUT leaf", ".ends", ""]))
    ports, devices = compliance.read_netlist(path, "blk")
    found = compliance.current_sources(devices)
    assert [device.name for device in found] == ["XA.XM1"]
    assert compliance.node(found[0].other()) == "v(xdut.xa.n)"


@pytest.mark.parametrize("text, message", [
    (".subckt leaf A B\nXL A B leaf\n.ends\n.subckt blk VDD IBIAS\nXA VDD IBIAS leaf\n.ends\n", "places itself"),
    (".subckt leaf A B C\n.ends\n.subckt blk VDD IBIAS\nXA VDD IBIAS leaf\n.ends\n", "with 2 nets for its 3 ports"),
])
def test_garbled_hierarchy_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(compliance.ComplianceError, match=message):
        compliance.read_netlist(path, "blk")


# the summed sweeps against every code, on the schematic

SEED = 7


@pytest.mark.parametrize("corner, mismatch", [("tt", True), ("ss_hot", False)])
def test_summed_sweeps_equal_the_full_sweep(tmp_path, dac8s, conditions, corner, mismatch):
    found = {corner.name: corner for corner in spice.corners(LIMITS)}[corner]
    setting = spice.setting()
    schematic = segmented.write_block(dac8s, tmp_path / "spice")
    head = [f"* {corner}", spice.model_line(found.process, mismatch=mismatch), f".option seed={SEED}",
            f".temp {found.temp:g}", f".param vdd={found.vdd:g}", setting.option_line(), f".include {schematic}"]
    full = benches._sweep(dac8s, "transfer at vout, every code", "transfer.txt", conditions, None)
    jobs = []
    for name, lines, outputs in (("summed", benches.transfer(dac8s, conditions), ("unary.txt", "binary.txt")),
                                 ("full", full, ("transfer.txt",))):
        deck = "\n".join([lines[0]] + head + [line for line in lines[1:] if line != ".param vout=0.75"])
        jobs.append((deck.replace(".param vdd=", ".param vout=0.3\n.param vdd=", 1), tmp_path / name, outputs))
    spice.run_many(jobs, workers=min(2, spice.cores()), init=setting.init)

    summed = measure.read_segments(tmp_path / "summed" / "unary.txt", tmp_path / "summed" / "binary.txt", dac8s)
    swept = measure.read_transfer(tmp_path / "full" / "transfer.txt", 256)
    lsb = (swept[-1] - swept[0]) / 255
    if mismatch:
        assert measure.figures(swept)["inl_lsb"] > 0.02
    assert np.max(np.abs(summed - swept)) / lsb < 1e-5


# the fault decoder_stuck

def test_fault_patch_holds_the_gate_of_cell_32_off(tmp_path, dac8s):
    patched_copy(tmp_path, "decoder_stuck.patch")
    program = ("from necma import segmented\n"
               "print(' '.join(','.join(segmented.slot_inputs(cell)) for cell in range(1, 64)))\n")
    found = subprocess.run([sys.executable, "-c", program], cwd=tmp_path, capture_output=True, text=True,
                           env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert found.returncode == 0, found.stderr
    patched = [tuple(lines.split(",")) for lines in found.stdout.split()]
    assert patched[31] == ("VSS", "VDD", "VSS")
    assert patched[:31] + patched[32:] == [segmented.slot_inputs(cell) for cell in range(1, 64) if cell != 32]
