from conftest import CASES, ROOT
from necma import cli


def test_views_write_every_cell(tmp_path, capsys):
    assert cli.main(["views", "--design", str(ROOT / "designs" / "dac6.toml"), "--out", str(tmp_path)]) == 0
    for name in ("unit_source", "dummy", "switch_pair", "driver"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith("*")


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
