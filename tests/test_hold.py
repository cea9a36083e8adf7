import math

import numpy as np
import pytest

from conftest import assert_failed, parse_figures, run_module
from giadu.hold import MeasurementError, read_hold, window_outputs

TONE = 24e9
OMEGA = 2 * math.pi * TONE
STOP = 20e-9


def time_grid(stop=STOP, largest=1e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * largest, largest, int(2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def emf(level_dbm, time):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) * np.sin(OMEGA * time)


def write_hold(path, time, source, ant, names=("time", "v(src)", "v(ant)")):
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack([time, source, ant]), fmt="% .8e", header=header, comments="")


def output_amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_steady_output_reads_the_same_in_every_window():
    time = time_grid()
    ant = output_amplitude(6.0) * np.cos(OMEGA * time + 0.3) + 0.2 * np.cos(2 * OMEGA * time) + 0.4
    outputs = window_outputs(time, ant)
    assert outputs.size == 10
    assert outputs == pytest.approx(np.full(10, 6.0), abs=1e-4)


def test_output_that_steps_between_windows_spreads_by_the_step():
    time = time_grid()
    level = np.where((time > 13e-9) & (time < 16e-9), 7.5, 6.0)
    ant = output_amplitude(6.0) * 10 ** ((level - 6.0) / 20) * np.sin(OMEGA * time)
    outputs = window_outputs(time, ant)
    assert outputs.max() - outputs.min() == pytest.approx(1.5, abs=1e-3)


def test_output_before_ten_ns_is_left_out():
    time = time_grid()
    ant = output_amplitude(5.0) * np.sin(OMEGA * time) * np.where(time < 9.5e-9, 3.0, 1.0)
    outputs = window_outputs(time, ant)
    assert outputs.max() - outputs.min() < 1e-3


def test_record_cut_short_fails(tmp_path):
    time = time_grid(stop=15e-9)
    write_hold(tmp_path / "hold_1.txt", time, emf(-14, time), 0.3 * np.sin(OMEGA * time))
    with pytest.raises(MeasurementError, match="ends at 15"):
        read_hold(tmp_path / "hold_1.txt")


def test_coarse_step_fails(tmp_path):
    time = time_grid(largest=4e-12)
    write_hold(tmp_path / "hold_1.txt", time, emf(-14, time), 0.3 * np.sin(OMEGA * time))
    with pytest.raises(MeasurementError, match="too coarse"):
        read_hold(tmp_path / "hold_1.txt")


def test_wrong_columns_fail(tmp_path):
    time = time_grid()
    write_hold(tmp_path / "hold_1.txt", time, emf(-14, time), 0.3 * np.sin(OMEGA * time),
               names=("time", "v(src)", "v(trx)"))
    with pytest.raises(MeasurementError, match="columns"):
        read_hold(tmp_path / "hold_1.txt")


def test_cli_prints_the_worst_level(tmp_path):
    time = time_grid()
    write_hold(tmp_path / "hold_1.txt", time, emf(-15, time), output_amplitude(5.7) * np.sin(OMEGA * time))
    swing = np.where((time > 12e-9) & (time < 14e-9), 0.8, 0.0)
    write_hold(tmp_path / "hold_2.txt", time, emf(-14.5, time),
               output_amplitude(6.2) * 10 ** (swing / 20) * np.sin(OMEGA * time))
    result = run_module("giadu.hold", "--levels", 2, tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["spread_db"] == pytest.approx(0.8, abs=2e-3)
    assert "level 1: input -15.000 dBm" in result.stderr


def test_cli_fails_on_a_missing_level(tmp_path):
    time = time_grid()
    write_hold(tmp_path / "hold_1.txt", time, emf(-15, time), 0.3 * np.sin(OMEGA * time))
    assert_failed(run_module("giadu.hold", "--levels", 2, tmp_path))
