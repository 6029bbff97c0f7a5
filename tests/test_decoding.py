import pytest

from necma import decoding, design, segmented
from tests.conftest import ROOT


def _ideal_lines(code):
    row, column = divmod(code, 8)
    lines = {"VDD": True, "VSS": False}
    lines.update({f"R{index}": row >= index for index in range(1, 8)})
    lines.update({f"C{index}": column >= index for index in range(1, 8)})
    return lines


def _cells_on(code, gate):
    lines = _ideal_lines(code)
    return [cell for cell in range(1, 64) if gate(*(lines[name] for name in segmented.slot_inputs(cell)))]


def test_gate_equation_turns_on_exactly_the_first_cells():
    for code in range(64):
        assert _cells_on(code, lambda a, b, c: (a and b) or c) == list(range(1, code + 1))


def test_two_input_gate_fails_as_the_review_says():
    # R(a) and C(b) alone: 8 uA at code 64 and 12 uA at code 36, as DS1 of the design review gives
    two_input = lambda a, b, c: a and b  # noqa: E731
    assert len(_cells_on(64 // 4, two_input)) * 4 == 8
    assert len(_cells_on(36 // 4, two_input)) * 4 == 12


def test_cell_outside_the_array_is_refused():
    for cell in (0, 64):
        with pytest.raises(ValueError, match="outside 1 to 63"):
            segmented.slot_inputs(cell)


def _rows(outputs_by_time):
    return [(time, list(outputs)) for time, outputs in outputs_by_time]


def _sample(expected, time=5.0):
    return decoding.Sample(time, expected, True, expected, f"state {expected}")


def _levels(count):
    return [1.8 if cell <= count else 0.0 for cell in range(1, 64)]


def test_judge_passes_exact_count():
    assert decoding.judge(_rows([(0.0, _levels(5)), (10.0, _levels(5))]), [_sample(5)]) == []


def test_judge_one_cell_too_many_or_too_few():
    for drawn in (4, 6):
        faults = decoding.judge(_rows([(0.0, _levels(drawn)), (10.0, _levels(drawn))]), [_sample(5)])
        assert len(faults) == 1 and f"{drawn} cells on, expected 5" in faults[0]


def test_judge_right_count_wrong_cell():
    levels = _levels(5)
    levels[4], levels[9] = 0.0, 1.8
    faults = decoding.judge(_rows([(0.0, levels), (10.0, levels)]), [_sample(5)])
    assert faults and "[5, 10]" in faults[0]


def test_judge_undecided_level_fails():
    levels = _levels(5)
    levels[20] = 0.9
    faults = decoding.judge(_rows([(0.0, levels), (10.0, levels)]), [_sample(5)])
    assert faults and "between" in faults[0]


def test_judge_sample_outside_the_run_fails():
    with pytest.raises(decoding.DecodeError, match="no data"):
        decoding.judge(_rows([(0.0, _levels(5)), (3.0, _levels(5))]), [_sample(5)])


def test_missing_and_garbled_outputs_fail(tmp_path):
    with pytest.raises(decoding.DecodeError, match="missing"):
        decoding.levels(tmp_path / "decode.txt")
    good = " ".join(f"1e-9 {value}" for value in _levels(3))
    (tmp_path / "short.txt").write_text("1e-9 1.8 1e-9 0.0\n")
    with pytest.raises(decoding.DecodeError, match="expected 126 fields"):
        decoding.levels(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text(good.replace("1.8", "x", 1) + "\n")
    with pytest.raises(decoding.DecodeError, match="unparsed"):
        decoding.levels(tmp_path / "garbled.txt")
    (tmp_path / "nan.txt").write_text(good.replace("1.8", "nan", 1) + "\n")
    with pytest.raises(decoding.DecodeError, match="not finite"):
        decoding.levels(tmp_path / "nan.txt")


def test_schedule_holds_change_every_input():
    _, samples, _ = decoding.schedule()
    assert [sample.expected for sample in samples[:64]] == list(range(64))
    for sample in samples[64:]:
        assert not sample.clock
        assert sample.state ^ sample.expected == 63


def test_decoder_at_transistor_level(tmp_path):
    record = design.load(ROOT / "designs" / "dac8s.toml")
    assert decoding.run(record, tmp_path) == []
