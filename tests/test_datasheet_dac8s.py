import hashlib
import importlib.util
import json
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT, drawn_block
from necma import cli, datasheet

FIXTURE = CASES / "datasheet_dac8s"
RUN, MONTE_CARLO = "build/signoff/dac8s", "build/signoff/dac8s-mc"
LINEARITY = "tt_dnl_limit_0.5_inl_limit_0.5_vout_{vout}_sample_{sample}"
SELFCAL = "tt_rload_3.7k_vout_0.75_sample_{sample}"
PROJECT = ("designs/dac8s.toml", "signoff/dac8s.toml", "signoff/dac8s-mc.toml", "signoff/dac8s.limits.toml",
           "signoff/spice.toml", "tests/faults/decoder_stuck.patch", "tests/faults/unit_quarter_area.patch")
INPUTS = {RUN: ("benches/dac8s_transfer.sp", "benches/dac8s_step.sp", "tests/faults/decoder_stuck.patch",
                "tests/faults/unit_quarter_area.patch"),
          MONTE_CARLO: ("benches/dac8s_linearity.sp", "benches/dac8s_selfcal.sp")}
GIT = ["git", "-c", "user.name=necma", "-c", "user.email=necma@localhost", "-c", "commit.gpgsign=false"]


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    return drawn_block(tmp_path_factory, "dac8s")


@pytest.fixture(autouse=True)
def _layout(block_gds, monkeypatch):
    monkeypatch.setattr(datasheet, "layout_path", lambda run: block_gds)


def _project(tmp_path):
    """A project at one commit, with both runs of the fixture in their usual folders."""
    root = tmp_path / "project"
    for name in PROJECT:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    (root / "benches").mkdir()
    for name in ("dac8s_transfer", "dac8s_step", "dac8s_linearity", "dac8s_selfcal"):
        (root / "benches" / f"{name}.sp").write_text(f"{name} of dac8s\n.end\n")
    (root / ".gitignore").write_text("build/\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "add", "."], cwd=root, check=True)
    subprocess.run(GIT + ["commit", "-q", "-m", "run inputs"], cwd=root, check=True)

    for run, names in INPUTS.items():
        shutil.copytree(FIXTURE / Path(run).name, root / run)
        path = root / run / "report.json"
        report = json.loads(path.read_text())
        report["inputs"] = {name: hashlib.sha256((root / name).read_bytes()).hexdigest() for name in names}
        path.write_text(json.dumps(report, indent=1))
    return root


def _render(root):
    return datasheet.render(root / RUN, root / "designs" / "dac8s.toml", root, monte_carlo=root / MONTE_CARLO)


def _commit(root):
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()


def _section(text, heading):
    return text.split(f"\n{heading}\n{'-' * len(heading)}\n")[1].split("\n-")[0].rsplit("\n", 1)[0]


def _tables(text):
    """Each list-table as its title and rows of cells."""
    tables = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            tables.append((line[len(".. list-table::"):].strip(), []))
        elif line.startswith("   * - "):
            tables[-1][1].append([line[7:]])
        elif line.startswith("     - "):
            tables[-1][1][-1].append(line[7:])
    return tables


def _printed(path):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in path.read_text().splitlines() if " = " in line)}


def test_page_names_both_runs_and_their_commit(tmp_path):
    root = _project(tmp_path)
    commit = _commit(root)
    text = _render(root)
    assert text.startswith("dac8s datasheet\n===============\n")
    assert "dac8s is an 8-bit segmented current-steering DAC" in text
    assert f"one of two signoff runs of commit {commit}" in text
    assert "``SIGNOFF OPEN dac8s (not signed off):" in text
    assert "``SIGNOFF FAIL dac8s-mc (not signed off):" in text
    for heading in ("Specification", "Ports", "Figures at the corners", "Mismatch", "Settling", "Saturation margin",
                    "Self-measurement", "Planted faults", "Block"):
        assert f"\n{heading}\n{'-' * len(heading)}\n" in text
    assert "Not characterised" not in text
    for heading, runs in (("Figures at the corners", RUN), ("Settling", RUN), ("Saturation margin", RUN),
                          ("Block", RUN), ("Mismatch", MONTE_CARLO), ("Self-measurement", MONTE_CARLO),
                          ("Specification", f"{RUN} and {MONTE_CARLO}")):
        titles = [title for title, _ in _tables(_section(text, heading))]
        assert titles and all(title == f"{runs} at commit {commit[:12]}" for title in titles), heading


def test_each_row_from_the_run_of_its_bench(tmp_path):
    text = _render(_project(tmp_path))
    (_, rows), = _tables(_section(text, "Specification"))
    assert rows[0] == ["row", "limit", "run", "figure", "status"]
    rows = {row[0]: row for row in rows[1:]}
    assert rows["full_scale"][2:] == ["dac8s", "253.23 uA", "met"]
    assert rows["dnl_yield"][2:] == ["dac8s-mc", "1", "met"]
    assert rows["self_measurement"][2:] == ["dac8s-mc", "0.0013656 LSB", "met"]
    assert rows["inl_3sigma"][2:] == ["dac8s-mc", "0.33355", "missed (stretch)"]
    assert rows["glitch"][2:] == ["dac8s", "8.8425 LSB ns", "missed (stretch)"]
    assert rows["unit_sigma_short"][2:] == ["dac8s", "1.4235 %", "met"]
    assert rows["area"][2:] == ["dac8s", "15210 um2", "met"]


def test_port_table_of_the_clocked_block(tmp_path):
    text = _render(_project(tmp_path))
    (_, rows), = _tables(_section(text, "Ports"))
    rows = {row[0]: row for row in rows[1:]}
    assert list(rows) == ["VDD", "VSS", "IBIAS"] + [f"D{index}" for index in range(8)] + ["CLK", "REF", "IOUT",
                                                                                         "IOUTB"]
    assert rows["IOUT"][2] == "0 to 256 uA out"
    assert rows["IOUTB"][3].endswith("; the settling figures need the load given under Settling")
    assert rows["CLK"][3].startswith("a logic driver; the latches follow the inputs")
    assert rows["D7"][3] == "a logic driver, changed while CLK is low"
    assert "(build/lef/dac8s.lef)" in text
    assert ".. image:: dac8s_layout.png" in text


def test_monte_carlo_summary_by_hand(tmp_path):
    root = _project(tmp_path)
    text = _section(_render(root), "Mismatch")
    (_, summary), (_, predicted) = _tables(text)
    rows = {row[1]: row for row in summary[1:]}
    for vout in ("0.3", "1.2"):
        found = [_printed(root / MONTE_CARLO / "spec" / "linearity" / LINEARITY.format(vout=vout, sample=sample) /
                          "post.log") for sample in (1, 2, 3)]
        for name, mean, spread in ((6, 5, "dnl_lsb"), (8, 7, "inl_lsb")):
            values = [figures[spread] for figures in found]
            assert float(rows[vout][name]) == pytest.approx(statistics.fmean(values) + 3 * statistics.stdev(values),
                                                            abs=6e-4)
            assert float(rows[vout][mean].split(" / ")[0]) == pytest.approx(statistics.fmean(values), abs=6e-4)
        assert rows[vout][2:5] == ["3", "3", "3"]
    predicted = {row[0]: row for row in predicted}
    assert predicted["DNL yield"][1:] == ["1", "1.000", "1.000"]
    assert predicted["mean + 3 sigma of the largest \\|INL\\| (LSB)"][1] == "0.4084"
    assert "sigma(I)/I = 1.562% at ff_cold" in text
    assert "The stretch row inl_3sigma asks for at most 0.25, and the run gives 0.33355, so it is missed." in text


def test_step_figures_per_corner(tmp_path):
    root = _project(tmp_path)
    text = _section(_render(root), "Settling")
    (_, rows), = _tables(text)
    assert rows[0][1:3] == ["error 0 to 128 at 200n (LSB)", "error 0 to 128 at 50n (LSB)"]
    assert [row[0] for row in rows[1:]] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    found = _printed(root / RUN / "spec" / "step" / "ff_hot_cload_1p_rload_3.7k_tsettle_200n" / "post.log")
    assert rows[4][1] == f"{found['half_error_lsb']:.4f}"
    found = _printed(root / RUN / "spec" / "step" / "ss_cold_cload_1p_rload_3.7k_tsettle_200n" / "post.log")
    assert rows[3][7:] == [f"{found['glitch_peak_lsb']:.2f}", f"{found['glitch_lsb_ns']:.1f}"]
    assert "the rising edge of CLK that releases the new code" in text
    # 3.7k x 256 x 1 uA = 0.947 V
    assert ("and latches, each step in its own transient that starts at the operating point of its first code. "
            "These figures hold for a load that keeps each output at or below 0.95 V, as 3.7k does, and for steps "
            "that end at code 128. With 3.7k the step from 128 to 0, which takes IOUTB to full scale, fails 0.5 LSB "
            "at 200 ns at ff_hot, and with 4.69k to VSS, which takes an output to 1.2 V, the step from 0 to 128 "
            "fails it at every corner but ss_cold. The error is") in text
    assert f"The largest glitch is {found['glitch_lsb_ns']:.1f} LSB ns" in text
    assert "The stretch row glitch asks for at most 1 LSB ns" in text


def test_self_measurement_of_every_cell(tmp_path):
    text = _section(_render(_project(tmp_path)), "Self-measurement")
    (_, cells), (_, worst) = _tables(text)
    assert [row[0] for row in cells[1:]] == ["b0", "b1"] + [f"u{cell}" for cell in range(1, 64)]
    assert cells[0][0] == "cell"
    assert ".. image:: dac8s_selfcal_grid.png" in text
    assert worst[0] == ["cell", "sample", "recovered (LSB)", "direct (LSB)", "gap (LSB)"]
    assert len(worst) == 9


@pytest.mark.parametrize("cell, sample, sign", [("b0", 1, 1), ("b0", 2, -1), ("u63", 1, -1), ("u63", 2, 1)])
def test_worst_cell_placed_first_and_last(tmp_path, cell, sample, sign):
    # b0 is read first and u63 last, and sample 2 after sample 1; every real gap is below 0.001 LSB
    root = _project(tmp_path)
    log = root / MONTE_CARLO / "spec" / "selfcal" / SELFCAL.format(sample=sample) / "post.log"
    found = _printed(log)
    recovered = found[f"direct_{cell}_lsb"] + sign * 0.003
    log.write_text("".join(f"{name} = {recovered if name == f'recovered_{cell}_lsb' else value:.6g}\n"
                           for name, value in found.items()))
    (_, _), (_, worst) = _tables(_section(_render(root), "Self-measurement"))
    assert worst[1][:2] == [cell, str(sample)]
    assert worst[1][4] == f"{sign * 0.003:+.5f}"
    assert all(abs(float(row[4])) < 0.001 for row in worst[2:])


def _drop_line(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


def _drop_key(path, *keys):
    report = json.loads(path.read_text())
    entry = report
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    path.write_text(json.dumps(report))


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / MONTE_CARLO / "report.json").unlink(), "dac8s-mc/report.json not found"),
    (lambda root: shutil.rmtree(root / MONTE_CARLO / "spec" / "selfcal"), "dac8s-mc/spec/selfcal not found"),
    (lambda root: shutil.rmtree(root / MONTE_CARLO / "spec" / "linearity" / LINEARITY.format(vout="1.2", sample=3)),
     "holds 2 samples at tt, dnl_limit = 0.5, inl_limit = 0.5, vout = 1.2 V, values.csv counts 3"),
    (lambda root: _drop_line(root / MONTE_CARLO / "spec" / "linearity" / LINEARITY.format(vout="0.3", sample=2) /
                             "post.log", "inl_lsb"), "post.log prints no inl_lsb"),
    (lambda root: _drop_line(root / MONTE_CARLO / "spec" / "selfcal" / SELFCAL.format(sample=2) / "post.log",
                             "direct_u63_lsb"), "post.log prints no direct_u63_lsb"),
    (lambda root: _drop_key(root / MONTE_CARLO / "report.json", "figures", "spec.self_measurement"),
     "dac8s-mc holds no figure of the bench selfcal, which signoff/dac8s-mc.toml runs"),
    (lambda root: _drop_key(root / MONTE_CARLO / "report.json", "checks", "spec"), "holds no spec check"),
    (lambda root: _drop_line(root / RUN / "spec" / "step" / "ss_hot_cload_1p_rload_3.7k_tsettle_50n" / "post.log",
                             "glitch_lsb_ns"), "post.log prints no glitch_lsb_ns"),
    (lambda root: _drop_line(root / RUN / "spec" / "values.csv", "dnl_corners,fs vout=1.2,"),
     "values.csv holds no dnl_corners figure at fs, vout = 1.2 V"),
    (lambda root: (root / RUN / "spec" / "compliance" / "tt_vout_1.2" / "command.log").unlink(),
     "command.log not found"),
    (lambda root: _drop_key(root / RUN / "report.json", "checks", "faults"),
     "signoff/dac8s.toml plants decoder_stuck and unit_quarter_area, and report.json of build/signoff/dac8s holds "
     "no faults item of them"),
])
def test_run_missing_a_section_or_figure_fails(tmp_path, damage, message):
    root = _project(tmp_path)
    damage(root)
    with pytest.raises(datasheet.DatasheetError, match=message.replace("(", "\\(").replace(")", "\\)")):
        _render(root)


def test_corner_run_that_gave_nothing_says_why(tmp_path):
    root = _project(tmp_path)
    for name in ("full_scale", "dnl_corners", "inl_corners"):
        _drop_line(root / RUN / "spec" / "values.csv", f"{name},tt vout=0.3,")
    path = root / RUN / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "full_scale":
            item.update(status="error", text="1 of 14 runs gave no value: at tt vout=0.3, ngspice: exit code -9")
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="values.csv holds no full_scale figure at tt, vout = 0.3 V; "
                                                       "report.json gives error: 1 of 14 runs gave no value"):
        _render(root)


def test_runs_of_one_configuration_are_refused(tmp_path):
    root = _project(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="hold runs of the same configuration, dac8s"):
        datasheet.render(root / RUN, root / "designs" / "dac8s.toml", root, monte_carlo=root / RUN)


def test_command_writes_the_page_and_its_pictures(tmp_path, monkeypatch):
    root = _project(tmp_path)
    monkeypatch.chdir(root)
    (root / "doc").mkdir()
    assert cli.main(["datasheet", "--from", RUN, "--mc", MONTE_CARLO, "--design", "designs/dac8s.toml",
                     "--config", "signoff/dac8s.toml", "--out", "doc/datasheet_dac8s.rst"]) == 0
    assert (root / "doc" / "datasheet_dac8s.rst").read_text().startswith("dac8s datasheet\n")
    for name in ("dac8s_layout.png", "dac8s_selfcal_grid.png"):
        assert (root / "doc" / name).stat().st_size > 10000


def test_fixture_is_what_its_generator_keeps_of_itself(tmp_path):
    spec = importlib.util.spec_from_file_location("trim", FIXTURE / "trim.py")
    trim = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trim)
    trim.main(FIXTURE / "dac8s", FIXTURE / "dac8s-mc", tmp_path)
    for name in ("dac8s", "dac8s-mc"):
        written = sorted(path.relative_to(tmp_path) for path in (tmp_path / name).rglob("*") if path.is_file())
        committed = sorted(path.relative_to(FIXTURE) for path in (FIXTURE / name).rglob("*") if path.is_file())
        assert written == committed
        assert all((tmp_path / path).read_bytes() == (FIXTURE / path).read_bytes() for path in written)
