import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))
SPEC = importlib.util.spec_from_file_location("bias_kick", ROOT / "studies" / "bias_kick.py")
bias_kick = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_kick)
StudyError = bias_kick.StudyError

DECK = """\
* run at ff, 1.8 V, 125 C, res low, cap low
.param tsettle=200n
.include cells.spice
.control
op
print code_128 >> levels.txt
run
wrdata steps.txt v(iout) v(mark)
.endc
.end
"""


def _wave(tau=1.8e-6, kick=-0.7e-3, level=0.571):
    time = np.arange(0, 480e-9, 0.2e-9)
    bias = np.full_like(time, level)
    after = time >= bias_kick.TSTEP + 10e-9
    bias[after] = level + kick * np.exp(-(time[after] - bias_kick.TSTEP - 10e-9) / tau)
    return time, bias


def test_hand_time_constant():
    # 257 gates of 26.8 fF and 0.81 pF of wiring over 4.34 uS
    tau, total = bias_kick.hand_tau(4.34e-6, [26.8e-15] * 257, 0.81e-12)
    assert total == pytest.approx(7.6976e-12)
    assert tau == pytest.approx(7.6976e-12 / 4.34e-6)
    assert tau == pytest.approx(1.7737e-6, rel=1e-4)


def test_hand_time_constant_needs_a_positive_gm():
    with pytest.raises(StudyError, match="not positive"):
        bias_kick.hand_tau(0.0, [1e-15], 1e-15)


@pytest.mark.parametrize("tau", [0.5e-6, 1.8e-6, 4e-6])
def test_fit_finds_the_time_constant(tau):
    time, bias = _wave(tau=tau)
    assert bias_kick.recovery(time, bias, 0.571) == pytest.approx(tau, rel=1e-3)


def test_fit_refuses_a_wave_that_crosses_its_level():
    time, bias = _wave()
    bias = bias + 2e-3 * np.sin(time / 20e-9)
    with pytest.raises(StudyError, match="crosses its final level"):
        bias_kick.recovery(time, bias, 0.571)


def test_fit_refuses_a_growing_excursion():
    time, bias = _wave(tau=-1e-6, kick=-1e-6)
    with pytest.raises(StudyError, match="moves away"):
        bias_kick.recovery(time, bias, 0.571)


def test_kick_is_measured_from_the_level_before_the_edges():
    time, bias = _wave(kick=-0.7e-3)
    kick, at, start = bias_kick.kick(time, bias)
    assert kick == pytest.approx(-0.7e-3, rel=1e-3)
    assert at == pytest.approx(bias_kick.TSTEP + 10e-9, abs=0.3e-9)
    assert start == pytest.approx(0.571)


def test_deck_writes_ibias_out():
    text = bias_kick.deck(DECK)
    assert "wrdata bias.txt v(ibias)" in text
    assert "print bias_final > bias_op.txt" in text


def test_deck_of_another_corner_fails():
    with pytest.raises(StudyError, match="not a run at ff_hot"):
        bias_kick.deck(DECK.replace("ff, 1.8 V, 125 C", "tt, 1.8 V, 27 C"))


def test_deck_without_its_data_fails():
    with pytest.raises(StudyError, match="lacks the line"):
        bias_kick.deck(DECK.replace("wrdata steps.txt v(iout) v(mark)\n", ""))


def test_device_prints_find_the_diode_and_the_gates():
    netlist = ("X1 x1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5\n"
               "X2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5\n"
               "X3 a b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    lines, count = bias_kick.device_prints(netlist)
    assert count == 2
    assert lines[0] == "print @m.xdut.x2.msky130_fd_pr__pfet_01v8[gm] > diode.txt"
    assert "print @m.xdut.x1.msky130_fd_pr__pfet_01v8[cgg] >> gates.txt" in lines


def test_device_prints_need_one_diode():
    with pytest.raises(StudyError, match="0 diodes"):
        bias_kick.device_prints("X1 x1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5\n")


@pytest.mark.parametrize("text, message", [("", "holds 0 points"), ("1e-9 0.5\n2e-9 x\n", "unparsed line"),
                                           ("1e-9 0.5 3\n" * 12, "unparsed line")])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "bias.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        bias_kick.read_column(path)


def test_garbled_print_fails(tmp_path):
    path = tmp_path / "diode.txt"
    path.write_text("@m.xdut.x2.msky130_fd_pr__pfet_01v8[gm] = nan\n")
    with pytest.raises(StudyError, match="not finite"):
        bias_kick.read_printed(path)


def test_missing_run_folder_fails(tmp_path):
    netlist = tmp_path / "dac8s.spice"
    netlist.write_text(".subckt dac8s\n.ends\n")
    with pytest.raises(SystemExit, match="run.sp not found"):
        bias_kick.main([str(tmp_path), str(netlist), "--out", str(tmp_path / "out")])
