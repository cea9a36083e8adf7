import pytest

from conftest import CASES
from giadu.netlist import device_value, leaves, probe_names, read_show, resistor_between
from giadu.wrdata import MeasurementError

SCHEMATIC = (CASES / "netlist_schematic.sp").read_text()
EXTRACTED = (CASES / "netlist_extracted.sp").read_text()
SHOW = CASES / "netlist_show.txt"


# FLATTENING

def test_schematic_leaves_take_flat_names():
    found = {leaf.path: leaf for leaf in leaves(SCHEMATIC, "giadu_core", "xcore")}
    assert found["xcore.xtx2.xrb"].nets == ["xcore.btx", "xcore.xtx2.base", "vss"]
    assert found["xcore.xtx1.xrs"].nets == ["trx", "xcore.xtx1.base", "vss"]
    assert found["xcore.xrl"].cell == "rppd"
    assert len(found) == 9


def test_drawn_probe_name():
    assert probe_names("xcore.xtx2.base") == {"xcore.xtx2.base", "xcore.xtx2_base"}
    assert probe_names("xcore.btx") == {"xcore.btx"}


@pytest.mark.parametrize("ends", [("xcore.btx", "xcore.xtx2.base"), ("xcore.xtx2.base", "xcore.btx")])
def test_resistor_in_schematic(ends):
    assert resistor_between(SCHEMATIC, "giadu_core", "xcore", *ends).path == "xcore.xtx2.xrb"


@pytest.mark.parametrize("ends", [("xcore.btx", "xcore.xtx2.base"), ("xcore.xtx2.base", "xcore.btx")])
def test_resistor_in_extraction(ends):
    # drawn net names, and the resistor's ends written in the other order
    assert resistor_between(EXTRACTED, "giadu_core", "xcore", *ends).path == "xcore.x198"


def test_other_stage_is_not_taken():
    assert resistor_between(EXTRACTED, "giadu_core", "xcore", "xcore.btx", "xcore.xtx1.base").path == "xcore.x12"


def test_no_resistor_fails():
    with pytest.raises(MeasurementError, match="0 rppd"):
        resistor_between(EXTRACTED, "giadu_core", "xcore", "xcore.btx", "xcore.a")


def test_two_resistors_fail():
    doubled = EXTRACTED.replace(".ends", "X199 btx xtx2_base VSS rppd l=4.98u w=0.5u\n.ends")
    with pytest.raises(MeasurementError, match="2 rppd"):
        resistor_between(doubled, "giadu_core", "xcore", "xcore.btx", "xcore.xtx2.base")


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no .subckt giadu_core"):
        leaves(SCHEMATIC.replace("giadu_core", "other"), "giadu_core", "xcore")


@pytest.mark.parametrize("edit", [lambda text: text.replace(".ends stage", ""),
                                  lambda text: text.replace("Xtx2 A ANT btx VSS stage", "Xtx2 A ANT VSS stage")])
def test_garbled_netlist_fails(edit):
    with pytest.raises(MeasurementError):
        leaves(edit(SCHEMATIC), "giadu_core", "xcore")


# SHOW LISTING

def test_show_values():
    values = read_show(SHOW, "r_dc")
    assert values == {"n.xcore.x198.nr1": 2668.91, "n.xcore.x12.nr1": 2710.52, "n.xcore.x201.nr1": 1071.07}
    assert device_value(values, "xcore.x198") == 2668.91
    assert device_value(values, "xcore.x12") == 2710.52


def test_show_device_missing_fails():
    with pytest.raises(MeasurementError, match="0 devices inside xcore.x19"):
        device_value(read_show(SHOW, "r_dc"), "xcore.x19")


def test_show_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_show(tmp_path / "resistors.txt", "r_dc")


@pytest.mark.parametrize("edit", [lambda text: text.replace("2668.91", "2668.9l"),
                                  lambda text: text.replace("2710.52", ""),
                                  lambda text: text.replace("r_dc", "r_ac")])
def test_show_garbled_fails(tmp_path, edit):
    path = tmp_path / "resistors.txt"
    path.write_text(edit(SHOW.read_text()))
    with pytest.raises(MeasurementError):
        read_show(path, "r_dc")
