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


# NODE BARS

def toy_core(tx2=12, header="* giadu_core, extracted by Magic", reverse_cc=False):
    lines = ["* The cells of bench sp_rx", header,
             ".subckt giadu_core ANT TRX A M B E1 DIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD VSS",
             "X1 ANT A cap_cmim l=7.99u w=7.99u",
             "X2 xtx2_feed VSS cap_cmim l=19.34u w=19.34u",
             ("X3 xtx2_feed M" if reverse_cc else "X3 M xtx2_feed") + " cap_cmim l=10.87u w=10.87u",
             "X4 B xtx1_feed cap_cmim l=6.9u w=6.9u",
             "X5 M xtx1_base VSS VSS npn13g2 nx=1",
             "X6 M xrx1_base E1 VSS npn13g2 nx=1",
             "X7 A xrx1_base cap_cmim l=8.95u w=8.95u"]
    lines += [f"X{10 + k} A xtx2_base VSS VSS npn13g2 nx=1" for k in range(tx2)]
    lines += ["Cw0 A M 2.5e-17", "Cw1 A xtx2_base 7.4e-16", ".ends giadu_core", "", "* coil",
              ".subckt coil p n l=300p", "L1 p x {l}", ".ends coil"]
    return "\n".join(lines) + "\n"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XLC"}


@pytest.fixture
def bars_module():
    load_driver()
    import bars
    return bars


@pytest.mark.parametrize("reverse_cc", [False, True])
def test_bars_move_the_branches(bars_module, reverse_cc):
    text, notes = bars_module.insert_bars(toy_core(reverse_cc=reverse_cc))
    lines = device_lines(text)
    assert text.splitlines()[1].startswith(".subckt giadu_core ANT TRX A M B")
    assert text.rstrip().endswith(".ends giadu_core") and ".subckt coil" not in text
    for k in range(12):
        assert lines[f"X{10 + k}"].split()[1:3] == ["A_bar_tx2", "xtx2_base"]
    expected = ["xtx2_feed", "M_bar_tx2cc"] if reverse_cc else ["M_bar_tx2cc", "xtx2_feed"]
    assert lines["X3"].split()[1:3] == expected
    assert lines["X4"].split()[1:3] == ["B_bar_tx1cc", "xtx1_feed"]
    for name in ("X1", "X2", "X5", "X6", "X7", "Cw0", "Cw1"):
        assert lines[name] in toy_core(reverse_cc=reverse_cc)
    assert lines["LA_bar_tx2"].split()[1:] == ["A", "A_bar_tx2", "17.5p"]
    assert lines["LM_bar_tx2cc"].split()[1:] == ["M", "M_bar_tx2cc", "12.9p"]
    assert lines["LB_bar_tx1cc"].split()[1:] == ["B", "B_bar_tx1cc", "10.5p"]
    assert len(notes) == 3 and "X10, X11" in notes[0] and notes[1].startswith("M: X3 ")


@pytest.mark.parametrize("text, message", [
    (toy_core(tx2=11), "11 npn13g2 devices between A and xtx2_base, expected 12"),
    (toy_core().replace("X4 B xtx1_feed", "X4 B xtx1_node"), "0 cap_cmim devices between B and xtx1_feed"),
    (toy_core().replace("X3 M xtx2_feed", "X3 M VSS"), "0 cap_cmim devices between M and xtx2_feed"),
    (toy_core(header="* giadu_core"), "does not hold the extracted core"),
    (toy_core().replace("\n.ends giadu_core", ""), "no .ends"),
    (toy_core().replace("Cw0 A M", "Cw0 A_bar_tx2 M"), "A_bar_tx2 is already"),
    (toy_core().replace("TRX A M B", "TRX AA M B"), "A is not a port"),
    (toy_core() + toy_core().split("* coil")[0], "2 definitions"),
])
def test_bars_refuse_a_netlist_they_do_not_fit(bars_module, text, message):
    with pytest.raises(bars_module.NetlistError, match=message):
        bars_module.insert_bars(text)


def bar_tree(tmp_path, driver, state="tree X"):
    review = tmp_path / "review"
    for corner in driver.BAR_CORNERS:
        folder = review / "extracted_baseline" / "runs" / f"sp_rx.{corner}" / "spec" / "sp_rx" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(toy_core())
    (review / "extracted_baseline" / "results.json").write_text(
        '{"name": "extracted_baseline", "tree": "%s", "patches": [], "notes": [], "runs": []}' % state)
    copy = tmp_path / "copy"
    (copy / "signoff").mkdir(parents=True)
    (copy / "signoff" / "giadu.toml").write_text(
        '[[cell]]\nname = "giadu_core"\nlayout = "build/layout/giadu_core.gds"\n\n[spice]\n')
    return review, copy


def test_bar_netlists_replace_the_extraction(tmp_path, monkeypatch):
    driver = load_driver()
    review, copy = bar_tree(tmp_path, driver)
    monkeypatch.setattr(driver, "REVIEW_DIR", review)
    notes = driver.bar_netlists(copy, driver.BAR_CORNERS, "tree X")
    assert len(notes) == 3
    assert "LA_bar_tx2 A A_bar_tx2 17.5p" in (copy / "build" / "bars" / "giadu_core.sp").read_text()
    config = (copy / "signoff" / "giadu.toml").read_text()
    assert 'netlist = "build/bars/giadu_core.sp"' in config and "layout =" not in config


def test_bar_netlists_refuse_extractions_that_differ(tmp_path, monkeypatch):
    driver = load_driver()
    review, copy = bar_tree(tmp_path, driver)
    path = review / "extracted_baseline" / "runs" / "sp_rx.ff_cold" / "spec" / "sp_rx" / "ff_cold" / "cells.spice"
    path.write_text(path.read_text().replace("Cw0 A M 2.5e-17", "Cw0 A M 2.6e-17"))
    monkeypatch.setattr(driver, "REVIEW_DIR", review)
    with pytest.raises(Exception, match="at ff_cold differs"):
        driver.bar_netlists(copy, driver.BAR_CORNERS, "tree X")


def test_bar_netlists_refuse_a_stale_baseline(tmp_path, monkeypatch):
    driver = load_driver()
    review, copy = bar_tree(tmp_path, driver, state="tree Y")
    monkeypatch.setattr(driver, "REVIEW_DIR", review)
    with pytest.raises(Exception, match="run it again"):
        driver.bar_netlists(copy, driver.BAR_CORNERS, "tree X")


def test_bar_netlists_refuse_a_config_without_the_layout(tmp_path, monkeypatch):
    driver = load_driver()
    review, copy = bar_tree(tmp_path, driver)
    (copy / "signoff" / "giadu.toml").write_text('[[cell]]\nname = "giadu_core"\n')
    monkeypatch.setattr(driver, "REVIEW_DIR", review)
    with pytest.raises(Exception, match="0 lines"):
        driver.bar_netlists(copy, driver.BAR_CORNERS, "tree X")


def test_bar_netlists_refuse_a_missing_netlist(tmp_path, monkeypatch):
    driver = load_driver()
    review, copy = bar_tree(tmp_path, driver)
    (review / "extracted_baseline" / "runs" / "sp_rx.ff_cold" / "spec" / "sp_rx" / "ff_cold" / "cells.spice").unlink()
    monkeypatch.setattr(driver, "REVIEW_DIR", review)
    with pytest.raises(Exception, match="left no netlist"):
        driver.bar_netlists(copy, driver.BAR_CORNERS, "tree X")
