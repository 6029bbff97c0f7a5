import importlib.util
import shutil

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "studies" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)

CASE = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def run(tmp_path, monkeypatch):
    for name in ("limits.toml", "crossings.toml"):
        shutil.copyfile(CASE / name, tmp_path / name)
    (tmp_path / "run" / "spec").mkdir(parents=True)
    shutil.copyfile(CASE / "values.csv", tmp_path / "run" / "spec" / "values.csv")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "run"


def _edit(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def _table(run, capsys):
    code = crossings_table.main(str(run), "crossings.toml")
    return code, capsys.readouterr().out


def _cells(out, row):
    lines = out.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 4]]


def test_worst_of_each_row_at_the_crossing_corners_alone(run, capsys):
    code, out = _table(run, capsys)
    assert code == 0
    assert "     - ss_cold\n     - ff_hot" in out
    # nearest either bound, the greatest and the least, with the worst value first at one corner and last at the other
    assert _cells(out, "full_scale") == ["60.0 to 68.0 uA", "67.5", "60.5"]
    assert _cells(out, "dnl") == ["at most 0.5 LSB", "0.4", "0.3"]
    assert _cells(out, "saturation") == ["at least 100.0 mV", "120", "110"]
    assert "dnl_mc" not in out and "0.9" not in out
    assert "Every binding row is met at every crossing corner." in out
    assert "Stretch rows missed: glitch at ff_hot." in out


@pytest.mark.parametrize("old, new, miss", [
    ("dnl,ff_hot vout=0.3,0.3,", "dnl,ff_hot vout=0.3,0.5001,", "dnl at ff_hot"),
    ("saturation,ss_cold vout=0.3,120,", "saturation,ss_cold vout=0.3,99.9,", "saturation at ss_cold"),
    ("full_scale,ss_cold vout=1.2,67.5,", "full_scale,ss_cold vout=1.2,68.01,", "full_scale at ss_cold"),
    ("full_scale,ff_hot vout=1.2,60.5,", "full_scale,ff_hot vout=1.2,59.99,", "full_scale at ff_hot"),
])
def test_a_figure_just_past_its_limit_is_missed(run, capsys, old, new, miss):
    _edit(run, old, new)
    code, out = _table(run, capsys)
    assert code == 0
    assert f"Missed: {miss}." in out
    assert "Every binding row" not in out


def test_a_figure_at_its_limit_is_met(run, capsys):
    _edit(run, "dnl,ff_hot vout=0.3,0.3,", "dnl,ff_hot vout=0.3,0.5,")
    code, out = _table(run, capsys)
    assert code == 0 and "Every binding row is met" in out


def test_a_row_without_a_figure_at_a_crossing_corner_is_undecided(run, capsys):
    _edit(run, "glitch,ff_hot vout=1.2,6.0,LSB ns,layout\n", "")
    code, out = _table(run, capsys)
    assert code == 1
    assert "No value: glitch at ff_hot." in out
    assert "Every" not in out


def test_a_garbled_figure_fails(run, capsys):
    _edit(run, "dnl,ss_cold vout=1.2,0.4,", "dnl,ss_cold vout=1.2,0.4x,")
    with pytest.raises(ValueError):
        _table(run, capsys)


def test_a_run_without_values_fails(run, capsys):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        _table(run, capsys)


def test_a_run_without_the_crossing_corners_fails(run, capsys):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "ss_cold" not in line and "ff_hot" not in line))
    with pytest.raises(SystemExit, match="no figure at the crossing corners"):
        _table(run, capsys)
