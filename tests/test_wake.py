import math

import numpy as np
import pytest

from conftest import assert_failed, parse_figures, run_module
from giadu.wake import MeasurementError, en_edge, wake_figures

TONE = 24e9
EDGE = 5e-9
STOP = 65e-9
EMF = 0.01


def record(envelope, stop=STOP, step=2e-12, edges=(EDGE,)):
    time = np.arange(0, stop + step / 2, step)
    en = np.zeros_like(time)
    for k, edge in enumerate(edges):
        en = np.where(time >= edge, 1.2 if k % 2 == 0 else 0.0, en)
    tone = np.where(time >= EDGE, EMF * np.sin(2 * math.pi * TONE * (time - EDGE)), 0.0)
    gain = np.where(time >= EDGE, envelope(np.maximum(time - EDGE, 0)), 0.0)
    return time, en, tone, 0.5 * gain * np.roll(tone, 3)


def rising(tau, final=2.0):
    return lambda t: final * (1 - np.exp(-t / tau))


def write(folder, columns):
    header = " " + " ".join(f"{name:<15}" for name in ["time", "v(en0)", "v(src)", "v(p)"])
    np.savetxt(folder / "wake.txt", np.column_stack(columns), fmt="% .8e", header=header, comments="")
    return folder


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_exponential_wake(tau):
    # within 1 dB once 1 - exp(-t/tau) reaches 10^(-1/20)
    figures = wake_figures(*record(rising(tau)))
    assert figures["wake_ns"] == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e9, abs=0.3)
    # the final value is read at about 58 ns after the edge
    assert figures["wake_gain_db"] == pytest.approx(20 * math.log10(2.0 * (1 - math.exp(-58e-9 / tau))), abs=0.01)


def test_overshoot_counts_until_it_has_decayed():
    figures = wake_figures(*record(lambda t: 2.0 * (1 + 0.3 * np.exp(-t / 10e-9))))
    assert figures["wake_ns"] == pytest.approx(10 * math.log(0.3 / (10 ** (1 / 20) - 1)), abs=0.3)


def test_awake_at_once():
    figures = wake_figures(*record(lambda t: 2.0 + 0 * t))
    assert figures["wake_ns"] == pytest.approx(0.25, abs=0.01)


def test_gain_still_rising_fails():
    with pytest.raises(MeasurementError, match="not steady"):
        wake_figures(*record(rising(20e-9)))


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="less than 50 ns"):
        wake_figures(*record(rising(5e-9), stop=40e-9))


def test_coarse_steps_fail():
    with pytest.raises(MeasurementError, match="too coarse"):
        wake_figures(*record(rising(5e-9), step=5e-12))


def test_en_edges():
    time, en, _, _ = record(rising(5e-9))
    assert en_edge(time, en) == pytest.approx(EDGE, abs=2e-12)
    time, en, _, _ = record(rising(5e-9), edges=(EDGE, 20e-9, 30e-9))
    with pytest.raises(MeasurementError, match="3 times"):
        en_edge(time, en)
    with pytest.raises(MeasurementError, match="start low"):
        en_edge(time, 1.2 - en)


def test_cli(tmp_path):
    result = run_module("giadu.wake", write(tmp_path, record(rising(5e-9))))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["wake_ns", "wake_gain_db"]
    assert figures["wake_ns"] == pytest.approx(11.08, abs=0.3)


def test_cli_missing_file_fails(tmp_path):
    assert_failed(run_module("giadu.wake", tmp_path))


def test_cli_garbled_file_fails(tmp_path):
    write(tmp_path, record(rising(5e-9)))
    path = tmp_path / "wake.txt"
    rows = path.read_text().splitlines(keepends=True)
    rows[100] = rows[100][:30] + "\n"
    path.write_text("".join(rows))
    assert_failed(run_module("giadu.wake", tmp_path))


def test_cli_swapped_columns_fail(tmp_path):
    write(tmp_path, record(rising(5e-9)))
    path = tmp_path / "wake.txt"
    text = path.read_text()
    path.write_text(text.replace("v(src)", "v(xx)", 1).replace("v(p)  ", "v(src)", 1).replace("v(xx)", "v(p) ", 1))
    assert_failed(run_module("giadu.wake", tmp_path))
