import hashlib
import json
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import ROOT, drawn_block
from necma import datasheet, design, measure, plots

RUN = "build/signoff/dac6"
LINEARITY = "tt_dnl_limit_0.5_inl_limit_0.5_vout_{vout}"
VOUTS = ("0.3", "1.2")
SAMPLES = 3
GIT = ["git", "-c", "user.name=necma", "-c", "user.email=necma@localhost", "-c", "commit.gpgsign=false"]


def _full_scale(corner, vout):
    # distinct per place, so the least and greatest are unambiguous
    return 62.0 + 0.1 * ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"].index(corner) + float(vout) / 10


def _codes(folder, seed, msb=1.0):
    rng = np.random.default_rng(seed)
    units = 1.0 + 0.02 * rng.standard_normal(6)
    units[5] *= msb
    codes = np.arange(64)
    current = ((codes[:, None] >> np.arange(6)) & 1) @ (units * 2.0 ** np.arange(6)) * 1e-6
    folder.mkdir(parents=True)
    measure.write_codes(folder / "codes.csv", current)
    found = measure.figures(current)
    (folder / "post.log").write_text("".join(f"{name} = {found[name]:.6g}\n" for name in ("dnl_lsb", "inl_lsb")))


def _sha(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    return drawn_block(tmp_path_factory, "dac6")


@pytest.fixture(autouse=True)
def _layout(block_gds, monkeypatch):
    # every project below takes the block's layout from one build
    monkeypatch.setattr(datasheet, "layout_path", lambda run: block_gds)


def _project(tmp_path, full_scale=_full_scale, dnl_3sigma=0.32, residue=3e-8):
    root = tmp_path / "project"
    for name in ("designs/dac6.toml", "signoff/dac6.toml", "signoff/dac6.limits.toml", "signoff/spice.toml",
                 "tests/faults/msb_missized.patch"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    (root / "benches").mkdir()
    (root / "benches" / "transfer.sp").write_text("transfer of dac6\n.end\n")
    (root / ".gitignore").write_text("build/\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "add", "."], cwd=root, check=True)
    subprocess.run(GIT + ["commit", "-q", "-m", "run inputs"], cwd=root, check=True)

    limits = tomllib.loads((root / "signoff" / "dac6.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    rows = ["row,where,value,unit,netlist"]
    for name, unit in (("full_scale", "uA"), ("dnl_corners", "LSB"), ("inl_corners", "LSB")):
        for corner in corners:
            for vout in VOUTS:
                value = full_scale(corner, vout) if name == "full_scale" else residue
                rows.append(f"{name},{corner} vout={vout},{value},{unit},layout")
    for name in ("dnl_yield", "inl_yield"):
        for vout in VOUTS:
            rows.append(f'{name},"tt dnl_limit=0.5 inl_limit=0.5 vout={vout}, mean of {SAMPLES} samples",1.0,,layout')
    rows.append("area,the bounding box of dac6,2907.7332,um2,layout")
    for vout in VOUTS:
        rows.append(f'dnl_3sigma,"tt dnl_limit=0.5 inl_limit=0.5 vout={vout}, 3sigma of {SAMPLES} samples",'
                    f'{dnl_3sigma},,layout')
    rows.append("area_goal,the bounding box of dac6,2907.7332,um2,layout")

    run = root / RUN
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for vout in VOUTS:
        for sample in range(1, SAMPLES + 1):
            _codes(run / "spec" / "linearity" / f"{LINEARITY.format(vout=vout)}_sample_{sample}", sample)
            _codes(run / "faults" / "msb_missized" / "run" / "spec" / "linearity" /
                   f"{LINEARITY.format(vout=vout)}_sample_{sample}", sample, msb=0.98)

    worst = min(full_scale(corner, vout) for corner in corners for vout in VOUTS)
    figures = {"spec.full_scale": worst, "spec.dnl_yield": 1.0, "spec.inl_yield": 1.0, "spec.dnl_corners": residue,
               "spec.inl_corners": residue, "spec.area": 2907.7332, "spec.dnl_3sigma": dnl_3sigma,
               "spec.area_goal": 2907.7332, "dac6.area_um2": 2907.7332, "dac6.wiring_fF": 620.8}
    items = []
    for spec in limits["spec"]:
        if spec.get("stretch"):
            continue
        if f"spec.{spec['name']}" in figures:
            items.append({"name": spec["name"], "status": "pass", "text": "met"})
        else:
            bench = spec["figure"].split(".")[0]
            items.append({"name": spec["name"], "status": "fail", "text": f"there is no [[bench]] named {bench} yet",
                          "pending": f"not met yet: the {bench} bench is not built"})
    report = {
        "version": "1.6c", "name": "dac6", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
        "figures": figures,
        "checks": {
            "lock": {"status": "pass", "items": [], "figures": {}, "notes": []},
            "spec": {"status": "open", "items": items, "figures": {}, "notes": []},
            "lef": {"status": "n/a", "items": [], "figures": {}, "notes": ["no block is handed over with a LEF"]},
            "faults": {"status": "pass", "items": [{"name": "msb_missized", "status": "pass",
                                                     "text": "caught by spec:dnl_yield"}], "figures": {}, "notes": []},
        },
        "inputs": {name: _sha(root / name) for name in ("benches/transfer.sp", "tests/faults/msb_missized.patch")},
    }
    (run / "report.json").write_text(json.dumps(report, indent=1))
    return root


def _render(root):
    return datasheet.render(root / RUN, root / "designs" / "dac6.toml", root)


def _corner_rows(text):
    corners = text.split("Figures at the corners")[1].split("Mismatch")[0]
    return {(row[0], row[1]): row for row in _table_rows(corners)}


def _table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def test_commit_and_verdict_are_named(tmp_path):
    root = _project(tmp_path)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    text = _render(root)
    assert f"commit {commit}" in text
    assert "``SIGNOFF OPEN dac6 (not signed off): 2 passed; open: spec; not applicable: lef``" in text
    assert "held no change" in text


def test_changed_design_record_is_said(tmp_path):
    root = _project(tmp_path)
    with (root / "designs" / "dac6.toml").open("a") as stream:
        stream.write("\n")
    assert "held changes to designs/dac6.toml" in _render(root)


@pytest.mark.parametrize("change", ["edit", "remove"])
def test_changed_input_is_refused(tmp_path, change):
    root = _project(tmp_path)
    deck = root / "benches" / "transfer.sp"
    if change == "edit":
        deck.write_text("transfer of dac6, edited\n.end\n")
    else:
        deck.unlink()
    with pytest.raises(datasheet.DatasheetError, match="inputs differ .*benches/transfer.sp"):
        _render(root)


def test_full_scale_error_by_hand(tmp_path):
    # ss_cold at vout = 1.2 V: 62.0 + 0.2 + 0.12 = 62.32 uA against 63 x 1 uA, so -0.68 LSB
    root = _project(tmp_path)
    rows = _corner_rows(_render(root))
    assert rows[("ss_cold", "1.2")][2] == "62.320"
    assert float(rows[("ss_cold", "1.2")][3]) == pytest.approx(-0.68, abs=1e-3)
    record = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root).record
    assert datasheet.full_scale_error(63.5e-6, record) == pytest.approx(0.5)


@pytest.mark.parametrize("swap", [False, True])
def test_full_scale_error_extremes_in_both_orders(tmp_path, swap):
    def full_scale(corner, vout):
        value = _full_scale(corner, vout)
        if swap and (corner, vout) in (("tt", "0.3"), ("fs", "1.2")):
            return _full_scale("fs", "1.2") if corner == "tt" else _full_scale("tt", "0.3")
        return value

    text = _render(_project(tmp_path, full_scale))
    least, most = ("fs, vout = 1.2 V", "tt, vout = 0.3 V") if swap else ("tt, vout = 0.3 V", "fs, vout = 1.2 V")
    assert f"-0.970 LSB ({least}) and -0.280 LSB ({most})" in text


@pytest.mark.parametrize("residue, shown", [(9e-7, "< 1e-6"), (1.1e-6, "1.1e-06")])
def test_residue_below_1e_6_is_shown_as_a_bound(tmp_path, residue, shown):
    rows = _corner_rows(_render(_project(tmp_path, residue=residue)))
    assert rows[("tt", "0.3")][4:6] == [shown, shown]


@pytest.mark.parametrize("figure, status", [(0.2499, "met"), (0.2501, "missed")])
def test_stretch_row_against_the_limits_file(tmp_path, figure, status):
    text = _render(_project(tmp_path, dnl_3sigma=figure))
    assert f"The stretch row dnl_3sigma asks for at most 0.25, and the run gives {figure:g}, so it is {status}." in text


def test_planted_fault_width_from_the_patch(tmp_path):
    text = _render(_project(tmp_path))
    assert "the 32 units of bit 5 at W = 0.975 um in place of 1.005 um" in text
    assert "DNL at code 32" in text


def test_planted_fault_that_drifted_fails(tmp_path):
    root = _project(tmp_path)
    record = root / "designs" / "dac6.toml"
    record.write_text("# one line more moves every hunk of the patch\n" + record.read_text())
    with pytest.raises(datasheet.DatasheetError, match="(?s)does not apply to designs/dac6.toml.*offset 1 line"):
        _render(root)


def test_bench_not_in_the_run_is_not_characterised(tmp_path):
    text = _render(_project(tmp_path))
    rows = {row[0]: row for row in _table_rows(text.split("Not characterised")[1])}
    assert rows["step"][1:] == ["settling_half, settling_carry, settling_fast", "not met yet: the step bench is not built"]
    assert "Settling" not in text


@pytest.mark.parametrize("damage, message", [
    ("row", "holds no dnl_corners figure at fs, vout = 1.2 V"),
    ("log", "post.log not found"),
    ("sample", "holds 2 samples at tt, dnl_limit = 0.5, inl_limit = 0.5, vout = 0.3 V, values.csv counts 3"),
    ("area", "holds no area figure"),
])
def test_run_missing_a_figure_fails(tmp_path, damage, message):
    root = _project(tmp_path)
    values = root / RUN / "spec" / "values.csv"
    sample = root / RUN / "spec" / "linearity" / f"{LINEARITY.format(vout='0.3')}_sample_2"
    if damage == "row":
        values.write_text("".join(line for line in values.read_text().splitlines(True)
                                  if not line.startswith("dnl_corners,fs vout=1.2,")))
    elif damage == "area":
        values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("area,")))
    elif damage == "log":
        (sample / "post.log").unlink()
    else:
        shutil.rmtree(sample)
    with pytest.raises(datasheet.DatasheetError, match=message):
        _render(root)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("row,where", "row;where"), "does not start with the header"),
    (lambda text: text.replace(",62.1", ",sixty-two"), "values.csv:\\d+: unparsed line"),
    (lambda text: text.replace(",uA,layout", ",uA", 1), "values.csv:2: unparsed line"),
])
def test_garbled_values_fail(tmp_path, garble, message):
    root = _project(tmp_path)
    values = root / RUN / "spec" / "values.csv"
    values.write_text(garble(values.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        _render(root)


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_missing_run_says_what_to_run(tmp_path, missing):
    root = _project(tmp_path)
    (root / RUN / missing).unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"{missing} not found; run make signoff first"):
        _render(root)


def test_plots_need_their_runs(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found; run make signoff first"):
        plots.samples(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError, match="no sample folders; run make signoff first"):
        plots.samples(tmp_path / "empty")


STEP = ("half_error_lsb", "carry_error_lsb", "half_settle_ns", "carry_settle_ns", "glitch_peak_lsb", "glitch_lsb_ns")


def _step_runs(root, corners=("tt", "ss_hot"), times=("200n", "100n"), drop=None, rload="15k"):
    for corner in corners:
        for tsettle in times:
            folder = root / RUN / "spec" / "step" / f"{corner}_cload_1p_rload_{rload}_tsettle_{tsettle}"
            folder.mkdir(parents=True)
            lines = [f"{name} = {0.01 * (index + 1)}" for index, name in enumerate(STEP) if name != drop]
            (folder / "post.log").write_text("\n".join(lines) + "\nLSB 14.9 mV into the load, tau 15 ns\n")


def test_step_log_missing_a_figure_fails(tmp_path):
    root = _project(tmp_path)
    _step_runs(root, drop="glitch_lsb_ns")
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    with pytest.raises(datasheet.DatasheetError, match="prints no glitch_lsb_ns"):
        datasheet.settling(run)


def test_step_corner_missing_a_tsettle_fails(tmp_path):
    root = _project(tmp_path)
    _step_runs(root)
    _step_runs(root, corners=("fs",), times=("200n",))
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    with pytest.raises(datasheet.DatasheetError, match="the step runs at fs lack tsettle 100n"):
        datasheet.settling(run)


@pytest.mark.parametrize("least", ["ff_hot", "tt"])
def test_least_margin_placed_first_and_last(tmp_path, least):
    # run folders are read in name order, so ff_hot comes first and tt last
    root = _project(tmp_path)
    for corner in ("tt", "ss_hot", "ff_hot"):
        margin = 196.0 if corner == least else 240.0
        for vout in VOUTS:
            folder = root / RUN / "spec" / "compliance" / f"{corner}_vout_{vout}"
            folder.mkdir(parents=True)
            value = margin if vout == "1.2" else margin + 100
            (folder / "command.log").write_text(f"margin_mv = {value}\nfs_change_lsb = 0.1\n")
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    text = "\n".join(datasheet.saturation(run))
    assert f"least margin is 196 mV ({least}, vout = 1.2 V)" in text


def test_port_table_from_the_layout(tmp_path):
    text = _render(_project(tmp_path))
    rows = {row[0]: row for row in _table_rows(text.split("Ports\n-----")[1].split("\n\n.. image::")[0])[1:]}
    assert set(rows) == {"VDD", "VSS", "IBIAS", "D0", "D1", "D2", "D3", "D4", "D5", "REF", "IOUT", "IOUTB"}
    assert rows["IOUT"][4] == "left, met3"
    assert rows["D0"][4] == "bottom, met2"
    assert rows["IBIAS"][2] == "1 uA drawn out"
    assert ".. image:: dac6_layout.png" in text


def test_output_ports_point_to_the_settling_load(tmp_path):
    root = _project(tmp_path)
    needs = "; the settling figures need the load given under Settling"
    # a run without the step bench's figures has no settling figures to point to
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    rows = {row[0]: row for row in _table_rows("\n".join(datasheet.ports([run])))[1:]}
    assert rows["IOUT"][3].endswith("for the sources to stay in saturation")
    run.report["figures"]["spec.settling_half"] = 0.01
    rows = {row[0]: row for row in _table_rows("\n".join(datasheet.ports([run])))[1:]}
    assert rows["IOUT"][3].endswith("for the sources to stay in saturation" + needs)
    assert rows["IOUTB"][3].endswith(needs)
    assert needs not in rows["IBIAS"][3]


# top of the swing by hand: 15k x 64 x 1 uA = 0.96 V, 3.7k x 64 x 1 uA = 0.2368 V, 15k x 32 x 2 uA = 0.96 V
@pytest.mark.parametrize("record, rload, top, half, outside", [
    ("designs/dac6.toml", "15k", "0.96", 32, True),
    ("designs/dac6.toml", "3.7k", "0.24", 32, False),
    ("tests/cases/design_dac5.toml", "15k", "0.96", 16, False),
])
def test_settling_states_the_load_it_holds_for(tmp_path, record, rload, top, half, outside):
    root = _project(tmp_path)
    _step_runs(root, rload=rload)
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    run.record = design.load(ROOT / record)
    text = "\n".join(datasheet.settling(run))
    held = (f"own drivers. These figures hold for a load that keeps each output at or below {top} V, as {rload} "
            f"does, and for steps that end at code {half}. ")
    assert held in text
    failing = ("Nearer 1.2 V the switches leave saturation and the bias net recovers slowly: with 18.75k to VSS, "
               "the step from 32 to 0, which takes IOUTB to full scale, fails 0.5 LSB at 200 ns at ss_hot, ff_hot "
               "and fs. The error is")
    assert (failing in text) == outside
    assert ("fails 0.5 LSB" in text) == outside


def test_missing_layout_fails(tmp_path, monkeypatch):
    root = _project(tmp_path)
    monkeypatch.setattr(datasheet, "layout_path", lambda run: root / "build" / "gds" / "dac6.gds")
    with pytest.raises(Exception, match="not found"):
        _render(root)


@pytest.mark.parametrize("record, half, below, top", [
    ("designs/dac6.toml", 32, 31, 63),
    ("tests/cases/design_dac5.toml", 16, 15, 31),
])
def test_settling_names_the_codes_of_its_resolution(tmp_path, record, half, below, top):
    root = _project(tmp_path)
    _step_runs(root)
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    # the run stands for a block of the record's resolution
    run.record = design.load(ROOT / record)
    text = "\n".join(datasheet.settling(run))
    assert f"from 0 to {half} and from {below} to {half}" in text
    assert f"(V({top}) - V(0)) / {top}" in text
    assert f"settling {below} to {half} (ns)" in text
    assert f"tau ln({top + 1})" in text


@pytest.mark.parametrize("values, samples, expected", [
    ([0.3, -0.9, 0.5], [1, 2, 3], (-0.9, 2)),
    ([0.5, -0.9, 0.3], [1, 2, 3], (-0.9, 2)),
    ([0.905, -0.904], [1, 2], (0.905, 1)),
    ([-0.904, 0.905], [1, 2], (0.905, 2)),
    ([0.5, -0.5], [4, 2], (-0.5, 2)),
    ([-0.5, 0.5], [4, 2], (0.5, 2)),
])
def test_largest_error_keeps_its_sign_and_sample(values, samples, expected):
    assert datasheet.largest(np.array(values), samples) == expected


@pytest.mark.parametrize("values, samples", [([], []), ([0.1, 0.2], [1])])
def test_largest_error_of_unmatched_samples_fails(values, samples):
    with pytest.raises(datasheet.DatasheetError, match="values for"):
        datasheet.largest(np.array(values), samples)


SELFCAL = "tt_rload_15k_vout_0.75_sample_{sample}"


def _selfcal_runs(root, errors):
    """Sample folders whose bit 5 has the given recovered errors, the direct ones 0.01 LSB higher."""
    for sample, error in errors.items():
        folder = root / RUN / "spec" / "selfcal" / SELFCAL.format(sample=sample)
        folder.mkdir(parents=True)
        lines = ["recovery_error_lsb = 0.01"]
        for index in range(6):
            recovered = error if index == 5 else 0.001 * sample
            lines += [f"recovered_b{index}_lsb = {recovered}", f"direct_b{index}_lsb = {recovered + 0.01}"]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_self_measurement_prints_the_largest_error_with_its_sample(tmp_path):
    # sample 10 sorts between 1 and 2 by name; its -1.2 LSB is the largest magnitude though 0.9 is the greatest
    root = _project(tmp_path)
    _selfcal_runs(root, {1: 0.4, 2: 0.9, 10: -1.2})
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    text = "\n".join(datasheet.self_measurement(run))
    rows = {row[0]: row for row in _table_rows(text)}
    assert rows["5"][1] == "+0.033 / 1.097 / -1.200 (sample 10)"
    assert rows["5"][2] == "+0.043 / 1.097 / -1.190 (sample 10)"
    assert rows["0"][1] == "+0.004 / 0.005 / +0.010 (sample 10)"
    assert rows["bit"][1] == "recovered error mean / sigma / largest (LSB)"


def test_self_measurement_of_one_sample_fails(tmp_path):
    root = _project(tmp_path)
    _selfcal_runs(root, {1: 0.4})
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    with pytest.raises(datasheet.DatasheetError, match="at least two self-measurement samples"):
        datasheet.self_measurement(run)


def test_self_measurement_log_missing_a_bit_fails(tmp_path):
    root = _project(tmp_path)
    _selfcal_runs(root, {1: 0.4, 2: 0.9})
    log = root / RUN / "spec" / "selfcal" / SELFCAL.format(sample=2) / "post.log"
    log.write_text(log.read_text().replace("direct_b3_lsb", "direct_b3"))
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    with pytest.raises(datasheet.DatasheetError, match="prints no direct_b3_lsb"):
        datasheet.self_measurement(run)


def test_saturation_text_takes_full_scale_with_ref_low(tmp_path):
    root = _project(tmp_path)
    for vout in VOUTS:
        folder = root / RUN / "spec" / "compliance" / f"tt_vout_{vout}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("margin_mv = 300\nfs_change_lsb = 0.106\n")
    run = datasheet.load(root / RUN, root / "designs" / "dac6.toml", root)
    text = " ".join(datasheet.saturation(run))
    assert "the reference cell adds one unit to IOUT" in text
    assert "taken with REF low, as the specification defines full scale" in text
