import json
import tomllib

import numpy as np
import pytest

from necma import design, grid, order, paper_values

from conftest import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "magic_square_values.json"


@pytest.fixture(scope="module")
def values():
    return order.load_values(FIXTURE)


@pytest.fixture(scope="module")
def study():
    return order.run(FIXTURE)


def _copy(tmp_path, change):
    data = json.loads(FIXTURE.read_text(encoding="utf-8"))
    change(data)
    path = tmp_path / "values.json"
    path.write_text(json.dumps(data, ensure_ascii=False), encoding="utf-8")
    return path


# models and INL

def test_regular_two_by_two_by_hand():
    # cells 1 2 / 3 4; along a row the errors are -1 +1 / -1 +1, so the sums run 0 -1 0 -1 0
    grid = order.regular(2)
    errors = order.linear_errors(2, 0)
    assert errors.tolist() == [[-1.0, 1.0], [-1.0, 1.0]]
    assert order.inl(grid, errors).tolist() == [0.0, -1.0, 0.0, -1.0, 0.0]

    # up the columns the top row is +1, so the sums climb to 2 after it
    assert order.inl(grid, order.linear_errors(2, 90)).tolist() == pytest.approx([0, 1, 2, 1, 0])


def test_models_are_normalised():
    for angle in (0, 30, 45, 90, 135):
        errors = order.linear_errors(8, angle)
        assert errors.mean() == pytest.approx(0, abs=1e-12)
        assert np.abs(errors).max() == pytest.approx(1)
    quadratic = order.quadratic_errors(8)
    assert quadratic.mean() == pytest.approx(0, abs=1e-12)
    assert np.abs(quadratic).max() == pytest.approx(1)
    # the corners carry the largest error and the four centre cells the least
    assert quadratic[0, 0] == pytest.approx(1)
    assert quadratic[3, 3] == quadratic.min()


def test_linear_gradient_direction():
    # angle 0 rises along a row, angle 90 from the last row to the first
    along = order.linear_errors(8, 0)
    assert along[0, 7] > along[0, 0]
    up = order.linear_errors(8, 90)
    assert up[0, 0] > up[7, 0]
    # a half turn reverses the gradient, so the sweep stops at 180 degrees
    assert np.allclose(order.linear_errors(8, 200), -order.linear_errors(8, 20))


def test_inl_matches_the_endpoint_formula():
    # currents I (1 + d e) in LSB of the endpoint line are d times the model's INL
    grid = order.random_walk(8, 5)
    errors = order.combined_errors(8, 35, 1.0, 0.5)
    amplitude = 0.02
    currents = (1 + amplitude * errors).ravel()[order.sequence(grid)]
    assert order.endpoint_inl(currents) == pytest.approx(amplitude * order.inl(grid, errors), abs=1e-12)


def test_endpoint_inl_refuses_a_dead_row():
    with pytest.raises(order.OrderError, match="no current"):
        order.endpoint_inl([0.0, 0.0, 0.0])
    with pytest.raises(order.OrderError, match="at least two"):
        order.endpoint_inl([1.0])


@pytest.mark.parametrize("place", [0, -1])
def test_worst_angle_first_and_last(place):
    values = [0.5] * len(order.ANGLES)
    values[place] = 0.9
    values[len(values) // 2] = 0.8
    assert order.worst_angle(order.ANGLES, values) == (order.ANGLES[place], 0.9)


def test_worst_angle_takes_the_first_of_a_tie_and_checks_lengths():
    assert order.worst_angle((0, 5, 10), (0.3, 0.7, 0.7)) == (5, 0.7)
    with pytest.raises(order.OrderError, match="3 angles against 2 values"):
        order.worst_angle((0, 5, 10), (0.3, 0.7))


# grids and squares

def test_check_grid_messages():
    with pytest.raises(grid.OrderError, match="3 is repeated, at row 1 column 2 and row 2 column 1"):
        grid.check_grid([[1, 3], [3, 4]])
    with pytest.raises(grid.OrderError, match="5 at row 2 column 2 is outside 1 to 4"):
        grid.check_grid([[1, 2], [3, 5]])
    with pytest.raises(grid.OrderError, match="not a square grid"):
        grid.check_grid([[1, 2, 3], [4, 5, 6]])
    with pytest.raises(grid.OrderError, match="not a whole number"):
        grid.check_grid([[1, 2], [3, None]])
    with pytest.raises(grid.OrderError, match="rows of unequal length"):
        grid.check_grid([[1, 2], [3]])


def test_study_and_record_share_one_grid_check():
    assert order.check_grid is grid.check_grid and order.OrderError is grid.OrderError
    with pytest.raises(design.DesignError, match="decode table: 3 is repeated"):
        design.check_order([[1, 3], [3, 4]], 2)


def test_paper_squares_are_magic(values):
    for name in ("concentric", "symmetric"):
        grid = values["grids"][name]
        assert grid.shape == (8, 8)
        assert sorted(grid.ravel().tolist()) == list(range(1, 65))
        assert set(grid.sum(axis=0)) == {order.MAGIC_SUM} == {260}
        assert set(grid.sum(axis=1)) == {260}
        assert np.trace(grid) == np.trace(grid[:, ::-1]) == 260


def test_concentric_square_keeps_its_sums_inside(values):
    grid = values["grids"]["concentric"]
    for ring, target in ((1, 195), (2, 130)):
        inner = grid[ring:8 - ring, ring:8 - ring]
        assert set(inner.sum(axis=0)) == set(inner.sum(axis=1)) == {target}
        assert np.trace(inner) == np.trace(inner[:, ::-1]) == target
    # the 2 x 2 centre cannot be a magic square and is not held to one
    centre = grid[3:5, 3:5]
    assert len(set(centre.sum(axis=0)) | set(centre.sum(axis=1))) > 1


def test_symmetric_square_is_not_concentric_but_symmetric(values):
    grid = values["grids"]["symmetric"]
    with pytest.raises(order.OrderError, match="with the outer 1 ring removed, row 1 of the 6 x 6 square sums to"):
        order.check_concentric(grid)
    assert set((grid + grid[::-1, ::-1]).ravel()) == {65}


def test_repeated_number_fails(tmp_path):
    def change(data):
        data["squares"]["concentric"]["rows"][0][0] = 5
    with pytest.raises(order.OrderError, match=r"concentric square \(figure 11, section 4.2\): 5 is repeated"):
        order.load_values(_copy(tmp_path, change))


def test_row_sum_fails(tmp_path):
    # a swap within a column keeps every number and every column sum
    def change(data):
        rows = data["squares"]["symmetric"]["rows"]
        rows[0][0], rows[1][0] = rows[1][0], rows[0][0]
    with pytest.raises(order.OrderError, match="symmetric square .*: row 1 sums to 315, not 260"):
        order.load_values(_copy(tmp_path, change))


def test_unreadable_cell_fails(tmp_path):
    def change(data):
        entry = data["squares"]["concentric"]
        entry["rows"][2][2] = None
        entry["readable"] = False
        entry["unreadable_cells"] = [{"row": 3, "column": 3, "printed": "2S"}]
    with pytest.raises(order.OrderError, match="unreadable cells"):
        order.load_values(_copy(tmp_path, change))


def test_missing_values_fail(tmp_path):
    with pytest.raises(order.OrderError, match="not found"):
        order.load_values(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(order.OrderError, match="not JSON"):
        order.load_values(tmp_path / "broken.json")
    with pytest.raises(order.OrderError, match="incomplete"):
        order.load_values(_copy(tmp_path, lambda data: data["scheme"].pop("b_turn")))

    def change(data):
        data["findings"]["linear_concentric_beats_symmetric"]["claim"]["model"] = "cubic"
    with pytest.raises(order.OrderError, match="finding linear_concentric_beats_symmetric has no claim"):
        order.load_values(_copy(tmp_path, change))


def test_garbled_cell_is_kept_unread():
    entry = paper_values.square(["1\t2", "3\t4O"], 2, "figure 0", "4.2")
    assert entry["readable"] is False
    assert entry["rows"] == [[1, 2], [3, None]]
    assert entry["unreadable_cells"] == [{"row": 2, "column": 2, "printed": "4O"}]
    with pytest.raises(paper_values.PaperValuesError, match="row 2 has 1 cells, expected 2"):
        paper_values.square(["1\t2", "3"], 2, "figure 0", "4.2")


def test_fixture_names_its_source(values):
    assert values["source"]["title"] == order.TITLE
    assert "Generated by necma.paper_values" in values["about"]
    assert values["paper_angles"] == (30, 60)
    assert values["scheme"]["placement"]["readable"] is False


def test_rotation_matches_the_paper(values):
    # figure 8 turns a 3 x 3 square 90 degrees to the left, as the four-square scheme turns B
    example = values["rotation_example"]
    assert np.array_equal(np.rot90(np.array(example["before"]["rows"]), 1), np.array(example["after"]["rows"]))
    assert values["turn"] == 1


def test_four_square_scheme(values):
    square = values["grids"]["concentric"]
    grid = order.four_square(square, ("A1", "B1", "B2", "A2"))
    assert sorted(grid.ravel().tolist()) == list(range(1, 257))
    # A1 at the top left takes steps 1, 5, 9 ..., B2 at the bottom left steps 4, 8, 12 ...
    assert np.array_equal(grid[:8, :8], 4 * (square - 1) + 1)
    assert np.array_equal(grid[8:, :8], 4 * (np.rot90(square) - 1) + 4)
    with pytest.raises(order.OrderError, match="does not hold"):
        order.four_square(square, ("A1", "A1", "B1", "B2"))


# search and study

def test_search_is_a_permutation_and_repeats():
    grid = order.search()
    assert grid.shape == (8, 8)
    assert sorted(grid.ravel().tolist()) == list(range(1, 65))
    assert np.array_equal(grid, order.search())


def test_own_order_no_worse_than_the_others(study):
    assert study.shortfalls == []
    own = study.sweeps["8 x 8"]["own"]
    for name, item in study.sweeps["8 x 8"].items():
        assert np.all(own.linear <= item.linear + order.TOLERANCE), name
        assert own.quadratic <= item.quadratic + order.TOLERANCE, name


def _sweep(name, linear, quadratic):
    return order.Sweep(name, np.zeros((1, 1)), np.array(linear, dtype=float), quadratic)


def test_shortfalls_name_the_best_other_in_both_orders():
    count = len(order.ANGLES)
    first = [1.0] * count
    second = [2.0] * count
    first[-1], second[-1] = 2.0, 0.5
    own = [1.0] * count
    own[-1] = 0.5 + 1e-6
    sweeps = {"first": _sweep("first", first, 3.0), "second": _sweep("second", second, 2.0),
              "own": _sweep("own", own, 2.0)}
    assert order.shortfalls(sweeps) == ["linear at 180 deg: 0.500 against 0.500 (second)"]

    own[-1] = 0.5
    sweeps["own"] = _sweep("own", own, 2.0 + 1e-6)
    assert order.shortfalls(sweeps) == ["quadratic: 2.000 against 2.000 (second)"]
    sweeps["first"] = _sweep("first", first, 1.5)
    assert order.shortfalls(sweeps) == ["quadratic: 2.000 against 1.500 (first)"]

    sweeps["own"] = _sweep("own", own, 1.5)
    assert order.shortfalls(sweeps) == []


def test_findings_cover_both_cases(study):
    keys = {(item.key, item.case) for item in study.findings}
    assert len(keys) == 2 * len(paper_values.FINDINGS)
    statuses = {(item.key, item.case): item.status for item in study.findings}
    assert statuses[("linear_concentric_beats_random_walk", "16 x 16")] == "agrees"
    assert statuses[("quadratic_symmetric_beats_concentric", "8 x 8")] == "agrees"
    assert statuses[("linear_concentric_beats_symmetric", "8 x 8")] == "disagrees"
    assert statuses[("linear_concentric_beats_symmetric", "16 x 16")] == \
        "disagrees at 16 of 24 placements, depends on the angle at 8"


def test_random_draws_that_beat_the_concentric_square(study):
    found = {(item.key, item.case): item for item in study.findings}
    small = found[("linear_concentric_beats_random_walk", "8 x 8")]
    large = found[("linear_concentric_beats_random_walk", "16 x 16")]
    assert small.draws == {"worst": 1.0, 30: 1.0, 60: 0.999}
    assert small.draws_every_angle == 0.985
    assert large.draws_every_angle == 0.999
    assert found[("quadratic_random_walk_beats_concentric", "8 x 8")].draws_every_angle is None
    assert "100.0%, 100.0%, 99.9%" in order.finding_table(study, (30, 60))


def test_concentric_square_lower_at_some_angles_at_eight_placements(study):
    found = {(item.key, item.case): item for item in study.findings}
    item = found[("linear_concentric_beats_symmetric", "16 x 16")]
    lower = [study.placement_names[index] for index, _ in item.partial]
    # those with the A squares in the left column or in the bottom row
    assert len(lower) == 8
    assert all({placement[0][0], placement[2][0]} == {"A"} or {placement[2][0], placement[3][0]} == {"A"}
               for placement in lower)
    assert ("A1", "B1", "B2", "A2") not in lower
    held = dict(item.partial)[study.placement_names.index(("A1", "B1", "A2", "B2"))]
    assert [(angle, round(first, 3), round(second, 3)) for angle, first, second in held] == \
        [(30, 1.7, 1.779), (35, 1.6, 1.718), (40, 1.6, 1.658)]
    assert {angle for _, held in item.partial for angle, _, _ in held} == {30, 35, 40, 50, 55, 60, 65}
    assert "placements at which it holds at some angles only" in order.report(study)


def test_symmetric_scheme_returns_to_zero_every_sixteen_steps(study):
    for sweeps in study.placements:
        for angle in order.ANGLES:
            errors = order.linear_errors(16, angle)
            assert np.allclose(order.inl(sweeps["symmetric"].grid, errors)[::16], 0, atol=1e-9)
    assert not np.allclose(order.inl(study.placements[0]["concentric"].grid, order.linear_errors(16, 30))[::16], 0)


def test_concentric_square_beats_the_drawn_walk_at_every_angle(study):
    for case in order.CASES:
        sweeps = study.sweeps[case]
        assert np.all(sweeps["concentric"].linear < sweeps["random walk"].linear - order.TOLERANCE), case


CLAIM = {"section": "6", "printed": "-"}


def _finding(model, better, worse, sweeps, spread_table=None, placement_sweeps=None):
    entry = dict(CLAIM, claim={"model": model, "better": better.replace(" ", "_"), "worse": worse.replace(" ", "_")})
    return order.judge("finding", entry, "16 x 16", sweeps, spread_table, (30, 60), placement_sweeps)


def _pair(better, worse):
    return {"concentric": _sweep("concentric", better, 1.0), "symmetric": _sweep("symmetric", worse, 1.0)}


@pytest.mark.parametrize("place", [0, -1])
def test_placement_that_ties_at_one_angle(place):
    count = len(order.ANGLES)
    lower, higher = [1.0] * count, [2.0] * count
    tied = list(lower)
    tied[place] = 2.0 - order.TOLERANCE / 2
    placements = [_pair(lower, higher), _pair(tied, higher)]
    item = _finding("linear", "concentric", "symmetric", _pair(lower, higher), placement_sweeps=placements)
    assert item.placements == (1, 1, 0)
    assert item.status == "agrees at 1 of 2 placements, depends on the angle at 1"
    assert [index for index, _ in item.partial] == [1]
    assert len(item.partial[0][1]) == len(order.ANGLES) - 1
    assert order.ANGLES[place] not in [angle for angle, _, _ in item.partial[0][1]]

    tied[place] = 2.0 - 2 * order.TOLERANCE
    placements[1] = _pair(tied, higher)
    item = _finding("linear", "concentric", "symmetric", _pair(lower, higher), placement_sweeps=placements)
    assert (item.placements, item.status) == ((2, 0, 0), "agrees")

    placements[1] = _pair(higher, lower)
    item = _finding("linear", "concentric", "symmetric", _pair(lower, higher), placement_sweeps=placements)
    assert (item.placements, item.status) == ((1, 0, 1), "depends on the placement")


@pytest.mark.parametrize("place", [0, -1])
def test_placement_lower_at_one_angle_of_a_finding_that_disagrees(place):
    count = len(order.ANGLES)
    lower, higher = [1.0] * count, [2.0] * count
    dip = list(higher)
    dip[place] = 1.0 - 2 * order.TOLERANCE
    placements = [_pair(higher, lower), _pair(dip, lower)]
    item = _finding("linear", "concentric", "symmetric", _pair(higher, lower), placement_sweeps=placements)
    assert item.placements == (0, 1, 1)
    assert item.status == "disagrees at 1 of 2 placements, depends on the angle at 1"
    assert item.partial == ((1, ((order.ANGLES[place], 1.0 - 2 * order.TOLERANCE, 1.0),)),)

    dip[place] = 1.0 - order.TOLERANCE / 2
    placements[1] = _pair(dip, lower)
    item = _finding("linear", "concentric", "symmetric", _pair(higher, lower), placement_sweeps=placements)
    assert (item.placements, item.status) == ((0, 0, 2), "disagrees")


@pytest.mark.parametrize("better, worse, sign", [("concentric", "random walk", 1), ("random walk", "concentric", -1)])
def test_draws_that_hold_at_every_angle_in_both_orders(better, worse, sign):
    count = len(order.ANGLES)
    fixed = _sweep("concentric", [1.0] * count, 1.0)
    sweeps = {"concentric": fixed, "random walk": _sweep("random walk", [1.0 + sign] * count, 1.0)}
    # the second draw misses the margin at the last angle only
    draws = np.full((2, count), 1.0 + sign * 2 * order.TOLERANCE)
    draws[1, -1] = 1.0 + sign * order.TOLERANCE / 2
    spread_table = {"linear": draws, "quadratic": np.array([1.0 + sign, 1.0 + sign])}
    item = _finding("linear", better, worse, sweeps, spread_table)
    assert item.draws_every_angle == 0.5
    assert item.draws[30] == item.draws[60] == 1.0
    assert _finding("quadratic", better, worse, sweeps, spread_table).draws_every_angle is None


@pytest.mark.parametrize("share, text", [(0, "0.0%"), (1, "100.0%"), (0.5, "50.0%"), (0.985, "98.5%"),
                                         (0.999, "99.9%"), (0.9999, "99.99%"), (0.0004, "0.04%")])
def test_share_text(share, text):
    assert order.share_text(share) == text


@pytest.mark.parametrize("share", [1.001, -0.001, float("nan"), None, "0.5", True, 1e-20])
def test_share_text_refuses(share):
    with pytest.raises(order.OrderError, match="share"):
        order.share_text(share)


def test_symmetric_square_switches_in_centred_fours(values):
    # why the symmetric square beats the concentric one under a linear gradient:
    # every four cells that switch one after another have their centroid in the middle
    x, y = order.coordinates(8)
    for name, expected in (("symmetric", 0), ("concentric", 8)):
        steps = order.sequence(values["grids"][name])
        sums = np.abs(x.ravel()[steps].reshape(16, 4).sum(1)) + np.abs(y.ravel()[steps].reshape(16, 4).sum(1))
        assert np.count_nonzero(sums > 1e-9) == expected, name


def test_command_writes_the_table_and_plots(tmp_path, capsys, study):
    assert order.main(["--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "no worse than the best of the others" in text
    written = (tmp_path / "switching_order.toml").read_text()
    assert "generated by necma order" in written
    rows = tomllib.loads(written)["switching_order"]["rows"]
    assert np.array_equal(np.array(rows), study.own)
    assert (tmp_path / "inl_angle_8x8.png").is_file()
    assert (tmp_path / "inl_angle_16x16.png").is_file()


def test_command_fails_when_the_own_order_falls_short(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(order, "search", lambda *arguments: order.regular(8))
    assert order.main(["--out", str(tmp_path)]) == 1
    assert "own order worse than the best of the others:" in capsys.readouterr().out


def test_command_fails_on_missing_values(tmp_path, capsys):
    assert order.main(["--values", str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


# ngspice

def test_threshold_errors_sign():
    # a larger |Vt| leaves a pfet less overdrive, so less current
    assert order.threshold_errors([1e-3, -1e-3], 5.0).tolist() == pytest.approx([-5e-3, 5e-3])


def test_row_against_ngspice(tmp_path, record):
    gm_id = order.unit_gm_id(ROOT / "designs" / "dac6.toml")
    check = order.row_check(record, gm_id, tmp_path / "run")
    peak = np.abs(check.model).max()
    assert peak == pytest.approx(gm_id * order.ROW_PEAK_SHIFT_V)
    # the first unit has the least |Vt| and the most current
    assert check.simulated[0] > 0 > check.simulated[-1]
    # a tenth of the peak error catches a factor of 2 or a reversed gradient
    assert np.abs(check.simulated - check.model).max() < 0.1 * peak
    assert np.abs(check.simulated - 2 * check.model).max() > 0.1 * peak
    assert np.abs(check.simulated + check.model).max() > 0.1 * peak
    assert check.simulated_inl == pytest.approx(check.model_inl, rel=0.1)


def test_row_deck_shifts_every_gate(record):
    deck = order.row_deck(record, order.row_shifts())
    assert deck.count("vshift") == 8
    assert "delvto" not in deck
    assert deck.startswith("* row of 8 unit sources of dac6")


def test_read_currents_fails_clearly(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vdrain0) = 1.0e-06\nsomething else\n")
    with pytest.raises(order.OrderError, match="unparsed line"):
        order.read_currents(path, 2)
    path.write_text("i(vdrain0) = 1.0e-06\n")
    with pytest.raises(order.OrderError, match=r"no current for units \[1\]"):
        order.read_currents(path, 2)
    with pytest.raises(order.OrderError, match="not found"):
        order.read_currents(tmp_path / "absent.txt", 2)


def test_unit_gm_id_needs_the_prediction(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("name = 'x'\n")
    with pytest.raises(order.OrderError, match="no \\[prediction\\] unit_gm_id"):
        order.unit_gm_id(path)


def test_dac8s_record_takes_the_order_of_the_study(study):
    written = tomllib.loads(order.record_text(study.own))["switching_order"]
    assert design.load(ROOT / "designs" / "dac8s.toml").order == tuple(tuple(row) for row in written["rows"])
