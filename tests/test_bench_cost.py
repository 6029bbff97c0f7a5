import importlib.util

import pytest

from conftest import ROOT
from necma import spice

SPEC = importlib.util.spec_from_file_location("bench_cost", ROOT / "studies" / "bench_cost.py")
bench_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_cost)


def _write(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_signoff_own_start_up_drops_the_project_lines():
    setting = spice.Setting(("set ngbehavior=spe",), "klu")
    init, deck = bench_cost._signoff_own(setting, "set num_threads=1\nset ngbehavior=hsa\nset ngbehavior=spe\n",
                                         "* run\n.option seed=1 klu\n.temp 27\n")
    assert init == "set num_threads=1\nset ngbehavior=hsa\n"
    assert deck == "* run\n.option seed=1\n.temp 27\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_difference_in_both_orders(tmp_path, order):
    rows = [[[0, 1e-6, 2e-6], [1, 2e-6, 4e-6]], [[0, 1e-6 + 3e-13, 2e-6], [1, 2e-6, 4e-6 - 5e-13]]]
    first = _write(tmp_path / "a.txt", rows[order[0]])
    second = _write(tmp_path / "b.txt", rows[order[1]])
    assert bench_cost.difference(first, second) == pytest.approx(5e-13, rel=1e-6)


def test_different_points_are_not_compared(tmp_path):
    first = _write(tmp_path / "a.txt", [[0, 1e-6], [1e-9, 2e-6]])
    second = _write(tmp_path / "b.txt", [[0, 1e-6], [2e-9, 2e-6]])
    assert bench_cost.difference(first, second) is None


@pytest.mark.parametrize("text, message", [("", "is empty"), (" 0 1e-6\n 1 x\n", "unparsed line")])
def test_garbled_or_empty_data_fails(tmp_path, text, message):
    garbled = tmp_path / "a.txt"
    garbled.write_text(text)
    good = _write(tmp_path / "b.txt", [[0, 1e-6]])
    with pytest.raises(SystemExit, match=message):
        bench_cost.difference(garbled, good)


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with pytest.raises(SystemExit, match="run.sp not found"):
        bench_cost.main([str(tmp_path), "spec/transfer/tt_vout_1.2"])
