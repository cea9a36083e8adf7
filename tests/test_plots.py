import math
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES, assert_failed, run_module
from giadu import noise, plots, sparam
from giadu.wrdata import MeasurementError

F0 = 24e9
PERIOD = 1 / F0
BENCH_CORNERS = {"sp_rx": plots.TOUCHSTONE_CORNERS, "sp_tx": plots.TOUCHSTONE_CORNERS, "noise_rx": plots.CORNERS,
                 "p1db_tx": plots.CORNERS, "function": ("tt",)}


def uneven_time(stop, step, seed=3):
    """Time points of a variable-step transient, largest step below step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.0, int(2.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# ENVELOPE

@pytest.mark.parametrize("frequency", [F0, 24.25e9])
def test_envelope_of_a_sine(frequency):
    time = uneven_time(20e-9, 2e-12)
    values = 0.3 + 3.7e-3 * np.sin(2 * np.pi * frequency * time + 0.4) + 1e-3 * np.sin(4 * np.pi * F0 * time)
    middle, amplitude = plots.envelope(time, values)
    assert middle.size == 480
    assert middle[0] == pytest.approx(PERIOD / 2)
    np.testing.assert_allclose(amplitude, 3.7e-3, rtol=0.01)


@pytest.mark.parametrize("before, after", [(1e-3, 20e-3), (20e-3, 1e-3)])
def test_envelope_step_lands_at_its_time(before, after):
    step_time = 10.31e-9
    time = uneven_time(20e-9, 2e-12)
    values = np.where(time < step_time, before, after) * np.sin(2 * np.pi * F0 * time)
    middle, amplitude = plots.envelope(time, values)
    crossed = (amplitude > (before + after) / 2) if after > before else (amplitude < (before + after) / 2)
    first = middle[np.argmax(crossed)]
    assert abs(first - step_time) < PERIOD
    assert amplitude[0] == pytest.approx(before, rel=0.01)
    assert amplitude[-1] == pytest.approx(after, rel=0.01)


def test_envelope_refuses_a_coarse_step():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasurementError, match="too coarse"):
        plots.envelope(time, np.sin(2 * np.pi * F0 * time))


def test_envelope_refuses_time_backwards():
    time = uneven_time(1e-9, 2e-12)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasurementError, match="backwards"):
        plots.envelope(time, np.sin(2 * np.pi * F0 * time))


# SYNTHETIC RUN TREE

def write_wrdata(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_cells(folder, core="* giadu_core, extracted by Magic"):
    (folder / "cells.spice").write_text(
        f"* The cells of the bench\n{core}\n.subckt giadu_core ANT TRX\n.ends\n* coil\n.subckt coil p n\n.ends\n")


def amplifier(frequency, gain):
    """Band-pass forward gain from ANT to TRX with unequal port matches."""
    forward = gain / (1 + 3j * (frequency / F0 - F0 / frequency))
    s = np.zeros((frequency.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0], s[:, 0, 1] = 0.4, 0.2, forward, 0.01
    return s


def write_sweeps(folder, s):
    frequency = np.linspace(1e9, 60e9, 237)
    root = math.sqrt(sparam.Z0)
    for name, excited in zip(sparam.SWEEP_FILES, (0, 1)):
        incident = np.zeros((frequency.size, 2), complex)
        incident[:, excited] = 1 / (2 * root)
        reflected = np.einsum("fij,fj->fi", s, incident)
        voltage = root * (incident + reflected)
        current = (incident - reflected) / root
        columns = [frequency]
        for value in (voltage[:, 0], -current[:, 0], voltage[:, 1], -current[:, 1]):
            columns += [value.real, value.imag]
        names = ["frequency"] + [name for name in sparam.SWEEP_COLUMNS for _ in range(2)]
        write_wrdata(folder / name, names, columns)


def write_levels(folder, gain):
    time = np.arange(6001) * 0.5e-12
    for k, pin in enumerate((-40, -20, -15, -10, -5), start=1):
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)) * np.sin(2 * np.pi * F0 * time)
        output = 0.5 * np.tanh(gain * source / 2 / 0.5)
        write_wrdata(folder / f"p1db_{k}.txt", ["time", "v(src)", "v(ant)"], [time, source, output])


def write_direction(folder):
    time = np.arange(20001) * 1e-12
    direction = np.where(time < 8e-9, 0.0, 1.2)
    ant = 6.32e-3 * np.where(time < 8e-9, 0.5, 5.0) * np.sin(2 * np.pi * F0 * time)
    trx = 6.32e-3 * np.where(time < 8e-9, 5.0, 0.5) * np.sin(2 * np.pi * 24.25e9 * time)
    write_wrdata(folder / plots.DIRECTION_FILE, ["time", "v(dir)", "v(ant)", "v(trx)", "v(xcore.xrx1.base)"],
                 [time, direction, ant, trx, 0 * time + 0.9])


def build_tree(root):
    run = root / "run"
    for bench, corners in BENCH_CORNERS.items():
        for number, corner in enumerate(corners):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            write_cells(folder)
            if bench in ("sp_rx", "sp_tx"):
                s = amplifier(np.linspace(1e9, 60e9, 237), 8 + number)
                if bench == "sp_tx":
                    s = s[:, ::-1, ::-1]
                write_sweeps(folder, s)
                network = sparam.reduce_sweeps([sparam.read_sweep(folder / name) for name in sparam.SWEEP_FILES])
                sparam.write_touchstone(folder / plots.TOUCHSTONE_NAMES[bench[-2:]], network,
                                        [f"Giadu {sparam.MODE_NAMES[bench[-2:]]}, port 1 ANT, port 2 TRX"])
            elif bench == "noise_rx":
                frequency = np.linspace(18e9, 30e9, 49)
                density = (1.0 + 0.1 * number) * 1e-9 * (1 + ((frequency - F0) / 10e9) ** 2)
                write_wrdata(folder / "noise.txt", noise.NOISE_COLUMNS, [frequency, density, 6 * density])
            elif bench == "p1db_tx":
                write_levels(folder, 8 + number)
            else:
                write_direction(folder)
    (root / "trim").mkdir()
    shutil.copy(CASES / "plots_samples.csv", root / "trim" / "samples.csv")
    (root / "records").mkdir()
    shutil.copy(CASES / "plots_compression.csv", root / "records" / "compression.csv")
    return root


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return build_tree(tmp_path_factory.mktemp("plots"))


@pytest.fixture
def copy(tree, tmp_path):
    shutil.copytree(tree, tmp_path / "tree", symlinks=True)
    return tmp_path / "tree"


def generate(root):
    return run_module("giadu.plots", "--run", root / "run", "--trim", root / "trim", "--records", root / "records",
                      "--commit", "0123abc", "--out", root / "out")


# WHOLE RUN

@pytest.fixture(scope="module")
def generated(tree, tmp_path_factory):
    root = tmp_path_factory.mktemp("generated") / "tree"
    shutil.copytree(tree, root)
    result = generate(root)
    assert result.returncode == 0, result.stderr
    return root


def test_plots_of_a_whole_tree(generated):
    written = sorted(path.name for path in (generated / "out").iterdir())
    touchstones = [f"giadu_{mode}_{corner}.s2p" for mode in ("rx", "tx")
                   for corner in ("tt", "ss_cold", "ss_hot", "ff_cold")]
    assert written == sorted(["giadu_sparameters.png", "giadu_noise.png", "giadu_compression.png",
                              "giadu_direction.png", "giadu_trim.png", *touchstones])
    for path in (generated / "out").glob("*.png"):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < path.stat().st_size <= plots.MAX_PNG_BYTES


@pytest.mark.parametrize("mode", ["rx", "tx"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold"])
def test_datasheet_touchstone_keeps_its_ports(generated, mode, corner):
    written = skrf.Network(str(generated / "out" / f"giadu_{mode}_{corner}.s2p"))
    swept = sparam.reduce_sweeps([sparam.read_sweep(generated / "run" / "spec" / f"sp_{mode}" / corner / name)
                                  for name in sparam.SWEEP_FILES])
    np.testing.assert_allclose(written.s, swept.s, rtol=1e-12, atol=1e-15)

    # each corner's run has its own gain, 8 dB at tt to 11 dB at ff_cold, so a swapped corner shows
    gain = sparam.at_frequency(written)[(1, 0) if mode == "rx" else (0, 1)]
    assert abs(gain) == pytest.approx(8.0 + plots.TOUCHSTONE_CORNERS.index(corner), rel=1e-6)
    assert "giadu.plots" in written.comments and f"sp_{mode} run of commit 0123abc at {corner}" in written.comments
    assert str(generated) not in written.comments
    assert "extracted" in written.comments and "port 1 ANT" in written.comments


def test_captions_name_the_commit_and_no_folder(tree):
    networks = plots.sparameter_networks(tree / "run")
    figure = plots.sparameter_figure(networks, "0123abc")
    caption = " ".join(text.get_text() for text in figure.texts)
    assert "commit 0123abc at tt, ss_hot and ff_cold" in caption
    assert str(tree) not in caption and "/" not in caption


def test_trim_counts_failed_samples(tree):
    _, samples = plots.trim_samples(tree / "trim")
    assert samples["ss_cold"]["failed"] == 1 and len(samples["ss_cold"]["code"]) == 7
    assert samples["tt"]["code"][0] == 13 and samples["tt"]["trimmed"][0] == pytest.approx(1.03)


def test_noise_sweep_reports_24_ghz(tree):
    sweeps = plots.noise_sweeps(tree / "run")
    frequency, nf, report = sweeps["ss_hot"]
    assert frequency.size == 49 and nf[np.argmin(abs(frequency - F0))] == pytest.approx(report)
    assert np.argmin(nf) == 24


# BROKEN INPUT

def remove(path):
    shutil.rmtree(path) if path.is_dir() else path.unlink()


def rewrite(path, edit):
    path.write_text(edit(path.read_text()))


def drop_column(text, name):
    lines = text.splitlines()
    index = lines[0].split().index(name)
    return "\n".join(" ".join(field for k, field in enumerate(line.split()) if k != index) for line in lines) + "\n"


BREAKS = {
    "no run folder": (lambda root: remove(root / "run"), "not a run folder"),
    "no corner": (lambda root: remove(root / "run/spec/sp_tx/ss_hot"), "no sp_tx run at ss_hot"),
    "no function run": (lambda root: remove(root / "run/spec/function"), "no function run at tt"),
    "no level file": (lambda root: remove(root / "run/spec/p1db_tx/ff_cold/p1db_4.txt"), "p1db_4.txt"),
    "schematic core": (lambda root: write_cells(root / "run/spec/noise_rx/tt", "* giadu_core"), "extracted"),
    "no dir column": (lambda root: rewrite(root / "run/spec/function/tt" / plots.DIRECTION_FILE,
                                           lambda text: drop_column(text, "v(dir)")), "v(dir)"),
    "garbled noise": (lambda root: rewrite(root / "run/spec/noise_rx/tt/noise.txt",
                                           lambda text: text.replace("e-09", "e-0g", 1)), "unreadable"),
    "single noise point": (lambda root: rewrite(root / "run/spec/noise_rx/ff_cold/noise.txt",
                                                lambda text: "\n".join(line for k, line in enumerate(text.splitlines())
                                                                       if k in (0, 25)) + "\n"), "covers"),
    "no touchstone": (lambda root: remove(root / "run/spec/sp_rx/tt/giadu_rx.s2p"), "no Touchstone file"),
    "no ss_cold touchstone": (lambda root: remove(root / "run/spec/sp_tx/ss_cold/giadu_tx.s2p"),
                              "sp_tx/ss_cold/giadu_tx.s2p: no Touchstone file"),
    "no ss_cold run": (lambda root: remove(root / "run/spec/sp_rx/ss_cold"), "no sp_rx run at ss_cold"),
    "ss_cold schematic core": (lambda root: write_cells(root / "run/spec/sp_tx/ss_cold", "* giadu_core"),
                               "sp_tx/ss_cold/cells.spice: giadu_core is not the extracted core"),
    "stale ff_cold touchstone": (lambda root: shutil.copy(root / "run/spec/sp_tx/ss_cold/giadu_tx.s2p",
                                                          root / "run/spec/sp_tx/ff_cold/giadu_tx.s2p"),
                                 "sp_tx/ff_cold/giadu_tx.s2p: does not match"),
    "stale touchstone": (lambda root: shutil.copy(root / "run/spec/sp_rx/ss_hot/giadu_rx.s2p",
                                                  root / "run/spec/sp_rx/tt/giadu_rx.s2p"), "does not match"),
    "garbled touchstone": (lambda root: rewrite(root / "run/spec/sp_tx/tt/giadu_tx.s2p",
                                                lambda text: text.replace("# Hz S RI R 50.0", "# Hz S XY")),
                           "giadu_tx.s2p"),
    "no model record": (lambda root: remove(root / "records/compression.csv"), "compression.csv"),
    "model without source line": (lambda root: rewrite(root / "records/compression.csv",
                                                       lambda text: text.split("\n", 1)[1]), "'#' line"),
    "model level missing": (lambda root: rewrite(root / "records/compression.csv",
                                                 lambda text: text.rstrip().rsplit("\n", 1)[0] + "\n"), "29 levels"),
    "model garbled": (lambda root: rewrite(root / "records/compression.csv",
                                           lambda text: text.replace("-22.500", "-22.5x0")), "not a number"),
    "model column renamed": (lambda root: rewrite(root / "records/compression.csv",
                                                  lambda text: text.replace("pout_dbm", "pout")), "columns"),
    "no trim samples": (lambda root: remove(root / "trim/samples.csv"), "samples.csv"),
    "trim corner missing": (lambda root: rewrite(root / "trim/samples.csv",
                                                 lambda text: "\n".join(line for line in text.splitlines()
                                                                        if not line.startswith("ff_cold,")) + "\n"),
                            "no trimmed sample at ff_cold"),
    "trim code out of range": (lambda root: rewrite(root / "trim/samples.csv",
                                                    lambda text: text.replace(",ok,0.01,1.03,13,", ",ok,0.01,1.03,32,")),
                               "code 32"),
    "trim field missing": (lambda root: rewrite(root / "trim/samples.csv",
                                                lambda text: text.replace(",ok,0.01,1.03,13,", ",ok,0.01,1.03,13")),
                           "fields"),
    "trim failure without message": (lambda root: rewrite(root / "trim/samples.csv",
                                                          lambda text: text.replace(
                                                              '"target beyond code 0, error at code 0 is -4.1%"', "")),
                                     "without a message"),
}


@pytest.mark.parametrize("case", BREAKS)
def test_broken_input_fails(copy, case):
    edit, message = BREAKS[case]
    edit(copy)
    result = generate(copy)
    assert_failed(result)
    assert message in result.stderr
    assert not (copy / "out").exists()
