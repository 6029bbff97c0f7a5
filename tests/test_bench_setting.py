import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from necma import benches, design, measure, spice

# signoff's own start-up is that of a configuration without the project's [spice] table; the
# compliance command sets its own, and under signoff's it took HSPICE mode and the default solver
SIGNOFF_COMPLIANCE = "[spice]\ninit = [\"set ngbehavior=hsa\"]\noptions = \"\"\n"
FULL_SCALE = {"dac6": 63e-6, "dac8s": 255e-6}
CONDITIONS = {"tt": ["--corner", "tt"], "ss_hot": ["--corner", "ss_hot"], "sample": ["--corner", "tt", "--samples", "2"]}
SAMPLE = re.compile(r"_sample_(\d+)$")


def _configuration(folder, block, own, bench, deck, post, compliance=""):
    limits = f"signoff/{block}.limits.toml"
    include = [limits, "signoff/spice.toml"] if own else [limits]
    lines = [f"include = {include!r}".replace("'", '"'), f'name = "setting-{block}-{"own" if own else "signoff"}"',
             "[library]", f'cells = ["{block}"]', 'layout = "build/gds/{cell}.gds"',
             'schematic = "build/spice/{cell}.spice"', "[[cell]]", f'name = "{block}"',
             "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', f'post = "{post}"']
    if compliance:
        lines += ["[[bench]]", 'name = "compliance"', f'command = "{compliance}"', f'cell = "{block}"']
    path = folder / f"{'own' if own else 'signoff'}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def _sim(configuration, bench, out, *options):
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", str(configuration), bench, "--schematic", "-j", "1", "--out", str(out),
                             *options], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def _runs(out, bench):
    folders = sorted((out / "spec" / bench).iterdir())
    assert folders, f"{out} holds no run of {bench}"
    return {folder.name: folder for folder in folders}


def _sweeps(folder, names):
    return np.concatenate([np.array(measure.read_sweep(folder / name)) for name in names])


def _compare_sweeps(block, tmp_path, deck, names, condition):
    post = "true"
    configurations = [_configuration(tmp_path, block, own, "sweep", deck, post) for own in (False, True)]
    found = []
    for configuration in configurations:
        out = tmp_path / configuration.stem
        _sim(configuration, "sweep", out, *CONDITIONS[condition], "--at", "vout=1.2")
        found.append({name: _sweeps(folder, names) for name, folder in _runs(out, "sweep").items()})
    signoff, own = found
    assert sorted(signoff) == sorted(own)
    if condition == "sample":
        assert sorted(int(SAMPLE.search(name)[1]) for name in own) == [1, 2]
    worst = max(np.max(np.abs(own[name] - signoff[name])) for name in own)
    assert worst < 1e-6 * FULL_SCALE[block], f"{block} {condition}: {worst:.3e} A apart"
    return own


@pytest.fixture(scope="module")
def views():
    for block in ("dac6", "dac8s"):
        record = design.load(ROOT / "designs" / f"{block}.toml")
        for name in ("gds", "spice"):
            if not (ROOT / "build" / name / f"{block}.{name}").is_file():
                raise AssertionError(f"build/{name}/{block}.{name} is missing: make views views-dac8s builds it")
        assert record.name == block


@pytest.mark.parametrize("condition", sorted(CONDITIONS))
def test_dac6_sweep_under_both_settings(condition, views, tmp_path):
    own = _compare_sweeps("dac6", tmp_path, "benches/transfer.sp", ("transfer.txt",), condition)
    assert all(len(values) == 64 for values in own.values())


@pytest.mark.parametrize("condition", sorted(CONDITIONS))
def test_dac8s_sweep_under_both_settings(condition, views, tmp_path):
    record = design.load(ROOT / "designs" / "dac8s.toml")
    conditions = benches.own_conditions(ROOT / "signoff" / "dac8s.limits.toml")
    # the first 16 unary states of the linearity deck, without its binary sweep
    lines = [line.replace(f"dc vunary 0 {2 ** record.unary_bits - 1} 1", "dc vunary 0 15 1")
             for line in benches.linearity(record, conditions)
             if not line.startswith(("dc vbinary", "wrdata binary.txt"))]
    deck = ROOT / "build" / "setting" / f"dac8s_unary16_{condition}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    own = _compare_sweeps("dac8s", tmp_path, deck.relative_to(ROOT), ("unary.txt",), condition)
    assert all(len(values) == 16 for values in own.values())


def _printed(text, names):
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
    missing = [name for name in names if name not in values]
    assert not missing, f"signoff sim printed no {', '.join(missing)}:\n{text[-2000:]}"
    return {name: float(values[name]) for name in names}


def test_dac6_step_and_compliance_under_both_settings(views, tmp_path):
    (tmp_path / "hsa.toml").write_text(SIGNOFF_COMPLIANCE)
    python = ".venv/bin/python -m necma"
    post = f"{python}.measure step --rload $SIGNOFF_RLOAD --cload $SIGNOFF_CLOAD"
    command = f"{python}.compliance --design designs/dac6.toml --vout $SIGNOFF_VOUT --vdd $SIGNOFF_VDD"
    step = ("half_error_lsb", "carry_error_lsb", "half_settle_ns", "carry_settle_ns", "glitch_peak_lsb", "glitch_lsb_ns")
    found = []
    for own in (False, True):
        compliance = command if own else f"{command} --spice {tmp_path / 'hsa.toml'}"
        configuration = _configuration(tmp_path, "dac6", own, "step", "benches/step.sp", post, compliance)
        out = tmp_path / configuration.stem
        printed = _sim(configuration, "step", out, "--corner", "tt", "--at", "rload=15k", "--at", "cload=1p",
                       "--at", "tsettle=200n")
        printed += _sim(configuration, "compliance", out.with_name(out.name + "_compliance"), "--corner", "tt",
                        "--at", "vout=1.2", "--at", "vdd=1.8")
        found.append(_printed(printed, step + ("margin_mv", "fs_change_lsb")))
    signoff, own = found
    # 1e-6 of full scale is 6.3e-5 LSB of dac6; margins within 0.1 mV
    for name in ("half_error_lsb", "carry_error_lsb", "glitch_peak_lsb", "fs_change_lsb"):
        assert own[name] == pytest.approx(signoff[name], abs=6.3e-5), name
    assert own["margin_mv"] == pytest.approx(signoff["margin_mv"], abs=0.1)


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "sweep").mkdir(parents=True)
    with pytest.raises(AssertionError, match="holds no run of sweep"):
        _runs(tmp_path, "sweep")


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "unary.txt").write_text(" 0 0\n 1 x\n")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        _sweeps(tmp_path, ("unary.txt",))


def test_printed_figure_missing_fails():
    with pytest.raises(AssertionError, match="printed no margin_mv"):
        _printed("step tt: half_error_lsb=0.07", ("half_error_lsb", "margin_mv"))


def test_setting_of_the_project():
    setting = spice.setting()
    assert setting.init == ("set ngbehavior=spe",) and setting.option_line() == ".option klu pivrel=0.5"


@pytest.mark.parametrize("text, message", [
    ("[spice]\ninit = \"set ngbehavior=spe\"\n", "must be a list"),
    ("[spice]\noptions = [\"klu\"]\n", "must be one string"),
    ("[spice]\nosdi = []\n", "spice.osdi is not read here"),
    ("[limits]\n", "holds no \\[spice\\] table"),
    ("[spice\n", "not valid TOML"),
])
def test_garbled_setting_fails(tmp_path, text, message):
    path = tmp_path / "spice.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.setting(path)


def test_missing_setting_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.setting(tmp_path / "absent.toml")
