import math
import shutil

import numpy as np
import pytest

from conftest import CASES, assert_failed, parse_figures, run_module, run_ngspice
from giadu.compress import MeasurementError, compression_point, fundamental, read_level, span_least, span_peak

TONE = 24e9
OMEGA = 2 * math.pi * TONE
STOP = 3e-9
A1, A3 = 4.0, 29.0                                 # input 1 dB point at 0.02 V^2 of source EMF
LEVELS = [-38.0, -22.0, -18.0, -14.0, -10.0]


def cubic_op1db(a1=A1, a3=A3):
    amplitude = math.sqrt(0.145 * a1 / a3)
    return 10 * math.log10((a1 * amplitude * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)


def time_grid(stop=STOP, largest=0.5e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * largest, largest, int(2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.concatenate((time[time < stop], [stop]))

    # a repeated point, as at a breakpoint
    return np.insert(time, len(time) // 2, time[len(time) // 2])


def emf(level_dbm, time):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) * np.sin(OMEGA * time)


def write_record(path, time, columns):
    header = " " + " ".join(f"{name:<15}" for name in ["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="% .8e", header=header, comments="")


def write_levels(folder, levels, a1=A1, a3=A3, extra=None):
    time = time_grid()
    for k, level in enumerate(levels, start=1):
        source = emf(level, time)
        columns = {"v(src)": source, "v(ant)": a1 * source - a3 * source ** 3}
        if extra:
            columns.update(extra(level, time))
        write_record(folder / f"p1db_{k}.txt", time, columns)
    return folder


# FUNDAMENTAL

def test_fundamental_of_offset_sine_with_harmonics():
    time = time_grid()
    wave = (0.5 + 0.3 * np.cos(OMEGA * time + math.radians(40)) + 0.1 * np.cos(3 * OMEGA * time + 0.2)
            + 0.05 * np.sin(2 * OMEGA * time))
    wave[time < 1.9e-9] *= 3                      # outside the analysed span
    assert fundamental(time, wave) == pytest.approx(0.3 * np.exp(1j * math.radians(40)), abs=1e-7)


def test_fundamental_of_sine_source():
    time = time_grid()
    assert fundamental(time, 0.2 * np.sin(OMEGA * time)) == pytest.approx(-0.2j, abs=1e-8)


def test_short_record_fails():
    time = time_grid(stop=0.9e-9)
    with pytest.raises(MeasurementError, match="shorter than 24 periods"):
        fundamental(time, np.sin(OMEGA * time))


def test_coarse_record_fails():
    time = time_grid(largest=5e-12)
    with pytest.raises(MeasurementError, match="too coarse"):
        fundamental(time, np.sin(OMEGA * time))


def test_span_extremes():
    time = time_grid()
    wave = 1 + 0.4 * np.sin(OMEGA * time)
    wave[np.argmin(abs(time - 1e-9))] = 5          # a spike before the span
    assert span_peak(time, wave) == pytest.approx(1.4, abs=1e-4)
    assert span_least(time, wave) == pytest.approx(0.6, abs=1e-4)


# COMPRESSION POINT

def cubic_levels(levels, a1=A1, a3=A3):
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.array(levels) / 10))
    output = a1 * amplitude - 0.75 * a3 * amplitude ** 3
    return np.array(levels), 10 * np.log10(output ** 2 / 100 / 1e-3)


def test_cubic_point():
    point = compression_point(*cubic_levels(LEVELS))
    assert point.output_dbm == pytest.approx(cubic_op1db(), abs=0.1)
    assert point.input_dbm == pytest.approx(10 * math.log10(0.02 / 400 / 1e-3), abs=0.1)
    assert point.gain_db == pytest.approx(20 * math.log10(2 * A1), abs=0.01)


def test_level_order_does_not_matter():
    levels, outputs = cubic_levels(LEVELS)
    ascending = compression_point(levels, outputs)
    shuffle = [3, 0, 4, 1, 2]
    shuffled = compression_point(levels[shuffle], outputs[shuffle])
    descending = compression_point(levels[::-1], outputs[::-1])
    assert shuffled.output_dbm == ascending.output_dbm == descending.output_dbm


def test_first_crossing_is_taken():
    # Compression 0, 0.3, 0.8, 1.5 and 4.0 dB at 20 dB of gain. Between -15 and -10 dBm the
    # amplitude gain falls from 10^-0.04 to 10^-0.075, which meets 10^-0.05 at 0.051724 mW.
    levels = np.array([-30.0, -20.0, -15.0, -10.0, -5.0])
    outputs = levels + 20 - np.array([0.0, 0.3, 0.8, 1.5, 4.0])
    point = compression_point(levels, outputs)
    assert point.input_dbm == pytest.approx(-12.8630, abs=1e-4)
    assert point.output_dbm == pytest.approx(6.1370, abs=1e-4)


def test_no_compression_raises():
    with pytest.raises(MeasurementError, match="dropped by only"):
        compression_point(*cubic_levels(LEVELS[:-2]))
    with pytest.raises(MeasurementError):
        compression_point(*cubic_levels(LEVELS, a3=0.0))


def test_expansion_raises():
    with pytest.raises(MeasurementError, match="expands"):
        compression_point(*cubic_levels(LEVELS, a3=-29.0))


def test_repeated_level_raises():
    with pytest.raises(MeasurementError, match="same input"):
        compression_point(*cubic_levels([-38.0, -22.0, -22.0, -14.0, -10.0]))


# LEVEL FILES

@pytest.mark.parametrize("levels", [LEVELS, [-18.0, -38.0, -10.0, -22.0, -14.0]])
def test_cli_cubic(tmp_path, levels):
    result = run_module("giadu.compress", write_levels(tmp_path, levels))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"op1db_dbm": pytest.approx(cubic_op1db(), abs=0.1)}


RB_OHMS = 2668.91                  # xcore.x198 in netlist_show.txt
RB_NETS = ["--rb", "xcore.btx", "xcore.xtx2.base"]


def waveforms(level, time):
    swing = 10 ** (level / 20)
    return {"tx2_vce": 1 + swing * np.sin(OMEGA * time),
            "tx2_rb_v": RB_OHMS * (20e-6 - 5e-6 * swing + 1e-4 * swing * np.sin(OMEGA * time)),
            "rx1_vbe": 0.8 + 0.1 * swing * np.cos(OMEGA * time)}


def with_resistors(folder):
    shutil.copy(CASES / "netlist_show.txt", folder / "resistors.txt")
    return [*RB_NETS, "--netlist", CASES / "netlist_extracted.sp", folder]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_cli_waveform_figures(tmp_path, levels):
    write_levels(tmp_path, levels, extra=waveforms)
    result = run_module("giadu.compress", *with_resistors(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    swing = 10 ** (-10 / 20)
    assert figures["tx2_vce_peak_v"] == pytest.approx(1 + swing, abs=1e-3)
    assert figures["tx2_ib_min_ua"] == pytest.approx(20 - 5 * swing, abs=1e-2)
    assert figures["rx1_vbe_peak_v"] == pytest.approx(0.8 + 0.1 * swing, abs=1e-3)
    assert figures["rx1_vbe_least_v"] == pytest.approx(0.8 - 0.1 * swing, abs=1e-3)


def test_cli_base_resistor_of_other_stage(tmp_path):
    # TX1's resistor (2710.52 ohm) must not stand in for TX2's
    write_levels(tmp_path, LEVELS, extra=waveforms)
    arguments = with_resistors(tmp_path)
    arguments[2] = "xcore.xtx1.base"
    result = run_module("giadu.compress", *arguments)
    assert result.returncode == 0, result.stderr
    swing = 10 ** (-10 / 20)
    expected = (20 - 5 * swing) * RB_OHMS / 2710.52
    assert parse_figures(result.stdout)["tx2_ib_min_ua"] == pytest.approx(expected, abs=1e-2)


def test_cli_base_current_without_resistor_fails(tmp_path):
    write_levels(tmp_path, LEVELS, extra=waveforms)
    result = run_module("giadu.compress", tmp_path)
    assert_failed(result)
    assert "--rb" in result.stderr


def test_cli_missing_resistor_listing_fails(tmp_path):
    write_levels(tmp_path, LEVELS, extra=waveforms)
    arguments = with_resistors(tmp_path)
    (tmp_path / "resistors.txt").unlink()
    result = run_module("giadu.compress", *arguments)
    assert_failed(result)
    assert "resistors.txt" in result.stderr


def test_cli_expansion_fails(tmp_path):
    assert_failed(run_module("giadu.compress", write_levels(tmp_path, LEVELS, a3=-29.0)))


def test_cli_no_compression_fails(tmp_path):
    assert_failed(run_module("giadu.compress", write_levels(tmp_path, LEVELS[:-1] + [-20.5])))


def cut_at_time(text, stop):
    lines = text.splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= stop]
    return "\n".join(lines[:1] + kept) + "\n"


EDITS = {
    "record cut at 2.5 ns": (lambda text: cut_at_time(text, 2.5e-9), "record ends at 2.49"),
    "last line cut": (lambda text: text.rstrip()[:-30] + "\n", "fields under a header"),
    "exponent cut": (lambda text: text.rstrip()[:-1] + "\n", "unreadable"),
    "no final newline": (lambda text: text.rstrip("\n"), "cut short"),
    "garbled number": (lambda text: text.replace("e-01", "e-O1", 1), "unreadable"),
    "nan": (lambda text: text.replace(text.splitlines()[2000].split()[2], "nan"), "not a finite"),
    "missing column": (lambda text: "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines()) + "\n",
                       "columns"),
    "unknown column": (lambda text: text.replace("v(ant)", "v(trx)", 1), "columns"),
    "no data": (lambda text: text.splitlines()[0] + "\n", "no data"),
}


@pytest.mark.parametrize("case", EDITS)
def test_cli_broken_level_fails(tmp_path, case):
    edit, message = EDITS[case]
    write_levels(tmp_path, LEVELS)
    path = tmp_path / "p1db_3.txt"
    text = path.read_text()
    broken = edit(text)
    assert broken != text
    path.write_text(broken)
    result = run_module("giadu.compress", tmp_path)
    assert_failed(result)
    assert message in result.stderr


def test_cli_source_off_tone_fails(tmp_path):
    write_levels(tmp_path, LEVELS)
    time = time_grid()
    source = 0.2 * np.sin(OMEGA * 25 / 24 * time)
    write_record(tmp_path / "p1db_4.txt", time, {"v(src)": source, "v(ant)": A1 * source})
    result = run_module("giadu.compress", tmp_path)
    assert_failed(result)
    assert "clean tone" in result.stderr


def test_cli_missing_level_fails(tmp_path):
    write_levels(tmp_path, LEVELS)
    (tmp_path / "p1db_5.txt").unlink()
    assert_failed(run_module("giadu.compress", tmp_path))


def test_cli_waveform_in_some_levels_fails(tmp_path):
    write_levels(tmp_path, LEVELS, extra=waveforms)
    write_record(tmp_path / "p1db_2.txt", time_grid(), {"v(src)": emf(-22, time_grid()),
                                                       "v(ant)": A1 * emf(-22, time_grid())})
    assert_failed(run_module("giadu.compress", tmp_path))


def test_ngspice_cubic(tmp_path):
    shutil.copy(CASES / "compress_cubic.sp", tmp_path)
    run_ngspice(tmp_path / "compress_cubic.sp", tmp_path)
    result = run_module("giadu.compress", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"op1db_dbm": pytest.approx(cubic_op1db(), abs=0.1)}


# RECEIVE

RX_NAMES = ["ip1db_dbm", "op1db_dbm", "gain_db"]


def write_rx_levels(folder, levels, a1=A1, a3=A3, extra=None):
    time = time_grid()
    for k, level in enumerate(levels, start=1):
        source = emf(level, time)
        columns = {"v(src)": source, "v(trx)": a1 * source - a3 * source ** 3}
        if extra:
            columns.update(extra(level, time))
        write_record(folder / f"p1db_{k}.txt", time, columns)
    return folder


@pytest.mark.parametrize("levels", [LEVELS, [-14.0, -38.0, -10.0, -18.0, -22.0]])
def test_cli_receive_cubic(tmp_path, levels):
    result = run_module("giadu.compress", "--mode", "rx", write_rx_levels(tmp_path, levels))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == RX_NAMES
    assert figures["op1db_dbm"] == pytest.approx(cubic_op1db(), abs=0.1)
    assert figures["ip1db_dbm"] == pytest.approx(10 * math.log10(0.02 / 400 / 1e-3), abs=0.1)
    assert figures["op1db_dbm"] - figures["ip1db_dbm"] == pytest.approx(figures["gain_db"] - 1, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * A1), abs=0.01)


def rx_waveforms(level, time):
    # The off stages' bases rectify, so their mean falls with drive: the peaks
    # are at the lowest level and the least values at the highest.
    swing = 10 ** (level / 20)
    tone = np.sin(OMEGA * time)
    return {"rx1_vbe": 0.85 + 0.2 * swing * tone,
            "rx2_vce": 1.2 + 3 * swing * np.cos(OMEGA * time),
            "tx2_vbe": -0.3 * swing + 0.1 * swing * tone,
            "tx1_vbe": -0.5 * swing + 0.2 * swing * tone}


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_cli_receive_waveform_figures(tmp_path, levels):
    write_rx_levels(tmp_path, levels, extra=rx_waveforms)
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    low, high = 10 ** (-38 / 20), 10 ** (-10 / 20)
    assert figures["rx1_vbe_peak_v"] == pytest.approx(0.85 + 0.2 * high, abs=1e-3)
    assert figures["rx1_vbe_least_v"] == pytest.approx(0.85 - 0.2 * high, abs=1e-3)
    assert figures["rx2_vce_peak_v"] == pytest.approx(1.2 + 3 * high, abs=1e-3)
    assert figures["tx2_vbe_peak_v"] == pytest.approx(-0.2 * low, abs=1e-4)
    assert figures["tx2_vbe_least_v"] == pytest.approx(-0.4 * high, abs=1e-3)
    assert figures["tx1_vbe_peak_v"] == pytest.approx(-0.3 * low, abs=1e-4)
    assert figures["tx1_vbe_least_v"] == pytest.approx(-0.7 * high, abs=1e-3)


def test_cli_receive_point_below_second_level_fails(tmp_path):
    # The 1 dB point (-13 dBm) lies between the two lowest levels
    write_rx_levels(tmp_path, [-38.0, -12.0, -10.0, -8.0, -6.0])
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert "second-lowest" in result.stderr


def test_cli_transmit_point_below_second_level_is_kept(tmp_path):
    result = run_module("giadu.compress", write_levels(tmp_path, [-38.0, -12.0, -10.0, -8.0, -6.0]))
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == ["op1db_dbm"]


def test_cli_receive_refuses_transmit_files(tmp_path):
    write_levels(tmp_path, LEVELS)
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert "expected v(src) v(trx)" in result.stderr


def test_cli_transmit_refuses_receive_files(tmp_path):
    write_rx_levels(tmp_path, LEVELS)
    result = run_module("giadu.compress", tmp_path)
    assert_failed(result)
    assert "expected v(src) v(ant)" in result.stderr


def test_cli_receive_refuses_transmit_waveform(tmp_path):
    write_rx_levels(tmp_path, LEVELS, extra=lambda level, time: {"tx2_vce": 1 + 0 * time})
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert "tx2_vbe" in result.stderr


def test_cli_receive_waveform_in_some_levels_fails(tmp_path):
    write_rx_levels(tmp_path, LEVELS, extra=rx_waveforms)
    time = time_grid()
    write_record(tmp_path / "p1db_4.txt", time, {"v(src)": emf(-14, time), "v(trx)": A1 * emf(-14, time)})
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert_failed(result)
    assert "some level files" in result.stderr


def test_unknown_mode_fails(tmp_path):
    write_levels(tmp_path, LEVELS)
    assert run_module("giadu.compress", "--mode", "nokit", tmp_path).returncode != 0
    with pytest.raises(MeasurementError, match="not one of"):
        read_level(tmp_path / "p1db_1.txt", mode="nokit")


def test_ngspice_receive_cubic(tmp_path):
    shutil.copy(CASES / "compress_cubic_rx.sp", tmp_path)
    run_ngspice(tmp_path / "compress_cubic_rx.sp", tmp_path)
    result = run_module("giadu.compress", "--mode", "rx", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["op1db_dbm"] == pytest.approx(cubic_op1db(), abs=0.1)
    assert figures["ip1db_dbm"] == pytest.approx(10 * math.log10(0.02 / 400 / 1e-3), abs=0.1)
    assert figures["tx2_vbe_peak_v"] == pytest.approx(0.05 * math.sqrt(8 * 50 * 1e-3 * 10 ** (-1.0)), abs=1e-3)


# PHASE SHIFTER IN PLACE

SHIFTER_LEVELS = [-30.0, -12.0, -8.0, -4.0, 0.0]


def write_shifter_levels(folder, levels, share=lambda level: 0.5 if level < -20 else 0.4):
    """Input node at a share of the EMF, falling with drive, and a cubic from input node to output node."""
    time = time_grid()
    for k, level in enumerate(levels, start=1):
        source = emf(level, time)
        node = share(level) * source
        write_record(folder / f"p1db_{k}.txt", time,
                     {"v(src)": source, "shifter_in": node, "shifter_out": A1 * node - A3 * node ** 3})
    return folder


@pytest.mark.parametrize("levels", [SHIFTER_LEVELS, SHIFTER_LEVELS[::-1]])
def test_cli_shifter_reads_node_to_node(tmp_path, levels):
    # 1 dB down at 0.02 V^2 on the input node, 0.4 of the EMF there: 0.125 V^2 of EMF
    result = run_module("giadu.compress", "--mode", "shifter", write_shifter_levels(tmp_path, levels))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["ip1db_dbm", "gain_db"]
    assert figures["ip1db_dbm"] == pytest.approx(10 * math.log10(0.125 / 400 / 1e-3), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)


def test_cli_shifter_point_below_second_level_fails(tmp_path):
    write_shifter_levels(tmp_path, [-30.0, -2.0, 0.0, 2.0, 4.0], share=lambda level: 0.5)
    result = run_module("giadu.compress", "--mode", "shifter", tmp_path)
    assert_failed(result)
    assert "second-lowest" in result.stderr


def test_cli_shifter_refuses_receive_files(tmp_path):
    write_rx_levels(tmp_path, LEVELS)
    result = run_module("giadu.compress", "--mode", "shifter", tmp_path)
    assert_failed(result)
    assert "shifter_in" in result.stderr
