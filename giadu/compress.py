import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from giadu.netlist import device_value, read_show, resistor_between
from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# In transmit TRX is driven from a 50 ohm source and ANT is loaded by 50 ohm. Each
# drive level is one 3 ns transient written to its own file, p1db_1.txt to
# p1db_5.txt, in any order of level:
#
#     .param pin_dbm=-35
#     Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin_dbm/10))} 24e9)
#     Rsrc src trx 50
#     Rload ant 0 50
#     .control
#     set num_threads=1
#     set wr_singlescale
#     set wr_vecnames
#     op
#     show n : r_dc > resistors.txt
#     tran 1p 3n 0 1p
#     wrdata p1db_1.txt v(src) v(ant) tx2_vce tx2_rb_v rx1_vbe
#     alterparam pin_dbm=-19
#     reset
#     tran 1p 3n 0 1p
#     wrdata p1db_2.txt v(src) v(ant) tx2_vce tx2_rb_v rx1_vbe
#     ...
#     .endc
#
# The available input power is read from the fundamental of v(src), so the
# levels are not passed on. The last three columns are optional vectors made
# with let: TX2's collector-emitter voltage, the drop across TX2's base resistor
# from its bias line to its base, and RX1's base-emitter voltage.
#
# The base current is that drop over the resistor's DC value, which the
# simulator gives for the resistor of the simulated netlist (resistors.txt, from
# show). The resistor is found by its two nets (--rb), so the figure follows the
# cell or its extraction and no value is copied from it.
#
# In receive (--mode rx) the source is at ANT and the load at TRX, the files
# hold v(src) v(trx), and the optional vectors are RX1's base-emitter voltage,
# RX2's collector-emitter voltage and the off TX2's and TX1's base-emitter
# voltages (rx1_vbe rx2_vce tx2_vbe tx1_vbe).
#
# A phase shifter in place (--mode shifter) is driven from 50 ohm into its
# input node, and its output node is loaded by the next block, so the files
# hold v(src) shifter_in shifter_out. The gain is the output node's tone over
# the input node's, and the input P1dB is the available power where it has
# dropped by 1 dB.

TONE_HZ = 24e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
STOP_S = 3e-9
LEVELS = 5

# Only the last 24 periods (1 ns) are analysed. The first 2 ns let the coupling
# caps and bias lines take up each drive level, and a whole number of periods
# puts DC and every harmonic exactly on other bins.
PERIODS = 24
SAMPLES_PER_PERIOD = 64
RAW_SAMPLES_PER_PERIOD = 16       # largest raw step is a period over this

LEVEL_COLUMNS = ("v(src)", "v(ant)")
RX_LEVEL_COLUMNS = ("v(src)", "v(trx)")
SHIFTER_LEVEL_COLUMNS = ("v(src)", "shifter_in", "shifter_out")
# The base current swings through its capacitances over each period, so its
# figure is the mean over the analysed periods (the DC part), least over levels.
WAVEFORM_FIGURES = [             # column, figure, reading, scale
    ("tx2_vce", "tx2_vce_peak_v", "max", 1.0),
    ("tx2_rb_v", "tx2_ib_min_ua", "mean", 1e6),
    ("rx1_vbe", "rx1_vbe_peak_v", "max", 1.0),
    ("rx1_vbe", "rx1_vbe_least_v", "min", 1.0),
]
RX_WAVEFORM_FIGURES = [
    ("rx1_vbe", "rx1_vbe_peak_v", "max", 1.0),
    ("rx1_vbe", "rx1_vbe_least_v", "min", 1.0),
    ("rx2_vce", "rx2_vce_peak_v", "max", 1.0),
    ("tx2_vbe", "tx2_vbe_peak_v", "max", 1.0),
    ("tx2_vbe", "tx2_vbe_least_v", "min", 1.0),
    ("tx1_vbe", "tx1_vbe_peak_v", "max", 1.0),
    ("tx1_vbe", "tx1_vbe_least_v", "min", 1.0),
]
WAVEFORM_COLUMNS = {column for column, *_ in WAVEFORM_FIGURES}
MODES = {                        # level columns, waveform figures
    "tx": (LEVEL_COLUMNS, WAVEFORM_FIGURES),
    "rx": (RX_LEVEL_COLUMNS, RX_WAVEFORM_FIGURES),
    "shifter": (SHIFTER_LEVEL_COLUMNS, []),
}
CURRENT_COLUMN = "tx2_rb_v"       # read as a voltage, reported as a current
RESISTORS_FILE = "resistors.txt"
CORE_CELL = "giadu_core"
CORE_INSTANCE = "xcore"


@dataclass
class CompressionPoint:
    input_dbm: float
    output_dbm: float
    gain_db: float


# WAVEFORMS

def analysed_span(time, frequency=TONE_HZ, periods=PERIODS):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a record needs at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")

    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise MeasurementError(
            f"record of {(end - time[0]) * 1e9:.3f} ns is shorter than {periods} periods at {frequency / 1e9:g} GHz")

    covered = np.concatenate((time[time < start][-1:], time[time >= start]))
    step = np.max(np.diff(covered))
    if step > 1 / (frequency * RAW_SAMPLES_PER_PERIOD):
        raise MeasurementError(f"a time step of {step * 1e12:.2f} ps is too coarse, set the transient's largest step")
    return start, end


def uniform_record(time, values, frequency=TONE_HZ, periods=PERIODS):
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if values.shape != time.shape:
        raise MeasurementError("time and values differ in length")
    start, end = analysed_span(time, frequency, periods)

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]

    first = max(int(np.searchsorted(time, start)) - 2, 0)
    spline = CubicSpline(time[first:], values[first:])
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (frequency * SAMPLES_PER_PERIOD)
    return grid, spline(grid)


def fundamental(time, values, frequency=TONE_HZ, periods=PERIODS):
    """Peak phasor X of the tone, so that the record holds Re(X exp(j w t)), over the last periods."""
    grid, samples = uniform_record(time, values, frequency, periods)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def source_tone(time, values, frequency=TONE_HZ, periods=PERIODS):
    """Fundamental of the source EMF, which must be a clean tone at the given frequency."""
    grid, samples = uniform_record(time, values, frequency, periods)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    if abs(phasor) ** 2 / 2 < 0.99 * np.var(samples):
        raise MeasurementError(f"v(src) is not a clean tone at {frequency / 1e9:g} GHz")
    return phasor


def span_values(time, values, frequency=TONE_HZ, periods=PERIODS):
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if values.shape != time.shape:
        raise MeasurementError("time and values differ in length")
    start, end = analysed_span(time, frequency, periods)
    return values[(time >= start) & (time <= end)]


def span_peak(time, values, frequency=TONE_HZ, periods=PERIODS):
    return float(np.max(span_values(time, values, frequency, periods)))


def span_least(time, values, frequency=TONE_HZ, periods=PERIODS):
    return float(np.min(span_values(time, values, frequency, periods)))


# POWER AND COMPRESSION

def power_dbm(watts):
    if not watts > 0:
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(watts / 1e-3)


def available_dbm(source_amplitude, source_ohms=SOURCE_OHMS):
    return power_dbm(abs(source_amplitude) ** 2 / (8 * source_ohms))


def load_dbm(load_amplitude, load_ohms=LOAD_OHMS):
    return power_dbm(abs(load_amplitude) ** 2 / (2 * load_ohms))


def compression_point(input_dbm, output_dbm):
    """1 dB compression point from (input, output) levels in dBm, in any order."""
    input_dbm = np.asarray(input_dbm, float)
    output_dbm = np.asarray(output_dbm, float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1 or input_dbm.size < 3:
        raise MeasurementError("compression needs at least three (input, output) pairs")
    if not np.all(np.isfinite(input_dbm)) or not np.all(np.isfinite(output_dbm)):
        raise MeasurementError("a level is not finite")

    order = np.argsort(input_dbm)
    level_in, level_out = input_dbm[order], output_dbm[order]
    if np.any(np.diff(level_in) < 0.01):
        raise MeasurementError("two levels have the same input power")

    gain = level_out - level_in
    small_signal = gain[0]
    compression = small_signal - gain
    crossed = np.flatnonzero(compression >= 1.0)
    if crossed.size == 0:
        if np.all(compression[1:] <= 0):
            raise MeasurementError("the gain expands and never compresses")
        raise MeasurementError(
            f"the gain has dropped by only {compression.max():.2f} dB at {level_in[-1]:.2f} dBm input")
    k = crossed[0]

    # Interpolate the amplitude gain linearly in input power between the two
    # levels around the crossing, which is exact for third-order compression.
    ratio = 10 ** (-compression / 20)
    power = 10 ** (level_in / 10)
    target = 10 ** (-1 / 20)
    crossing = power[k - 1] + (ratio[k - 1] - target) * (power[k] - power[k - 1]) / (ratio[k - 1] - ratio[k])
    input_p1db = 10 * math.log10(crossing)
    return CompressionPoint(input_p1db, input_p1db + small_signal - 1, small_signal)


# LEVEL FILES

def mode_of(mode):
    if mode not in MODES:
        raise MeasurementError(f"mode '{mode}' is not one of {', '.join(MODES)}")
    return MODES[mode]


def read_level(path, frequency=TONE_HZ, periods=PERIODS, stop=STOP_S, mode="tx"):
    level_columns, waveform_figures = mode_of(mode)
    waveform_columns = {column for column, *_ in waveform_figures}
    names, data = read_wrdata(path)
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]}, expected time")
    columns = names[1:]
    unknown = [name for name in columns if name not in level_columns and name not in waveform_columns]
    if unknown or len(set(columns)) != len(columns) or not all(name in columns for name in level_columns):
        raise MeasurementError(
            f"{path}: columns {' '.join(columns)}, expected {' '.join(level_columns)} "
            f"and any of {' '.join(sorted(waveform_columns))}")

    time = data[:, 0]
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasurementError(f"{path}: record ends at {time[-1] * 1e9:.4f} ns, not {stop * 1e9:g} ns")
    traces = {name: data[:, index] for index, name in enumerate(names)}

    try:
        input_dbm = available_dbm(source_tone(time, traces[level_columns[0]], frequency, periods))
        if mode == "shifter":
            ratio = (fundamental(time, traces[level_columns[2]], frequency, periods)
                     / fundamental(time, traces[level_columns[1]], frequency, periods))
            output_dbm = input_dbm + 20 * math.log10(max(abs(ratio), 1e-300))
        else:
            output_dbm = load_dbm(fundamental(time, traces[level_columns[1]], frequency, periods))
        level = {"input_dbm": input_dbm, "output_dbm": output_dbm}
        for name, figure, reading, _ in waveform_figures:
            if name not in traces:
                continue
            if reading == "mean":
                level[figure] = np.mean(uniform_record(time, traces[name], frequency, periods)[1])
            else:
                level[figure] = span_values(time, traces[name], frequency, periods)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return level


def level_figures(levels, rb_ohms=None, mode="tx"):
    """The output P1dB and the waveform figures, each the worst over the levels.

    rb_ohms converts the base resistor's drop to a current, and is needed only
    when the levels hold that column. In receive the input P1dB and the
    small-signal gain come first, and the 1 dB point must lie above the
    second-lowest level."""
    _, waveform_figures = mode_of(mode)
    inputs = [level["input_dbm"] for level in levels]
    point = compression_point(inputs, [level["output_dbm"] for level in levels])
    result = {"op1db_dbm": point.output_dbm}
    if mode in ("rx", "shifter"):
        # A crossing below the second level is interpolated from the small-signal
        # level alone, which says little about the curve's shape there.
        second = sorted(inputs)[1]
        if point.input_dbm <= second:
            raise MeasurementError(
                f"the gain is already 1 dB down at {second:.2f} dBm, the second-lowest level: "
                f"add a level between {min(inputs):.2f} and {second:.2f} dBm")
        result = {"ip1db_dbm": point.input_dbm, "op1db_dbm": point.output_dbm, "gain_db": point.gain_db}
        if mode == "shifter":
            del result["op1db_dbm"]

    for name, figure, reading, scale in waveform_figures:
        present = [figure in level for level in levels]
        if not any(present):
            continue
        if not all(present):
            raise MeasurementError(f"{name} is in some level files and not in others")
        if name == CURRENT_COLUMN:
            if rb_ohms is None or not rb_ohms > 0:
                raise MeasurementError(f"{name} needs the base resistor's value (--rb)")
            scale = scale / rb_ohms
        pick = np.max if reading == "max" else np.min
        result[figure] = scale * float(pick([pick(level[figure]) for level in levels]))
    return point, result


def base_resistor(folder, netlist, ends):
    """DC value of the resistor between the two nets, from the simulated netlist and the simulator's listing."""
    if not netlist:
        raise MeasurementError("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist}: cannot read ({error.strerror})") from None
    resistor = resistor_between(text, CORE_CELL, CORE_INSTANCE, *ends)
    value = device_value(read_show(folder / RESISTORS_FILE, "r_dc"), resistor.path)
    if not value > 0:
        raise MeasurementError(f"{resistor.path}: r_dc of {value} ohm")
    return resistor.path, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.compress", description="P1dB of a p1db bench run")
    parser.add_argument("--mode", choices=sorted(MODES), default="tx",
                        help="tx: source at TRX, output at ANT; rx: source at ANT, output at TRX; "
                             "shifter: a phase shifter in place, input node to output node")
    parser.add_argument("--levels", type=int, default=LEVELS, help="number of level files p1db_K.txt")
    parser.add_argument("--freq", type=float, default=TONE_HZ, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=PERIODS, help="periods analysed at the end of a record")
    parser.add_argument("--stop", type=float, default=STOP_S, help="transient stop time in s")
    parser.add_argument("--rb", nargs=2, metavar="NET", help="nets at the ends of TX2's base resistor, as probed")
    parser.add_argument("--netlist", help="simulated netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        levels = [read_level(folder / f"p1db_{k}.txt", args.freq, args.periods, args.stop, args.mode)
                  for k in range(1, args.levels + 1)]
        for k, level in enumerate(levels, start=1):
            print(f"level {k}: input {level['input_dbm']:.3f} dBm, output {level['output_dbm']:.3f} dBm",
                  file=sys.stderr)
        rb_ohms = None
        if args.rb:
            device, rb_ohms = base_resistor(folder, args.netlist or os.environ.get("SIGNOFF_NETLIST"), args.rb)
            print(f"base resistor {device}: {rb_ohms:.1f} ohm", file=sys.stderr)
        point, result = level_figures(levels, rb_ohms, args.mode)
        print(f"small-signal gain {point.gain_db:.3f} dB, input P1dB {point.input_dbm:.3f} dBm", file=sys.stderr)
        return format_figures(result)

    return run_cli("giadu.compress", measure)


if __name__ == "__main__":
    sys.exit(main())
