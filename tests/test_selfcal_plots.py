import pytest

from conftest import ROOT
from necma import design, measure, plots
from test_dac8s_selfcal import _readings, _write


@pytest.fixture(scope="module")
def dac8s():
    return design.load(ROOT / "designs" / "dac8s.toml")


def _sample(runs, number, values):
    folder = runs / f"tt_rload_3.7k_vout_0.75_sample_{number}"
    folder.mkdir(parents=True)
    _write(folder / "readings.txt", values)


def test_each_cell_at_its_place(dac8s):
    cells = ["b0", "b1"] + [f"u{cell}" for cell in range(1, 64)]
    values = [-0.3, 0.2] + [float(cell) for cell in range(1, 64)]
    grid = plots.cell_grid(cells, values, dac8s.order)
    for row, line in enumerate(dac8s.order):
        for column, number in enumerate(line):
            assert grid[row][column] == (-0.3 if number == 64 else float(number))


@pytest.mark.parametrize("binary", [(-0.3, 0.2), (0.2, -0.3)])
def test_binary_place_holds_the_larger_bit_in_both_orders(dac8s, binary):
    cells = ["b0", "b1"] + [f"u{cell}" for cell in range(1, 64)]
    grid = plots.cell_grid(cells, list(binary) + [0.0] * 63, dac8s.order)
    assert [value for line in grid for value in line if value != 0.0] == [-0.3]


@pytest.mark.parametrize("first, second", [("u12", "u50"), ("u50", "u12")])
def test_worst_cell_over_samples(tmp_path, dac8s, first, second):
    runs = tmp_path / "selfcal"
    clean = _readings()
    _sample(runs, 1, clean)
    for number, (cell, gap) in enumerate(((first, 0.02), (second, 0.01)), start=2):
        values = dict(clean)
        lsb = measure.selfcal_figures(values, 8, 6)["lsb_a"]
        values[f"first_iout_{cell}"] += 2 * gap * lsb
        _sample(runs, number, values)
    cells, found = plots.selfcal_cells(runs, dac8s)
    rows = plots.worst_cells(cells, found, count=2)
    assert [row[0] for row in rows] == [first, second]
    assert rows[0][1].endswith("_sample_2")
    assert rows[0][4] == pytest.approx(0.02, rel=1e-3)


def test_map_is_drawn(tmp_path, dac8s):
    runs = tmp_path / "selfcal"
    _sample(runs, 1, _readings())
    path, rows = plots.draw_selfcal(runs, dac8s, tmp_path / "plots")
    assert path.stat().st_size > 10000
    assert len(rows) == 8


def test_missing_runs_fail(tmp_path, dac8s):
    with pytest.raises(measure.MeasureError, match="not found"):
        plots.selfcal_cells(tmp_path / "none", dac8s)
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError, match="no sample folders"):
        plots.selfcal_cells(tmp_path / "empty", dac8s)


def test_short_sample_fails(tmp_path, dac8s):
    values = _readings()
    del values["direct_u7"]
    _sample(tmp_path / "selfcal", 1, values)
    with pytest.raises(measure.MeasureError, match="lack direct_u7"):
        plots.selfcal_cells(tmp_path / "selfcal", dac8s)
