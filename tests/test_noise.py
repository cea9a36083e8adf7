import math

import pytest
from scipy.constants import Boltzmann

from conftest import CASES, assert_failed, parse_figures, run_module, run_ngspice
from giadu.noise import MeasurementError, nf_db

LOSS_DB = 6.0


def pad_nf_db(celsius):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)


@pytest.fixture(scope="module")
def pad_runs(tmp_path_factory):
    folders = {}
    deck = (CASES / "noise_pad.sp").read_text()
    assert deck.count(".temp 85\n") == 1
    for celsius in (85.0, 16.85):
        folder = tmp_path_factory.mktemp("noise")
        (folder / "noise_pad.sp").write_text(deck.replace(".temp 85\n", f".temp {celsius}\n"))
        run_ngspice(folder / "noise_pad.sp", folder)
        folders[celsius] = folder
    return folders


@pytest.mark.parametrize("celsius", [85.0, 16.85])
def test_pad_noise_figure(pad_runs, celsius):
    result = run_module("giadu.noise", pad_runs[celsius])
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"nf_db": pytest.approx(pad_nf_db(celsius), abs=0.05)}


def test_pad_at_t0_reads_its_loss(pad_runs):
    result = run_module("giadu.noise", pad_runs[16.85])
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(LOSS_DB, abs=0.01)


def test_source_noise_alone_is_3db():
    assert nf_db(math.sqrt(4 * Boltzmann * 290 * 50)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_squared_density_is_refused():
    with pytest.raises(MeasurementError):
        nf_db(4 * Boltzmann * 290 * 50)


# BROKEN INPUT

EDITS = {
    "garbled": lambda text: text.replace("e-09", "e-0g", 1),
    "nan": lambda text: text.replace(text.split()[-1], "nan"),
    "truncated": lambda text: text.rstrip()[:-12] + "\n",
    "no final newline": lambda text: text.rstrip(),
    "wrong columns": lambda text: text.replace("onoise_spectrum", "onoise_total"),
    "no data": lambda text: text.splitlines()[0] + "\n",
    "other frequency": lambda text: text.replace("2.40000000e+10", "2.50000000e+10"),
}


@pytest.mark.parametrize("case", EDITS)
def test_broken_input_fails(pad_runs, tmp_path, case):
    text = (pad_runs[85.0] / "noise.txt").read_text()
    broken = EDITS[case](text)
    assert broken != text
    (tmp_path / "noise.txt").write_text(broken)
    assert_failed(run_module("giadu.noise", tmp_path))


def test_missing_file_fails(tmp_path):
    assert_failed(run_module("giadu.noise", tmp_path))


def test_missing_folder_fails(tmp_path):
    assert_failed(run_module("giadu.noise", tmp_path / "absent"))


# SWEEP

def write_sweep(path, frequencies, densities):
    lines = ["frequency inoise_spectrum onoise_spectrum"]
    lines += [f"{f:.8e} {d:.8e} {6 * d:.8e}" for f, d in zip(frequencies, densities)]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reads_its_24_ghz_point(tmp_path):
    write_sweep(tmp_path / "noise.txt", [23.75e9, 24e9, 24.25e9], [2e-9, 1e-9, 3e-9])
    result = run_module("giadu.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(
        10 * math.log10(1 + 1e-18 / (4 * Boltzmann * 290 * 50)), abs=1e-4)


def test_sweep_not_rising_fails(tmp_path):
    write_sweep(tmp_path / "noise.txt", [24.25e9, 24e9, 23.75e9], [2e-9, 1e-9, 3e-9])
    result = run_module("giadu.noise", tmp_path)
    assert_failed(result)
    assert "does not rise" in result.stderr
