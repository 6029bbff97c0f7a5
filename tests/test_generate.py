import dataclasses
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from necma import benches, design, generate, lef, sizing, specification, views
from necma.layout.geometry import LayoutError

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / specification.TEMPLATE_LIMITS
TEMPLATE = ROOT / specification.TEMPLATE_DESIGN


@pytest.fixture
def tables():
    if not (TABLES / "pfet_tt.npz").is_file():
        pytest.fail(f"{TABLES} holds no tables; run make tables first")
    return TABLES


@pytest.fixture
def quick(monkeypatch):
    """A sizing with fewer samples and a coarser search, for tests of the files rather than the sizes."""
    goals = sizing.goals_from_limits
    monkeypatch.setattr(sizing, "goals_from_limits",
                        lambda path, **values: goals(path, samples=20_000, gm_id_step=0.5, **values))


def _run(bits, current, tables, **options):
    return generate.run(bits, current, tables=tables, limits=LIMITS, template_design=TEMPLATE, **options)


def _files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# refusals, each before a file is written

@pytest.mark.parametrize("bits", [3, 9])
def test_bits_outside_4_to_8_are_refused(bits, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(design.DesignError, match=f"bits = {bits} is refused, because the generator serves 4 to 8"):
        _run(bits, 1e-6, tmp_path / "absent")
    assert os.listdir(tmp_path) == []


def _spied_refusal(bits, tables, monkeypatch):
    """Refuse 1 mA at bits, with no search, and return the message, the range and what it was found from."""
    seen = {}
    served_currents = sizing.served_currents

    def spy(*arguments, **options):
        seen["arguments"] = arguments
        seen["range"] = served_currents(*arguments, **options)
        return seen["range"]

    def search(*arguments):
        raise AssertionError("the search ran for a refused current")

    with monkeypatch.context() as patch:
        patch.setattr(sizing, "served_currents", spy)
        patch.setattr(sizing, "search", search)
        with pytest.raises(sizing.SizingError) as refused:
            generate.size(generate.check(bits, 1e-3), specification.load(LIMITS, TEMPLATE), tables)
    return str(refused.value), seen["range"], seen["arguments"]


def test_both_ends_of_the_printed_range_at_two_resolutions(tables, quick, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    greatest_of = {}
    for bits in (5, 8):
        message, (least, greatest), (loaded, corners, goals, a_vt, sigma_limit) = \
            _spied_refusal(bits, tables, monkeypatch)
        assert message == (f"a unit current of 1 mA is refused, because at {bits} bits the search finds a unit with "
                           f"the saturation margin and the sigma(I)/I limit only from {sizing.amps(least)} to "
                           f"{sizing.amps(greatest)}")
        assert least < greatest
        greatest_of[bits] = greatest

        def at(current):
            return dataclasses.replace(goals, unit_current_a=current)

        # just inside, the search's own test accepts a unit that is one of its candidates
        for current in (least, greatest):
            unit = sizing.served_unit(loaded, corners, at(current), a_vt, sigma_limit)
            assert unit in set(sizing._unit_candidates(loaded.get("pfet", "tt"), at(current)))
            assert sizing._candidate(loaded, corners, at(current), a_vt, sigma_limit, 0.0, *unit) is not None

        # just outside, the check that size() makes before the search refuses, whatever the order of the corners
        for current in (least / 1.01, greatest * 1.01):
            assert not sizing.serves(loaded, corners, at(current), a_vt, sigma_limit)
        assert not sizing.serves(loaded, corners[::-1], at(greatest * 1.01), a_vt, sigma_limit)
        assert sizing.serves(loaded, corners[::-1], at(greatest), a_vt, sigma_limit)

    # the 8-bit limit on sigma(I)/I takes the upper end well below that of 5 bits
    assert greatest_of[8] < 0.7 * greatest_of[5]
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("limits, bits, unary_bits, current", [
    (LIMITS, 8, 0, 4e-6),
    (ROOT / "signoff" / "dac8s.limits.toml", 8, 6, 1e-6),
])
def test_range_check_agrees_with_the_candidate_test(limits, bits, unary_bits, current, tables):
    loaded = generate.gmid.Tables(tables)
    corners = generate.spice.corners(limits)
    goals = sizing.goals_from_limits(limits, bits=bits, unary_bits=unary_bits, unit_current_a=current,
                                     samples=20_000, gm_id_step=0.5)
    sigma_limit, _ = sizing.required_sigma(goals, sizing.linearity_of(goals))
    a_vt = 6.0
    typical = loaded.get("pfet", "tt")
    units = sorted(set(sizing._unit_candidates(typical, goals)))
    close = [unit for unit in units
             if sizing._sigma(typical, goals, a_vt, unit[1], unit[0], vds=0.5)[0] <= 1.05 * sigma_limit]
    source = sizing._sources(loaded, goals)
    picked = close[::max(1, len(close) // 8)] + [sizing.served_unit(loaded, corners, goals, a_vt, sigma_limit)]
    verdicts = [(sizing._candidate(loaded, corners, goals, a_vt, sigma_limit, 0.0, *unit) is not None,
                 sizing._accepts(loaded, corners, goals, a_vt, sigma_limit, *unit, source, list(corners)))
                for unit in picked]
    assert [full for full, _ in verdicts] == [fast for _, fast in verdicts]
    assert {full for full, _ in verdicts} == {True, False}


def test_range_without_tables(tmp_path):
    goals = sizing.goals_from_limits(LIMITS, bits=5)
    with pytest.raises(generate.gmid.TableError, match="not found"):
        sizing.served_currents(generate.gmid.Tables(tmp_path), generate.spice.corners(LIMITS), goals, 6.0, 0.03)


@pytest.mark.parametrize("current", [float("nan"), float("inf"), "1u", True])
def test_unit_current_that_is_no_number(current, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(generate.GenerateError, match="is not a number of amperes"):
        _run(5, current, tmp_path / "absent")
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("name", ["a/b", "../escape", "..", "my dac", "5bits", "driver", ""])
def test_bad_names_are_refused(name, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(design.DesignError, match=f"name {name!r} is refused"):
        _run(5, 2e-6, tmp_path / "absent", name=name)
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("out", ["designs", "designs/dac5", "signoff/x", "./signoff/../designs"])
def test_project_folders_are_refused_as_output(out, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(generate.GenerateError, match="is refused, because (designs|signoff)/ holds"):
        _run(5, 2e-6, tmp_path / "absent", out=out)
    assert os.listdir(tmp_path) == []


def test_missing_template_is_refused_before_the_sizing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(specification.SpecificationError, match="template limits file .*not found"):
        generate.run(5, 2e-6, tables=tmp_path / "absent", limits=tmp_path / "absent.toml",
                     template_design=TEMPLATE)
    (tmp_path / "garbled.toml").write_text("kind = \n")
    with pytest.raises(specification.SpecificationError, match="is not valid TOML"):
        generate.run(5, 2e-6, tables=tmp_path / "absent", limits=tmp_path / "garbled.toml",
                     template_design=TEMPLATE)
    assert os.listdir(tmp_path) == ["garbled.toml"]


def _small_builders(monkeypatch, calls):
    """Builders that copy the project's tables instead of sweeping the kit, so that a test stays short."""
    def build(out, corners, devices, workers):
        calls.append((devices, [corner.name for corner in corners], workers))
        paths = []
        for device in devices:
            for corner in corners:
                path = Path(out) / f"{device}_{corner.name}.npz"
                path.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(TABLES / path.name, path)
                paths.append(path)
        return paths

    def extract_all(folder, workers):
        calls.append(("pelgrom", workers))
        return generate.pelgrom.load(TABLES / "pelgrom.json")

    monkeypatch.setattr(generate.gmid, "build", build)
    monkeypatch.setattr(generate.pelgrom, "extract_all", extract_all)


def test_missing_tables_are_built_before_the_sizing(tables, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    calls = []
    _small_builders(monkeypatch, calls)

    def size(tables, corners, goals, a_vt):
        raise sizing.SizingError("stopped after the tables")

    monkeypatch.setattr(sizing, "size", size)
    built = tmp_path / "tables"
    with pytest.raises(sizing.SizingError, match="stopped after the tables"):
        _run(5, 2e-6, built)
    lines = capsys.readouterr().out.splitlines()
    corners = [corner.name for corner in generate.spice.corners(LIMITS)]
    expected = {f"{device} at {corner}: {built / f'{device}_{corner}.npz'}" for device in ("nfet", "pfet")
                for corner in corners}
    assert set(lines[1:15]) == expected and len(lines) == 17
    assert lines[0].startswith(f"building 14 gm/ID tables and the mismatch record that {built} lacks, on ")
    assert lines[15].startswith("nfet mismatch, A_VT ") and lines[16].startswith("pfet mismatch, A_VT ")
    assert all(workers == 1 for _, _, workers in calls[:-1]) and calls[-1][0] == "pelgrom"
    assert sorted(os.listdir(built)) == sorted([f"{device}_{corner}.npz" for device in ("nfet", "pfet")
                                                for corner in corners] + ["pelgrom.json"])

    # a second run finds them all and builds nothing
    calls.clear()
    with pytest.raises(sizing.SizingError, match="stopped after the tables"):
        _run(5, 2e-6, built)
    assert calls == [] and capsys.readouterr().out == ""
    assert os.listdir(tmp_path) == ["tables"]


def test_only_the_missing_table_is_built(tables, tmp_path, monkeypatch, capsys):
    built = tmp_path / "tables"
    shutil.copytree(TABLES, built, ignore=shutil.ignore_patterns("pfet_ss_cold.npz", "runs", "pelgrom"))
    calls = []
    _small_builders(monkeypatch, calls)
    written = generate.build_tables(built, generate.spice.corners(LIMITS))
    assert written == [built / "pfet_ss_cold.npz"]
    assert calls == [(("pfet",), ["ss_cold"], 1)]
    assert capsys.readouterr().out.splitlines()[0] == \
        f"building 1 gm/ID table that {built} lacks, on {generate.spice.cores()} cores"


def test_failed_table_build_writes_no_block(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def build(out, corners, devices, workers):
        raise generate.spice.SpiceError("ngspice is not on PATH")

    monkeypatch.setattr(generate.gmid, "build", build)
    with pytest.raises(generate.spice.SpiceError, match="ngspice is not on PATH"):
        _run(5, 2e-6, tmp_path / "tables")
    assert os.listdir(tmp_path) == []


def test_disagreeing_mismatch_is_not_written(tables, tmp_path, monkeypatch):
    built = tmp_path / "tables"
    shutil.copytree(TABLES, built, ignore=shutil.ignore_patterns("pelgrom.json", "runs", "pelgrom"))
    results = generate.pelgrom.load(TABLES / "pelgrom.json")
    monkeypatch.setattr(generate.pelgrom, "extract_all", lambda folder, workers: [
        dataclasses.replace(result, agrees=result.device != "pfet") for result in results])
    with pytest.raises(generate.GenerateError, match="mismatch of pfet disagrees with the kit's constant"):
        generate.build_tables(built, generate.spice.corners(LIMITS))
    assert not (built / "pelgrom.json").exists()


# the chain

def test_dac6_chain(tables, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = _run(6, 1e-6, tables)
    out = tmp_path / "build" / "dac6"
    assert result.request.out == generate.BUILD / "dac6"
    assert _files(tmp_path) == sorted(
        [f"build/dac6/benches/{name}.sp" for name in benches.NAMES]
        + ["build/dac6/datasheet.rst", "build/dac6/designs/dac6.toml", "build/dac6/signoff/dac6.limits.toml",
           "build/dac6/signoff/dac6.toml", "build/dac6/signoff/spice.toml"]
        + [f"build/dac6/{kind}/{name}.{kind}" for kind in ("gds", "spice")
           for name in ("dac6_unit_source", "dac6_dummy", "dac6_bias_diode", "dac6_switch_pair", "dac6_driver",
                        "dac6")]
        + ["build/dac6/lef/dac6.lef"])

    # the sizing of the committed record, under the block's own folder
    # apart from the header, which names the command that wrote each
    def body(path):
        return [line for line in path.read_text().splitlines() if not line.startswith("#")]

    assert body(out / "designs" / "dac6.toml") == body(ROOT / "designs" / "dac6.toml")
    for name in benches.NAMES:
        committed = (ROOT / "benches" / f"{name}.sp").read_text()
        assert (out / "benches" / f"{name}.sp").read_text() == committed.replace(
            "from designs/dac6.toml", "from build/dac6/designs/dac6.toml")
    assert "written by necma.netlist from build/dac6/designs/dac6.toml" in (out / "spice" / "dac6.spice").read_text()

    limits = tomllib.loads((out / "signoff" / "dac6.limits.toml").read_text())
    locked = tomllib.loads(LIMITS.read_text())
    assert [row["name"] for row in limits["spec"]] == [row["name"] for row in locked["spec"]]
    configuration = tomllib.loads((out / "signoff" / "dac6.toml").read_text())
    assert configuration["include"] == ["build/dac6/signoff/dac6.limits.toml", "build/dac6/signoff/spice.toml"]
    setting = tomllib.loads((out / "signoff" / "spice.toml").read_text())
    assert setting == tomllib.loads((ROOT / "signoff" / "spice.toml").read_text())
    assert configuration["cell"] == [{"name": "dac6", "lef": "build/dac6/lef/dac6.lef"}]
    assert (out / "lef" / "dac6.lef").read_text().count("MACRO dac6\n") == 1

    sheet = (out / "datasheet.rst").read_text()
    assert "necma dac --bits 6 --unit-current 1u --name dac6" in sheet
    assert "``signoff run build/dac6/signoff/dac6.toml``" in sheet
    assert "D0 to D5" in sheet and "0.42 / 0.5" in sheet and "194.1" in sheet
    assert set(result.seconds) == {"tables", "sizing", "drawing", "writing"}
    assert str(tmp_path) not in "".join(path.read_text() for path in out.rglob("*.toml"))


def test_chain_files_pass_signoff_validate_and_survive_a_failed_drawing(tables, quick, tmp_path, monkeypatch):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    monkeypatch.chdir(tmp_path)
    _run(6, 1e-6, tables, name="dacx")
    for path in ("build/dacx/signoff/dacx.limits.toml", "build/dacx/signoff/dacx.toml"):
        result = subprocess.run([signoff, "validate", path], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    # a second block of the same name whose drawing fails leaves the first whole
    before = {path: path.read_bytes() for path in (tmp_path / "build").rglob("*") if path.is_file()}

    def fails(record, out):
        raise LayoutError("planted failure")

    monkeypatch.setattr(views, "write", fails)
    with pytest.raises(LayoutError, match="planted failure"):
        _run(6, 1.5e-6, tables, name="dacx")
    after = {path: path.read_bytes() for path in (tmp_path / "build").rglob("*") if path.is_file()}
    assert after == before
    assert os.listdir(tmp_path / "build") == ["dacx"]


def test_dac5_chain_of_2ua(tables, quick, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = _run(5, 2e-6, tables)
    out = tmp_path / "build" / "dac5"
    assert result.record.bits == 5
    assert (out / "gds" / "dac5.gds").stat().st_size > 0
    assert "dc vcode 0 31 1" in (out / "benches" / "transfer.sp").read_text()
    limits = tomllib.loads((out / "signoff" / "dac5.limits.toml").read_text())
    area = next(row for row in limits["spec"] if row["name"] == "area")
    assert area["max"] == 7500


def test_dac5_writers_without_the_layout(tables, quick, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(views, "write", lambda record, out: views.Views([], out, None))
    result = _run(5, 2e-6, tables)
    out = tmp_path / "build" / "dac5"
    assert result.record.bits == 5 and result.record.unit_current_a == 2e-6
    assert tomllib.loads((out / "designs" / "dac5.toml").read_text())["bits"] == 5
    assert "ibias ibias 0 2u" in (out / "benches" / "step.sp").read_text()
    assert ".param rload=15.2k cload=1p tsettle=200n" in (out / "benches" / "step.sp").read_text()
    assert "necma dac --bits 5 --unit-current 2u --name dac5" in (out / "signoff" / "dac5.limits.toml").read_text()


def test_sizing_takes_the_area_bound_of_the_block(tables, tmp_path, monkeypatch):
    seen = {}

    def size(tables, corners, goals, a_vt):
        seen["bound"] = goals.max_block_area_um2
        raise sizing.SizingError("stopped after the goals")

    monkeypatch.setattr(sizing, "size", size)
    request = generate.check(8, 1e-6)
    with pytest.raises(sizing.SizingError, match="stopped"):
        generate.size(request, specification.load(LIMITS, TEMPLATE), tables)
    assert seen["bound"] == 60000


# views

def test_views_write_every_cell(record, tmp_path):
    written = views.write(record, tmp_path / "out")
    assert written.names == ["dac6_unit_source", "dac6_dummy", "dac6_bias_diode", "dac6_switch_pair", "dac6_driver",
                             "dac6"]
    for name in written.names:
        assert written.gds(name).stat().st_size > 0
        assert written.spice(name).read_text().startswith("*")
    abstract = written.lef("dac6").read_text()
    assert abstract.startswith("# dac6, written by necma.lef from dac6.gds, drawn by necma.views from ")
    assert "SIZE 66.63 BY 43.18 ;" in abstract
    assert sorted(os.listdir(tmp_path / "out" / "lef")) == ["dac6.lef"]
    assert os.listdir(tmp_path) == ["out"]


def test_views_of_a_bit_with_its_own_unit(record, tmp_path):
    narrow = dataclasses.replace(record.bit[5], unit=dataclasses.replace(record.unit_source, w_um=0.975))
    written = views.write(dataclasses.replace(record, bit=record.bit[:5] + (narrow,)), tmp_path)
    assert "dac6_unit_source_b5" in written.names
    text = written.spice("dac6_unit_source_b5").read_text()
    assert ".subckt dac6_unit_source_b5 VDD IBIAS X" in text and "W=0.975 L=3.5" in text
    assert written.gds("dac6_unit_source_b5").stat().st_size > 0
    assert ".subckt dac6_unit_source_b5 VDD IBIAS X" in written.spice("dac6").read_text()


def test_failed_views_leave_the_old_ones(record, tmp_path):
    out = tmp_path / "out"
    views.write(record, out)
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    broken = dataclasses.replace(record, name="dacx", bits=4, bit=record.bit[:4])
    with pytest.raises((LayoutError, ValueError)):
        views.write(dataclasses.replace(broken, switch_pair=design.Device(0.42, 0.01)), out)
    assert {path: path.read_bytes() for path in out.rglob("*") if path.is_file()} == before
    assert os.listdir(tmp_path) == ["out"]


def test_failed_abstract_leaves_the_old_views(record, monkeypatch, tmp_path):
    out = tmp_path / "out"
    views.write(record, out)
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}

    def fails(gds_path, lef_path, source=None):
        raise lef.LefError(f"layout {gds_path} cannot be read: planted failure")

    monkeypatch.setattr(lef, "write", fails)
    with pytest.raises(lef.LefError, match="planted failure"):
        views.write(record, out)
    assert {path: path.read_bytes() for path in out.rglob("*") if path.is_file()} == before


def test_views_without_pdk_root(record, monkeypatch, tmp_path):
    from necma import kit

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        views.write(record, tmp_path / "out")
    assert os.listdir(tmp_path) == []
