import importlib.util

import pytest

from conftest import ROOT


def load_driver():
    spec = importlib.util.spec_from_file_location("review_run", ROOT / "review" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tinoise_spectrum\tvoltage
Values:
 0\t2.400000e+10
\t3.000000e-09
\t1.500000e-09
"""


def test_raw_first_point(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    values = load_driver().read_raw(path)
    assert values == pytest.approx({"frequency": 24e9, "onoise_spectrum": 3e-9, "inoise_spectrum": 1.5e-9})


@pytest.mark.parametrize("cut", ["Values:", "Variables:"])
def test_raw_without_a_section_fails(tmp_path, cut):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(cut, "Other:"))
    with pytest.raises(Exception):
        load_driver().read_raw(path)


def test_raw_garbled_value_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("3.000000e-09", "3.0x0e-09"))
    with pytest.raises(ValueError):
        load_driver().read_raw(path)


@pytest.mark.parametrize("device, group", [
    ("q.xcore.xrx1.xq3.qnpn13g2", "RX1 transistors"),
    ("n.xcore.xtx2.xrs.nrppd", "TX2 RS (rppd)"),
    ("r.xcoils.xla.r1", "coil LA"),
    ("n.xcore.xbias.xmpout.nsg13_lv_pmos", "bias cell, every device"),
])
def test_noise_contributor_groups(device, group):
    assert load_driver().contributor(device) == group


def test_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 18.35\nnot a figure\nnf_db = 4.39\n")
    (tmp_path / "post.log").write_text("peak_ghz = 22.5\n")
    assert load_driver().read_figures(tmp_path) == pytest.approx({"gain_db": 18.35, "nf_db": 4.39, "peak_ghz": 22.5})
