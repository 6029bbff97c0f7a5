import shutil

from necma import cli, design, order

from conftest import ROOT, TABLES

RECORD = ROOT / "designs" / "dac8s.toml"


def test_committed_record_equals_a_fresh_one(tmp_path, monkeypatch):
    committed = design.load(RECORD)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "dac8s.limits.toml", tmp_path / "signoff")
    table = tmp_path / "build" / "order" / "switching_order.toml"
    table.parent.mkdir(parents=True)
    rows = ",\n".join(f"  {list(row)}" for row in committed.order)
    table.write_text(f"[switching_order]\nseed = {order.SEARCH_SEED}\nsteps = {order.SEARCH_STEPS}\n"
                     f"rows = [\n{rows},\n]\n")
    monkeypatch.chdir(tmp_path)
    fresh = tmp_path / "dac8s.toml"
    assert cli.main(["design", "--bits", "8", "--unary-bits", "6", "--unit-current", "1u",
                     "--limits", "signoff/dac8s.limits.toml", "--order", "build/order/switching_order.toml",
                     "--out", str(fresh), "--tables", str(TABLES)]) == 0
    assert fresh.read_text() == RECORD.read_text()


def test_record_holds_one_cell_for_every_step():
    record = design.load(RECORD)
    places = sorted(value for row in record.order for value in row)
    assert places == list(range(1, 65))
    assert record.unary.cells == 63 and record.unary.units == 4 and len(record.bit) == 2
