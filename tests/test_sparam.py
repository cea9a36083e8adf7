import cmath
import math
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES, assert_failed, parse_figures, run_module, run_ngspice
from giadu.sparam import (SWEEP_FILES, MeasurementError, at_frequency, figures, passband, read_sweep,
                          reduce_sweeps, stability, touchstone, write_touchstone)

NETWORKS = {
    "pad6": "X1 ant trx pad6",
    "tpad": "X1 ant trx tpad",
    "tpad_flipped": "X1 trx ant tpad",
    "active": "X1 ant trx active",
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {}
    for name, instance in NETWORKS.items():
        folder = tmp_path_factory.mktemp(name)
        shutil.copy(CASES / "sparam_bench.sp", folder)
        (folder / "dut.sp").write_text(
            f".include {CASES / 'sparam_networks.sp'}\n.subckt dut ant trx\n{instance}\n.ends dut\n")
        run_ngspice(folder / "sparam_bench.sp", folder)
        folders[name] = folder
    return folders


def network_of(folder, ports=("ant", "trx")):
    return reduce_sweeps([read_sweep(folder / name) for name in SWEEP_FILES], ports)


def db(value):
    return 20 * math.log10(abs(value))


# KNOWN NETWORKS

def test_matched_pad(runs):
    network = network_of(runs["pad6"])
    s = at_frequency(network)
    assert db(s[1, 0]) == pytest.approx(-6.0, abs=0.01)
    assert db(s[0, 1]) == pytest.approx(-6.0, abs=0.01)
    assert abs(s[0, 0]) < 0.01 and abs(s[1, 1]) < 0.01
    k, mu = stability(network)
    assert np.all(k > 1) and np.all(mu > 1)


def test_asymmetric_pad_ports(runs):
    # Ra = 30 at ANT, Rb = 10 at TRX, Rc = 200 shunt: Zin at ANT is 990/13 and at TRX 470/7
    s11, s22, s21 = 17 / 82, 6 / 41, 25 / 41
    s = at_frequency(network_of(runs["tpad"]))
    np.testing.assert_allclose(s, [[s11, s21], [s21, s22]], atol=1e-6)

    flipped = at_frequency(network_of(runs["tpad_flipped"]))
    np.testing.assert_allclose(flipped, [[s22, s21], [s21, s11]], atol=1e-6)

    swapped = at_frequency(network_of(runs["tpad"], ports=("trx", "ant")))
    np.testing.assert_allclose(swapped, flipped, atol=1e-6)
    assert abs(swapped[0, 0] - s[0, 0]) > 0.05


def test_active_network(runs):
    # alpha = -2 forward, beta = 0.1 reverse, then 45 degrees of matched line at TRX
    turn = cmath.exp(-1j * math.pi / 4)
    expected = np.array([[-1 / 6, turn / 12], [-5 / 3 * turn, 1j / 6]])
    s = at_frequency(network_of(runs["active"]))
    np.testing.assert_allclose(s, expected, atol=1e-6)


def test_cli_figures(runs):
    receive = run_module("giadu.sparam", "--mode", "rx", runs["active"])
    assert receive.returncode == 0, receive.stderr
    rx = parse_figures(receive.stdout)
    assert list(rx) == ["gain_db", "s11_db", "s22_db", "off_gain_db", "k_min", "mu_min", "loop_gain_db"]
    assert rx["loop_gain_db"] == pytest.approx(db(5 / 3 / 12), abs=1e-3)
    assert rx["gain_db"] == pytest.approx(db(5 / 3), abs=1e-3)
    assert rx["off_gain_db"] == pytest.approx(db(1 / 12), abs=1e-3)
    assert rx["s11_db"] == pytest.approx(db(1 / 6), abs=1e-3)

    transmit = run_module("giadu.sparam", "--mode", "tx", runs["active"])
    assert transmit.returncode == 0, transmit.stderr
    tx = parse_figures(transmit.stdout)
    assert tx["gain_db"] == pytest.approx(db(1 / 12), abs=1e-3)
    assert tx["off_gain_db"] == pytest.approx(db(5 / 3), abs=1e-3)
    assert tx["input_rl_db"] == pytest.approx(-db(1 / 6), abs=1e-3)
    assert not list(runs["active"].glob("*.s2p"))


def test_cli_reads_signoff_dir(runs, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs["tpad"]))
    result = run_module("giadu.sparam", "--mode", "rx")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["gain_db"] == pytest.approx(db(25 / 41), abs=1e-4)

    monkeypatch.delenv("SIGNOFF_DIR")
    assert_failed(run_module("giadu.sparam", "--mode", "rx"))


# TOUCHSTONE

def test_touchstone_of_a_run(runs, tmp_path):
    for name in SWEEP_FILES:
        shutil.copy(runs["tpad"] / name, tmp_path)
    result = run_module("giadu.sparam", "--mode", "rx", "--touchstone", "giadu_rx", tmp_path)
    assert result.returncode == 0, result.stderr
    written = skrf.Network(str(tmp_path / "giadu_rx.s2p"))
    assert written.f[0] == pytest.approx(1e9) and written.f[-1] == pytest.approx(60e9)
    assert "receive mode" in written.comments and "port 1 ANT" in written.comments
    np.testing.assert_allclose(written.s, network_of(runs["tpad"]).s, rtol=1e-12, atol=1e-15)


def test_touchstone_round_trip(tmp_path):
    # Ra = 30 at ANT, Rb = 10 at TRX, Rc = 200 shunt, as the tpad network
    s11, s22, s21 = 17 / 82, 6 / 41, 25 / 41
    pad = network([0.5, 1, 24, 60, 61], [[[s11, s21], [s21, s22]]] * 5)
    write_touchstone(tmp_path / "pad.s2p", pad, ["resistive T attenuator"])
    text = (tmp_path / "pad.s2p").read_text()
    assert text.startswith("! resistive T attenuator\n")
    assert "# Hz S RI R 50.0" in text

    read = skrf.Network(str(tmp_path / "pad.s2p"))
    np.testing.assert_allclose(read.f, [1e9, 24e9, 60e9])
    np.testing.assert_allclose(read.z0, 50)
    np.testing.assert_allclose(read.s[:, 0, 0], s11, rtol=1e-12)
    np.testing.assert_allclose(read.s[:, 1, 1], s22, rtol=1e-12)
    np.testing.assert_allclose(read.s[:, 1, 0], s21, rtol=1e-12)


def test_touchstone_other_reference_fails():
    pad = network([1, 24, 60], [STABLE] * 3)
    pad.z0 = 75
    with pytest.raises(MeasurementError, match="50 ohm"):
        touchstone(pad)


@pytest.mark.parametrize("name", ["", "sub/giadu_rx", "giadu_rx.s2p"])
def test_touchstone_name_refused(runs, tmp_path, name):
    for file in SWEEP_FILES:
        shutil.copy(runs["tpad"] / file, tmp_path)
    result = run_module("giadu.sparam", "--mode", "rx", "--touchstone", name, tmp_path)
    assert_failed(result)
    assert not list(tmp_path.rglob("*.s2p"))


# STABILITY

STABLE = [[0.2, 0.05], [2.0, 0.3]]                # K = 4.358, mu = 0.96 / 0.408
MARGINAL = [[0.4, 0.1], [2.0, 0.4]]               # K = 1.704, mu = 0.84 / 0.616
UNSTABLE = [[0.5j, 0.2], [3.0, 0.6]]              # K = 0.7, mu = 0.75 / (0.2925^0.5 + 0.6)


def network(f_ghz, matrices):
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(f_ghz) * 1e9, unit="Hz"),
                        s=np.array(matrices, complex), z0=50)


def test_hand_values():
    k, mu = stability(network([1, 30, 60], [STABLE, MARGINAL, UNSTABLE]))
    np.testing.assert_allclose(k, [4.358, 1.704, 0.7], rtol=1e-9)
    np.testing.assert_allclose(mu, [0.96 / 0.408, 0.84 / 0.616, 0.75 / (0.2925 ** 0.5 + 0.6)], rtol=1e-9)


@pytest.mark.parametrize("order", [[UNSTABLE, MARGINAL, STABLE], [STABLE, MARGINAL, UNSTABLE]])
def test_least_in_both_orders(order):
    result = figures(network([1, 24, 60], order), "rx")
    assert result["k_min"] == pytest.approx(0.7, rel=1e-9)
    assert result["mu_min"] == pytest.approx(0.75 / (0.2925 ** 0.5 + 0.6), rel=1e-9)


@pytest.mark.parametrize("order", [[UNSTABLE, MARGINAL, STABLE], [STABLE, MARGINAL, UNSTABLE]])
def test_loop_gain_largest_in_both_orders(order):
    result = figures(network([1, 24, 60], order), "rx")
    assert result["loop_gain_db"] == pytest.approx(db(0.6), rel=1e-9)


def test_band_edges():
    k, _ = stability(network([0.5, 1, 24, 60, 65], [UNSTABLE, STABLE, MARGINAL, STABLE, UNSTABLE]))
    assert k.min() == pytest.approx(1.704) and k.size == 3


def test_band_not_covered():
    with pytest.raises(MeasurementError, match="covers"):
        stability(network([2, 24, 60], [STABLE] * 3))


# PASSBAND

def resonator(f0, q, gain, reverse, mode):
    """Second-order band-pass as the forward gain of one mode, a flat small reverse gain."""
    f = np.linspace(1e9, 60e9, 5901)
    forward = gain / (1 + 1j * q * (f / f0 - f0 / f))
    s = np.full((f.size, 2, 2), 0.1, complex)
    s[:, 1, 0], s[:, 0, 1] = (forward, reverse) if mode == "rx" else (reverse, forward)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("mode", ["rx", "tx"])
def test_passband_of_a_resonator(mode):
    f0, q = 23e9, 4.0
    half = 1 / (2 * q)
    peak, low, high = passband(resonator(f0, q, 8.0, 0.01, mode), mode)
    assert peak == pytest.approx(f0, abs=10e6)
    # a 3 dB drop is not exactly half power, so the edges are solved for 10^(-0.3)
    spread = math.sqrt(10 ** 0.3 - 1) * half
    assert low == pytest.approx(f0 * (math.sqrt(1 + spread ** 2) - spread), rel=1e-4)
    assert high == pytest.approx(f0 * (math.sqrt(1 + spread ** 2) + spread), rel=1e-4)


def test_passband_reads_the_forward_gain_of_its_mode():
    # the tx mode must read S12, so a peak put in S21 alone is not seen there
    network = resonator(23e9, 4.0, 8.0, 0.01, "rx")
    with pytest.raises(MeasurementError, match="runs past"):
        passband(network, "tx")


def test_passband_past_the_sweep_fails():
    with pytest.raises(MeasurementError, match="runs past"):
        passband(resonator(23e9, 0.3, 8.0, 0.01, "rx"), "rx")


def test_band_figures_of_the_cli_mode():
    result = figures(resonator(23e9, 4.0, 8.0, 0.01, "tx"), "tx", band=True)
    assert result["peak_ghz"] == pytest.approx(23.0, abs=0.01)
    assert result["band_low_ghz"] < 23.0 < result["band_high_ghz"]
    assert result["gain_db"] == pytest.approx(db(8.0 / (1 + 4j * (24 / 23 - 23 / 24))), abs=1e-9)


# BROKEN INPUT

def corrupt(folder, tmp_path, name, edit):
    for file in SWEEP_FILES:
        shutil.copy(folder / file, tmp_path)
    path = tmp_path / name
    path.write_text(edit(path.read_text()))
    return tmp_path


def replace_field(text, line, field, value):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[field] = value
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


EDITS = {
    "truncated line": ("sp_trx.txt", lambda text: text.rstrip()[:-20] + "\n", "fields under a header"),
    "garbled number": ("sp_ant.txt", lambda text: replace_field(text, 40, 3, "-7.9268x93e-03"), "unreadable"),
    "nan": ("sp_ant.txt", lambda text: replace_field(text, 47, 5, "nan"), "not a finite"),
    "missing column": ("sp_trx.txt", lambda text: "\n".join(" ".join(line.split()[:-1])
                                                            for line in text.splitlines()) + "\n", "columns"),
    "short sweep": ("sp_ant.txt", lambda text: "\n".join(text.splitlines()[:100]) + "\n", "different frequency"),
    "no 24 GHz point": ("sp_ant.txt", lambda text: "\n".join(line for line in text.splitlines()
                                                             if not line.startswith(" 2.40000000e+10")) + "\n",
                        "different frequency"),
    "no final newline": ("sp_trx.txt", lambda text: text.rstrip("\n"), "cut short"),
    "exponent cut": ("sp_trx.txt", lambda text: text.rstrip()[:-1] + "\n", "unreadable"),
    "empty": ("sp_ant.txt", lambda text: "", "empty"),
}


def test_unbroken_copy_passes(runs, tmp_path):
    folder = corrupt(runs["tpad"], tmp_path, "sp_ant.txt", lambda text: text)
    assert run_module("giadu.sparam", "--mode", "rx", folder).returncode == 0


@pytest.mark.parametrize("case", EDITS)
def test_broken_input_fails(runs, tmp_path, case):
    name, edit, message = EDITS[case]
    folder = corrupt(runs["tpad"], tmp_path, name, edit)
    result = run_module("giadu.sparam", "--mode", "rx", folder)
    assert_failed(result)
    assert message in result.stderr


@pytest.mark.parametrize("keep, message", [
    (lambda number, line: number < 100, "covers"),
    (lambda number, line: not line.startswith(" 2.40000000e+10"), "no point at 24 GHz"),
])
def test_sweeps_cut_alike_fail(runs, tmp_path, keep, message):
    for name in SWEEP_FILES:
        lines = (runs["tpad"] / name).read_text().splitlines()
        kept = [line for number, line in enumerate(lines) if keep(number, line)]
        (tmp_path / name).write_text("\n".join(kept) + "\n")
    result = run_module("giadu.sparam", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert message in result.stderr


def test_same_excitation_fails(runs, tmp_path):
    shutil.copy(runs["tpad"] / "sp_ant.txt", tmp_path / "sp_ant.txt")
    shutil.copy(runs["tpad"] / "sp_ant.txt", tmp_path / "sp_trx.txt")
    result = run_module("giadu.sparam", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert "independent" in result.stderr


def test_missing_file_fails(runs, tmp_path):
    shutil.copy(runs["tpad"] / "sp_ant.txt", tmp_path)
    result = run_module("giadu.sparam", "--mode", "tx", tmp_path)
    assert_failed(result)
    assert "sp_trx.txt" in result.stderr
