import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_failed, parse_figures
from giadu import trim
from giadu.trim import NotSettled, TrimError

TARGET = 10.0e-3


def linear_table(at_zero, step=0.3e-3):
    return {code: at_zero - step * code for code in range(32)}


def counted(table):
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]
    return measure, calls


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SEARCH

@pytest.mark.parametrize("at_zero, code", [
    (16.1e-3, 20),                 # 10.1 mA at 20, 9.8 mA at 21
    (16.2e-3, 21),                 # 10.2 mA at 20, 9.9 mA at 21
])
def test_nearer_bracketing_code(at_zero, code):
    result = trim.search(linear_table(at_zero).__getitem__, TARGET)
    assert result.code == code
    assert result.current == pytest.approx(linear_table(at_zero)[code])


@pytest.mark.parametrize("code", [0, 7, 20, 31])
def test_exact_hit(code):
    table = {c: TARGET + 0.3e-3 * (code - c) for c in range(32)}
    assert trim.search(table.__getitem__, TARGET).code == code


def test_target_beyond_code_zero_fails():
    with pytest.raises(TrimError, match="beyond code 0"):
        trim.search(linear_table(9.9e-3, 0.1e-3).__getitem__, TARGET)


def test_target_beyond_code_31_fails():
    with pytest.raises(TrimError, match="beyond code 31"):
        trim.search(linear_table(20.0e-3, 0.3e-3).__getitem__, TARGET)


def test_non_monotonic_table_fails():
    table = linear_table(16.1e-3)
    table[23] = table[15] + 0.1e-3
    with pytest.raises(TrimError, match="does not fall"):
        trim.search(table.__getitem__, TARGET)


def test_search_cost_and_seeded_reading():
    table = linear_table(16.1e-3)
    measure, calls = counted(table)
    result = trim.search(measure, TARGET, readings={20: table[20]})
    assert result.code == 20
    assert 20 not in calls
    assert len(calls) <= trim.BITS + 1


def test_bad_reading_fails():
    table = linear_table(16.1e-3)
    table[15] = float("nan")
    with pytest.raises(TrimError, match="code 15"):
        trim.search(table.__getitem__, TARGET)


# STABLE READING

def step_response(stop, tau=7.5e-9, before=9.7e-3, after=10.0e-3):
    time = np.linspace(0, stop, int(stop / 0.05e-9) + 1)
    current = np.where(time < trim.SWITCH_S, before,
                       after + (before - after) * np.exp(-(time - trim.SWITCH_S) / tau))
    return time, current


def test_settled_reading_known_answer():
    time, current = step_response(60e-9)
    assert trim.stable_reading(time, current) == pytest.approx(10.0e-3, rel=1e-4)


def test_unsettled_reading_fails():
    # at 40 ns the 7.5 ns tail of a 0.3 mA step still moves 0.24% in 20 ns
    with pytest.raises(NotSettled):
        trim.stable_reading(*step_response(40e-9))


def test_short_or_garbled_waveform_fails():
    time, current = step_response(15e-9)
    with pytest.raises(TrimError, match="too short"):
        trim.stable_reading(time, current)
    time, current = step_response(40e-9)
    current[100] = np.nan
    with pytest.raises(TrimError, match="not finite"):
        trim.stable_reading(time, current)
    with pytest.raises(TrimError):
        trim.stable_reading(time[:-1], current)


def test_extension_until_settled():
    stops = []

    def simulate(code, stop):
        stops.append(stop)
        return step_response(stop)
    assert trim.settled_current(simulate, 20) == pytest.approx(10.0e-3, rel=1e-4)
    assert stops == pytest.approx([40e-9, 60e-9])


def test_reading_that_never_settles_fails():
    stops = []

    def simulate(code, stop):
        stops.append(stop)
        time = np.linspace(0, stop, 1001)
        return time, 10e-3 * (1 + time / 1e-6)
    with pytest.raises(TrimError, match="no stable reading"):
        trim.settled_current(simulate, 20)
    assert len(stops) == trim.EXTENSIONS + 1


def test_transient_that_stops_early_fails():
    def simulate(code, stop):
        return step_response(stop * 0.9)
    with pytest.raises(TrimError, match="ended at"):
        trim.settled_current(simulate, 20)


# FILES

def test_read_current_sign():
    time, current = trim.read_current(CASES / "trim_current.txt")
    assert time[-1] == pytest.approx(40e-9)
    assert np.all(current == pytest.approx(10.05e-3))


@pytest.mark.parametrize("name", ["trim_garbled.txt", "trim_missing.txt"])
def test_bad_current_file_fails(name):
    with pytest.raises(TrimError):
        trim.read_current(CASES / name)


# COMMAND BENCH

def standin_current(code):
    """The stand-in cells draw 7.8 mA at code 31 and 0.3 mA more for each code below it."""
    return 7.8e-3 + 0.3e-3 * (31 - code)


# Against the 12.8 mA target the stand-in gives 12.9 mA at code 14 and 12.6 mA at 15
STANDIN_CODE = 14
STANDIN_ERROR_PCT = 100 * 0.1 / 12.8


def test_standin_answer_matches_the_target():
    assert trim.TARGET_A == pytest.approx(12.8e-3)


def test_bench_on_standin(tmp_path):
    bench = load_bench()
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    untrimmed, result = bench.run_search(tmp_path / "run", header, CASES / "trim_standin_cells.sp", 1.2,
                                         CASES / "trim_standin_top.sp")
    assert untrimmed == pytest.approx(standin_current(trim.NOMINAL_CODE), rel=1e-3)
    assert result.code == STANDIN_CODE
    assert trim.error_pct(result.current) == pytest.approx(STANDIN_ERROR_PCT, abs=0.05)

    # the first search step starts settled at the nominal code and switches to code 15
    time, current = trim.read_current(tmp_path / "run" / "trim_step2.txt")
    assert current[0] == pytest.approx(standin_current(trim.NOMINAL_CODE), rel=1e-3)
    assert current[-1] == pytest.approx(standin_current(15), abs=0.1e-3)
    assert time[-1] == pytest.approx(trim.STEP_S)


def test_bench_command_line(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    monkeypatch.setattr(bench, "TOP", CASES / "trim_standin_top.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "trim_standin_cells.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main() == 0
    figures = parse_figures(capsys.readouterr().out)
    untrimmed = trim.error_pct(standin_current(trim.NOMINAL_CODE))
    assert figures == pytest.approx({"rx_current_error_pct": STANDIN_ERROR_PCT, "untrimmed_error_pct": untrimmed,
                                      "code": STANDIN_CODE}, abs=0.05)


def test_bench_fails_on_missing_cell(tmp_path):
    bench = load_bench()
    cells = tmp_path / "cells.sp"
    cells.write_text((CASES / "trim_standin_cells.sp").read_text().replace("giadu_core", "other_core"))
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    with pytest.raises(bench.SimulationError, match="no .subckt giadu_core"):
        bench.run_search(tmp_path / "run", header, cells, 1.2, CASES / "trim_standin_top.sp")


def test_bench_fails_on_simulator_error(tmp_path):
    bench = load_bench()
    cells = tmp_path / "cells.sp"
    cells.write_text((CASES / "trim_standin_cells.sp").read_text().replace("{gm}", "{gain}"))
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    with pytest.raises(bench.SimulationError):
        bench.run_search(tmp_path / "run", header, cells, 1.2, CASES / "trim_standin_top.sp")


def test_bench_without_environment_fails():
    result = subprocess.run([sys.executable, "benches/trim.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert_failed(result)


# REFERENCE CURRENT

@pytest.mark.parametrize("line, amps", [(".param iref=1.65m", 1.65e-3), (".PARAM iref = 820u", 0.82e-3)])
def test_reference_current(tmp_path, line, amps):
    bench = load_bench()
    path = tmp_path / "reference.inc"
    path.write_text(f"* reference\n{line}\n")
    assert bench.reference_current(path) == pytest.approx(amps, rel=1e-12)


@pytest.mark.parametrize("text", ["* no parameter\n", ".param iref=1.65q\n", ".param iref_other=1m\n"])
def test_reference_current_garbled_fails(tmp_path, text):
    bench = load_bench()
    path = tmp_path / "reference.inc"
    path.write_text(text)
    with pytest.raises(bench.SimulationError):
        bench.reference_current(path)


def test_top_blocks_of_the_design():
    names = [block[0].split()[1] for block in load_bench().top_blocks()]
    assert names == ["giadu", "giadu_coils"]
