import pytest

from conftest import CASES, ROOT
from necma import design


def test_record_holds_the_first_cut(record):
    assert record.bits == 6
    assert record.unit_source == design.Device(2.2, 4.0)
    assert record.dummy == record.unit_source
    assert record.bias_diode == record.unit_source
    assert record.switch_pair == design.Device(1.0, 0.5)
    assert record.driver_nfet == design.Device(0.42, 0.15)
    assert record.driver_pfet == design.Device(1.0, 0.15)
    assert [bit.units for bit in record.bit] == [1, 2, 4, 8, 16, 32]
    assert all(bit.unit == record.unit_source for bit in record.bit)
    assert record.reference.units == 1


@pytest.mark.parametrize("case, message", [
    ("design_garbled.toml", "is not valid TOML"),
    ("design_binary.toml", "is not"),
    ("design_nokit.toml", "kit 'nokit' is not supported"),
    ("design_off_grid.toml", "off the 5 nm grid"),
    ("design_missing_bit.toml", "expected 6 \\[\\[bit\\]\\] tables, found 5"),
    ("design_wrong_units.toml", "units = 31, expected 32"),
    ("design_text_width.toml", "is not a number"),
])
def test_bad_record_fails_clearly(case, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(CASES / case)


def test_missing_record():
    with pytest.raises(design.DesignError, match="not found"):
        design.load(ROOT / "designs" / "absent.toml")


def test_width_below_the_kit_minimum(record):
    data = {"name": "x", "bits": 1, "unit_current_a": 1e-6, "vdd_v": 1.8,
            "unit_source": {"w_um": 0.4, "l_um": 4.0}}
    with pytest.raises(design.DesignError, match="below the 01v8 minimum"):
        design.parse(data | {"dummy": {"w_um": 1, "l_um": 1}, "bias_diode": {"w_um": 1, "l_um": 1},
                             "switch_pair": {"w_um": 1, "l_um": 1},
                             "driver": {"nfet_w_um": 1, "nfet_l_um": 1, "pfet_w_um": 1, "pfet_l_um": 1},
                             "bit": [{"index": 0, "units": 1, "unit_w_um": 1, "unit_l_um": 1}],
                             "reference": {"units": 1, "unit_w_um": 1, "unit_l_um": 1}})
