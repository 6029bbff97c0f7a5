import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from necma import cli, gmid, pelgrom, sizing, spice

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "dac6.limits.toml"


def test_views_write_every_cell(tmp_path, capsys):
    out = tmp_path / "build"
    assert cli.main(["views", "--design", str(ROOT / "designs" / "dac6.toml"), "--out", str(out)]) == 0
    for name in ("dac6_unit_source", "dac6_dummy", "dac6_bias_diode", "dac6_switch_pair", "dac6_driver", "dac6"):
        assert (out / "gds" / f"{name}.gds").stat().st_size > 0
        assert (out / "spice" / f"{name}.spice").read_text().startswith("*")
    assert os.listdir(tmp_path) == ["build"]


def test_failed_views_leave_the_old_ones(tmp_path, capsys):
    out = tmp_path / "build"
    assert cli.main(["views", "--design", str(ROOT / "designs" / "dac6.toml"), "--out", str(out)]) == 0
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    assert cli.main(["views", "--design", str(CASES / "design_short_switch.toml"), "--out", str(out)]) == 2
    assert "too short to carry their contacts" in capsys.readouterr().err
    after = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    assert after == before
    assert os.listdir(tmp_path) == ["build"]


def test_failed_views_into_a_new_folder_write_nothing(tmp_path, capsys):
    assert cli.main(["views", "--design", str(CASES / "design_short_switch.toml"), "--out", str(tmp_path / "build")]) == 2
    assert os.listdir(tmp_path) == []


def test_views_without_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["views", "--design", str(ROOT / "designs" / "dac6.toml"), "--out", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_views_of_a_nokit_record(tmp_path, capsys):
    assert cli.main(["views", "--design", str(CASES / "design_nokit.toml"), "--out", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_views_of_a_garbled_record(tmp_path, capsys):
    assert cli.main(["views", "--design", str(CASES / "design_garbled.toml"), "--out", str(tmp_path)]) == 2
    assert "is not valid TOML" in capsys.readouterr().err


# design records

@pytest.mark.parametrize("name", ["../../escape", "a/b", "my dac", "driver"])
def test_bad_name_is_refused_before_anything_is_written(name, tmp_path, monkeypatch, capsys):
    work = tmp_path / "one" / "two"
    work.mkdir(parents=True)
    monkeypatch.chdir(work)
    # the missing tables show that the name is checked first
    assert cli.main(["design", "--name", name, "--tables", str(tmp_path / "absent")]) == 2
    assert f"name {name!r} is refused" in capsys.readouterr().err
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_bits_are_refused_before_anything_is_written(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["design", "--bits", "9", "--tables", str(tmp_path / "absent")]) == 2
    assert "bits = 9 is refused" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


@pytest.fixture
def quick(monkeypatch):
    """A sizing with fewer samples and a coarser search, for tests of the record's path and name."""
    goals = sizing.goals_from_limits
    monkeypatch.setattr(sizing, "goals_from_limits",
                        lambda path, **values: goals(path, samples=20_000, gm_id_step=0.5, **values))


@pytest.mark.parametrize("options, path, name", [
    (["--name", "dacx"], "designs/dacx.toml", "dacx"),
    (["--bits", "4"], "designs/dac4.toml", "dac4"),
    (["--name", "dacx", "--out", "elsewhere/x.toml"], "elsewhere/x.toml", "dacx"),
])
def test_record_path_follows_the_name(options, path, name, quick, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["design", "--tables", str(TABLES), "--limits", str(LIMITS)] + options) == 0
    assert [str(item.relative_to(tmp_path)) for item in tmp_path.rglob("*.toml")] == [path]
    text = (tmp_path / path).read_text()
    assert tomllib.loads(text)["name"] == name
    assert f"necma design --bits {tomllib.loads(text)['bits']} --unit-current 1u --name {name}" in text
    assert str(tmp_path) not in text and str(ROOT) not in text and "build/tables" not in text


# necma dac

def test_dac_refuses_zero_and_negative_currents_with_the_served_range(quick, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    messages = []
    for value in ("0", "-1u"):
        out = tmp_path / value
        assert cli.main(["dac", "--bits", "5", "--unit-current", value, "--tables", str(TABLES),
                         "--out", str(out)]) == 2
        error = capsys.readouterr().err
        assert "is not a positive current" not in error
        messages.append(error.replace("of 0 A", "of I").replace("of -1 uA", "of I"))
        assert not out.exists()
    assert messages[0] == messages[1]
    assert re.fullmatch(r"necma: a unit current of I is refused, because at 5 bits the search finds a unit with the "
                        r"saturation margin and the sigma\(I\)/I limit only from \S+ \w+ to \S+ \w+\n", messages[0])


def test_dac_builds_missing_tables_first(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    calls = []

    def build(out, corners, devices, workers):
        calls.append((devices, [corner.name for corner in corners]))
        paths = [Path(out) / f"{device}_{corner.name}.npz" for device in devices for corner in corners]
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(TABLES / path.name, path)
        return paths

    def size(tables, corners, goals, a_vt):
        raise sizing.SizingError("stopped after the tables")

    monkeypatch.setattr(gmid, "build", build)
    monkeypatch.setattr(pelgrom, "extract_all", lambda folder, workers: pelgrom.load(TABLES / "pelgrom.json"))
    monkeypatch.setattr(sizing, "size", size)
    built = tmp_path / "tables"
    assert cli.main(["dac", "--bits", "5", "--unit-current", "2u", "--tables", str(built),
                     "--out", str(tmp_path / "dac5")]) == 2
    captured = capsys.readouterr()
    assert "necma: stopped after the tables" in captured.err
    lines = captured.out.splitlines()
    assert lines[0].startswith(f"building 14 gm/ID tables and the mismatch record that {built} lacks")
    corners = [corner.name for corner in spice.corners(LIMITS)]
    expected = sorted(f"{device} at {corner}" for device in ("nfet", "pfet") for corner in corners)
    assert sorted(f"{devices[0]} at {names[0]}" for devices, names in calls) == expected
    assert sorted(line.split(":")[0] for line in lines[1:15]) == expected
    assert len(lines) == 17
    assert (built / "pelgrom.json").is_file() and not (tmp_path / "dac5").exists()
