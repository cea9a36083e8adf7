import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_failed, parse_figures, run_module, run_ngspice
from giadu.combiner import SWEEP_FILES, phase_spread, read_network

Z0 = 50.0
FREQUENCIES = np.linspace(22e9, 26e9, 17)

# Arm impedances from COM, P0, P1, P2 and P3 to the hub, and each port's line in
# degrees at 24 GHz, as in combiner_networks.sp
ARMS = {
    "star_p0": lambda w: [20, 60 + 1 / (1j * w * 0.5e-12), 30, 30, 30],
    "star_p3": lambda w: [20, 30, 30, 30, 60 + 1j * w * 0.3e-9],
    "star_lines": lambda w: [100, 40, 40, 40, 40],
}
LINES = {"star_lines": [0, 175, 185, 180, 180]}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {}
    for name in ARMS:
        folder = tmp_path_factory.mktemp(name)
        (folder / "benches").mkdir()
        (folder / "cells").mkdir()
        shutil.copy(ROOT / "benches" / "combiner.sp", folder / "benches")
        (folder / "cells" / "combiner.sp").write_text(
            f".include {CASES / 'combiner_networks.sp'}\n"
            f".subckt combiner COM P0 P1 P2 P3 VSS\nX1 COM P0 P1 P2 P3 VSS {name}\n.ends combiner\n")
        run_ngspice(folder / "benches" / "combiner.sp", folder / "benches")
        folders[name] = folder / "benches"
    return folders


# HAND VALUES

def star(name, f):
    """S of a star of arms between 50 ohm ports, from its node equation."""
    arms = np.array(ARMS[name](2 * math.pi * f), complex)
    g = 1 / (arms + Z0)
    s = 2 * Z0 * np.outer(g, g) / g.sum()
    for j in range(5):
        impedance = arms[j] + 1 / (g.sum() - g[j])
        s[j, j] = (impedance - Z0) / (impedance + Z0)
    turn = np.exp(-1j * np.radians(LINES.get(name, [0] * 5)) * f / 24e9)
    return turn[:, None] * s * turn[None, :]


def db(value):
    return 20 * math.log10(abs(value))


def expected(name):
    s = [star(name, f) for f in FREQUENCIES]
    outputs = range(1, 5)
    return {
        "excess_loss_db": max(-db(m[k, 0]) for m in s for k in outputs) - 10 * math.log10(4),
        "isolation_db": min(-db(m[i, j]) for m in s for i in outputs for j in outputs if i != j),
        "match_db": max(db(m[k, k]) for m in s for k in range(5)),
    }


def worst_path(name):
    loss = {(k, f): -db(star(name, f)[k, 0]) for k in range(1, 5) for f in FREQUENCIES}
    return max(loss, key=loss.get)


# KNOWN NETWORKS

@pytest.mark.parametrize("name", ["star_p0", "star_p3", "star_lines"])
def test_five_port_against_hand_values(runs, name):
    network = read_network(runs[name])
    np.testing.assert_allclose(network.f, FREQUENCIES, rtol=1e-9)
    for k, f in enumerate(FREQUENCIES):
        np.testing.assert_allclose(network.s[k], star(name, f), atol=1e-6)


def test_cases_pick_different_worst_paths():
    assert worst_path("star_p0") == (1, 22e9)
    assert worst_path("star_p3") == (4, 26e9)


@pytest.mark.parametrize("name", ["star_p0", "star_p3"])
def test_cli_picks_the_worst(runs, name):
    result = run_module("giadu.combiner", runs[name])
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["excess_loss_db", "isolation_db", "match_db", "phase_spread_deg"]
    for figure, value in expected(name).items():
        assert figures[figure] == pytest.approx(value, abs=1e-3), figure
    assert figures["phase_spread_deg"] < 90


def test_cli_phase_spread_across_180_degrees(runs):
    result = run_module("giadu.combiner", runs["star_lines"])
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["phase_spread_deg"] == pytest.approx(10.0, abs=1e-3)
    # 10/69 on every path, 29/69 reflected at COM and 3/23 at the outputs
    assert figures["excess_loss_db"] == pytest.approx(-db(10 / 69) - 10 * math.log10(4), abs=1e-3)
    assert figures["match_db"] == pytest.approx(db(29 / 69), abs=1e-3)


def test_cli_reads_signoff_dir(runs, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs["star_p3"]))
    result = run_module("giadu.combiner")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["match_db"] == pytest.approx(expected("star_p3")["match_db"], abs=1e-3)

    monkeypatch.delenv("SIGNOFF_DIR")
    assert_failed(run_module("giadu.combiner"))


# PHASE SPREAD

@pytest.mark.parametrize("degrees, spread", [
    ([0, 0, 0, 0], 0),
    ([10, -10, 0, 5], 20),
    ([175, -175, 180, 180], 10),
    ([0, 90, 180, 270], 270),
    ([-179, 179, 1, -1], 182),
])
def test_phase_spread(degrees, spread):
    assert phase_spread(np.exp(1j * np.radians(degrees))) == pytest.approx(spread, abs=1e-9)


# BROKEN INPUT

def copy_run(folder, tmp_path):
    for file in SWEEP_FILES:
        shutil.copy(folder / file, tmp_path)
    return tmp_path


def replace_field(text, line, field, value):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[field] = value
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


EDITS = {
    "garbled number": ("sp_p1.txt", lambda text: replace_field(text, 9, 7, "3.1x415e-01"), "unreadable"),
    "truncated line": ("sp_p3.txt", lambda text: text.rstrip()[:-30] + "\n", "fields under a header"),
    "no final newline": ("sp_com.txt", lambda text: text.rstrip("\n"), "cut short"),
    "missing column": ("sp_p2.txt", lambda text: "\n".join(" ".join(line.split()[:-2])
                                                           for line in text.splitlines()) + "\n", "columns"),
    "short sweep": ("sp_p0.txt", lambda text: "\n".join(text.splitlines()[:12]) + "\n", "different frequency"),
    "empty": ("sp_p2.txt", lambda text: "", "empty"),
}


def test_unbroken_copy_passes(runs, tmp_path):
    assert run_module("giadu.combiner", copy_run(runs["star_p0"], tmp_path)).returncode == 0


@pytest.mark.parametrize("case", EDITS)
def test_broken_sweep_fails(runs, tmp_path, case):
    name, edit, message = EDITS[case]
    folder = copy_run(runs["star_p0"], tmp_path)
    (folder / name).write_text(edit((folder / name).read_text()))
    result = run_module("giadu.combiner", folder)
    assert_failed(result)
    assert message in result.stderr


@pytest.mark.parametrize("name", SWEEP_FILES)
def test_missing_sweep_fails(runs, tmp_path, name):
    folder = copy_run(runs["star_p0"], tmp_path)
    (folder / name).unlink()
    result = run_module("giadu.combiner", folder)
    assert_failed(result)
    assert name in result.stderr


def test_repeated_excitation_fails(runs, tmp_path):
    folder = copy_run(runs["star_p0"], tmp_path)
    shutil.copy(folder / "sp_p0.txt", folder / "sp_p1.txt")
    result = run_module("giadu.combiner", folder)
    assert_failed(result)
    assert "independent" in result.stderr


@pytest.mark.parametrize("keep, message", [
    (lambda number: number < 14, "covers"),
    (lambda number: number != 9, "no point at 24 GHz"),
])
def test_sweeps_cut_alike_fail(runs, tmp_path, keep, message):
    for name in SWEEP_FILES:
        lines = (runs["star_p0"] / name).read_text().splitlines()
        kept = [line for number, line in enumerate(lines) if keep(number)]
        (tmp_path / name).write_text("\n".join(kept) + "\n")
    result = run_module("giadu.combiner", tmp_path)
    assert_failed(result)
    assert message in result.stderr
