import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from giadu.wrdata import MeasurementError, run_folder

# DECK CONVENTION
# ANT is driven by a 24.00 GHz source and TRX by a 24.25 GHz source, each
# through 50 ohm. Each record toggles DIR once: record A starts in receive and
# record B in transmit, so each edge leaves a mode that has held since the
# operating point. The first state lasts 20 ns or more and the state after the
# edge 24 ns or more (the hold that the long record sets). The two records are
# separate runs of the same deck with another DIR level:
#
#     .control
#     set num_threads=1
#     set wr_singlescale
#     set wr_vecnames
#     save v(dir) v(ant) v(trx) v(xcore.xrx1.base) v(xcore.xtx2.base)
#     tran 1p 44.1n 0 2p
#     wrdata function_a.txt v(dir) v(ant) v(trx) v(xcore.xrx1.base) v(xcore.xtx2.base)
#     .endc
#
# The last two columns are the base voltages of one receive and one transmit
# stage (RX1 and TX2, whose emitter is at VSS, so txb is its base-emitter
# voltage), under whatever names the simulated core gives them.
# ngspice's timepoints are not uniform, so every analysis resamples the record.
# The sources' EMF amplitudes are given, and VDD and the temperature come from
# signoff's environment:
#
#     python3 -m giadu.settle --e-ant 6.32e-3 --e-trx 6.32e-3

RECORDS = {"function_a.txt": "rx", "function_b.txt": "tx"}
COLUMNS = ("time", "v(dir)", "v(ant)", "v(trx)")
SIGNALS = ("dir", "ant", "trx", "rxb", "txb")

# Gain is read over one common period of the two tones (4 ns), in windows
# stepped by 1 ns from each DIR edge and timed at their centres. A state's
# final gain is the mean of its last four windows, and each mode's figure is
# the worse of its two states, one in each record.
F_ANT_HZ = 24.00e9
F_TRX_HZ = 24.25e9
LONGEST_WINDOW_S = 20e-9

WINDOW_STEP_S = 1e-9
SAMPLE_S = 0.5e-12
FINAL_WINDOWS = 4
MIN_FIRST_S = 20e-9               # the spur window and the tones' start
MIN_HOLD_S = 24e-9                # after an edge, from the long record
RAW_STEPS_PER_PERIOD = 20         # largest raw step is the shorter tone period over this
DIR_RAIL_SHARE = 0.1              # DIR must come within this share of VDD of each rail

START_AGREEMENT_DB = 0.5
LAST_WINDOWS_DB = 0.1
SETTLE_BAND_DB = 1.0
BURST_SPAN_S = 10e-9
SPUR_WINDOWS = 4
SPUR_BAND_HZ = (1e9, 60e9)
BIAS_SHARE = 0.01

BOLTZMANN_EV = 8.617333262e-5     # k/q in V/K

# The spur spectrum uses a 4-term Blackman-Harris window. A tone that sits on a
# bin then spreads over exactly its bin and three bins on each side, and those
# are the bins left out of the spur search.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
TONE_GUARD_BINS = len(BLACKMAN_HARRIS) - 1


@dataclass
class Record:
    name: str
    time: np.ndarray
    dir: np.ndarray
    ant: np.ndarray
    trx: np.ndarray
    rxb: np.ndarray
    txb: np.ndarray


@dataclass
class Drive:
    e_ant: float
    e_trx: float
    f_ant: float = F_ANT_HZ
    f_trx: float = F_TRX_HZ

    @property
    def period(self):
        return common_period(self.f_ant, self.f_trx)


@dataclass
class State:
    mode: str
    start: float
    stop: float
    windows: np.ndarray            # start times
    gain_db: dict                  # mode: gain of each window

    def final_db(self, mode=None):
        gains = self.gain_db[mode or self.mode][-FINAL_WINDOWS:]
        return db(np.mean(10 ** (gains / 20)))


@dataclass
class Edge:
    record: str
    mode: str                      # the mode that the edge turns on
    time: float                    # 50% point of DIR
    settle: float
    burst_db: float
    overlap: float


# FILES

def read_record(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: no header line (set wr_vecnames and wr_singlescale)")
    names = [field.lower() for field in lines[0].split()]
    if len(names) != len(SIGNALS) + 1 or tuple(names[:len(COLUMNS)]) != COLUMNS:
        raise MeasurementError(f"{path}: columns '{' '.join(names)}', expected {' '.join(COLUMNS)} and two base voltages")

    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasurementError(f"{path}: a value that is not finite in data row {row + 1}")

    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards at data row {int(np.argmax(step < 0)) + 2}")

    # wrdata prints eight digits, so two close timepoints can print alike
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    columns = dict(zip(SIGNALS, data[:, 1:].T))
    return Record(name or path.name, data[:, 0], **columns)


# SIGNAL HELPERS

def db(ratio):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(ratio)


def common_period(f_one, f_two):
    one, two = round(f_one), round(f_two)
    if one <= 0 or two <= 0 or abs(one - f_one) > 1e-6 * f_one or abs(two - f_two) > 1e-6 * f_two:
        raise MeasurementError(f"tone frequencies {f_one} and {f_two} Hz must be whole hertz")
    period = 1 / math.gcd(one, two)
    if period > LONGEST_WINDOW_S:
        raise MeasurementError(f"tones {f_one} and {f_two} Hz have a common period of {period * 1e9:.3g} ns")
    return period


def resample(record, signal, start, length):
    count = int(round(length / SAMPLE_S))
    time = start + np.arange(count) * (length / count)
    return time, np.interp(time, record.time, getattr(record, signal))


def phasor(time, values, frequency):
    """Complex amplitude of one tone over a window that holds a whole number of its periods."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * (time - time[0])))


def moving_average(values, count):
    if count < 2:
        return values.copy()
    padded = np.pad(values, (count // 2, count - 1 - count // 2), mode="edge")
    total = np.cumsum(np.concatenate(([0.0], padded)))
    return (total[count:] - total[:-count]) / count


# STATES AND WINDOWS

def dir_edges(record, vdd):
    level = record.dir
    if vdd is None:
        vdd = level.min() + level.max()   # DIR's own swing
    low, high = DIR_RAIL_SHARE * vdd, (1 - DIR_RAIL_SHARE) * vdd
    if level.min() > low or level.max() < high:
        raise MeasurementError(f"{record.name}: DIR spans {level.min():.3f} to {level.max():.3f} V, not 0 to {vdd:.3f} V")

    above = level > vdd / 2
    crossings = np.flatnonzero(above[1:] != above[:-1])
    edges = []
    for k in crossings:
        t0, t1 = record.time[k], record.time[k + 1]
        v0, v1 = level[k], level[k + 1]
        edges.append((t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0), bool(above[k + 1])))
    return edges


def split_states(record, start_mode, vdd, drive):
    edges = dir_edges(record, vdd)
    if len(edges) != 1:
        raise MeasurementError(f"{record.name}: {len(edges)} DIR edges, expected 1")
    if edges[0][1] != (start_mode == "rx"):
        raise MeasurementError(f"{record.name}: DIR must start {'low' if start_mode == 'rx' else 'high'} "
                               f"(record of the {start_mode} start) and toggle once")

    other = "tx" if start_mode == "rx" else "rx"
    edge = edges[0][0]
    states = []
    for mode, start, stop, least in ((start_mode, record.time[0], edge, MIN_FIRST_S),
                                     (other, edge, record.time[-1], MIN_HOLD_S)):
        if stop - start < least:
            raise MeasurementError(f"{record.name}: a {mode} state holds {(stop - start) * 1e9:.1f} ns, "
                                   f"less than {least * 1e9:.0f} ns (truncated record?)")
        states.append(window_gains(record, mode, start, stop, drive))
    return states


def window_gains(record, mode, start, stop, drive):
    period = drive.period
    count = int(math.floor((stop - start - period) / WINDOW_STEP_S + 1e-9)) + 1
    windows = start + WINDOW_STEP_S * np.arange(count)
    rx, tx = np.empty(count), np.empty(count)
    for k, window in enumerate(windows):
        time, trx = resample(record, "trx", window, period)
        _, ant = resample(record, "ant", window, period)
        rx[k] = abs(phasor(time, trx, drive.f_ant)) / (drive.e_ant / 2)
        tx[k] = abs(phasor(time, ant, drive.f_trx)) / (drive.e_trx / 2)
    return State(mode, start, stop, windows, {"rx": db(rx), "tx": db(tx)})


def check_steady(record, states):
    for state in states:
        last = state.gain_db[state.mode][-2:]
        if not np.all(np.isfinite(last)) or abs(last[1] - last[0]) > LAST_WINDOWS_DB:
            raise MeasurementError(f"{record.name}: the {state.mode} state ending at {state.stop * 1e9:.1f} ns is not "
                                   f"steady (last two windows {last[0]:.2f} and {last[1]:.2f} dB)")


def check_agreement(first, after_edge):
    """A mode's gain after an edge must agree with the same mode held since the operating point."""
    (first_name, first_state), (after_name, after_state) = first, after_edge
    before, after = first_state.final_db(), after_state.final_db()
    if abs(after - before) > START_AGREEMENT_DB:
        raise MeasurementError(f"{after_name}: final {after_state.mode} gain {after:.2f} dB does not agree with "
                               f"{before:.2f} dB held from the start of {first_name}")


# EDGE FIGURES

def settle_time(edge_time, state, period, band_db=SETTLE_BAND_DB):
    gains = state.gain_db[state.mode]
    offsets = state.windows + period / 2 - edge_time
    outside = np.flatnonzero(np.abs(gains - state.final_db()) > band_db)
    if outside.size == 0:
        return offsets[0]
    last = outside[-1]
    if last == gains.size - 1:
        raise MeasurementError(f"the {state.mode} gain never settles after the edge at {edge_time * 1e9:.1f} ns")

    # interpolate the band crossing between the last window outside and the next
    here = abs(gains[last] - state.final_db()) - band_db
    there = abs(gains[last + 1] - state.final_db()) - band_db
    return offsets[last] + (offsets[last + 1] - offsets[last]) * here / (here - there)


def peak(record, start, stop):
    inside = (record.time >= start) & (record.time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"{record.name}: no timepoints between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return max(np.max(np.abs(record.ant[inside])), np.max(np.abs(record.trx[inside])))


def drift_db(state, hold, period):
    """Final gain as a record cut at hold after the edge would read it, less the state's own final gain."""
    ends = state.windows + period - state.start
    kept = np.flatnonzero(ends <= hold + 1e-12)
    if kept.size < FINAL_WINDOWS:
        raise MeasurementError(f"a hold of {hold * 1e9:.1f} ns holds fewer than {FINAL_WINDOWS} windows")
    gains = state.gain_db[state.mode][kept[-FINAL_WINDOWS:]]
    return float(db(np.mean(10 ** (gains / 20)))) - state.final_db()


def burst(record, edge_time, before, period):
    last_windows = before.windows[-FINAL_WINDOWS:]
    reference = peak(record, last_windows[0], last_windows[-1] + period)
    return float(db(peak(record, edge_time, edge_time + BURST_SPAN_S) / reference))


def relative_bias(record, states, drive, temperature):
    time = np.arange(record.time[0], record.time[-1], SAMPLE_S)
    thermal = BOLTZMANN_EV * (temperature + 273.15)
    taps = int(round(1 / (drive.f_ant * SAMPLE_S)))
    bias = {}
    for mode, signal in (("rx", "rxb"), ("tx", "txb")):
        base = moving_average(np.interp(time, record.time, getattr(record, signal)), taps)
        on_state = [state for state in states if state.mode == mode][-1]
        off_state = [state for state in states if state.mode != mode][-1]
        on = final_level(time, base, on_state, drive.period)
        off = final_level(time, base, off_state, drive.period)
        if on - off < thermal * math.log(1 / BIAS_SHARE):
            raise MeasurementError(f"{record.name}: {signal} is {on:.3f} V on and {off:.3f} V off, "
                                   f"so its bias does not switch by a factor of {1 / BIAS_SHARE:.0f}")
        bias[mode] = np.exp(np.minimum((base - on) / thermal, 50.0))
    return time, bias


def final_level(time, values, state, period):
    span = (time >= state.windows[-FINAL_WINDOWS]) & (time <= state.windows[-1] + period)
    return float(np.mean(values[span]))


def overlap_times(record, states, drive, temperature):
    time, bias = relative_bias(record, states, drive, temperature)
    both = (bias["rx"] > BIAS_SHARE) & (bias["tx"] > BIAS_SHARE)
    bounds = [states[0].start] + [state.start for state in states[1:]] + [states[-1].stop]
    overlaps = []
    for k in range(1, len(states)):
        span = (time >= (bounds[k - 1] + bounds[k]) / 2) & (time < (bounds[k] + bounds[k + 1]) / 2)
        overlaps.append(float(np.count_nonzero(both & span) * SAMPLE_S))
    return overlaps


def base_range(record, state, signal, period):
    """Least and greatest raw value of a base voltage over a state's final windows."""
    span = (record.time >= state.windows[-FINAL_WINDOWS]) & (record.time <= state.windows[-1] + period)
    if not np.any(span):
        raise MeasurementError(f"{record.name}: no timepoints in the final windows of the {state.mode} state")
    values = getattr(record, signal)[span]
    return float(np.min(values)), float(np.max(values))


def spur_dbc(record, state, drive):
    length = SPUR_WINDOWS * drive.period
    count = int(round(length / SAMPLE_S))
    phase = 2 * np.pi * np.arange(count) / count
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    frequency = np.arange(count // 2 + 1) / length
    tones = [int(round(f * length)) for f in (drive.f_ant, drive.f_trx)]

    band = (frequency >= SPUR_BAND_HZ[0]) & (frequency <= SPUR_BAND_HZ[1])
    for tone in tones:
        band[max(tone - TONE_GUARD_BINS, 0):tone + TONE_GUARD_BINS + 1] = False

    worst = -math.inf
    for signal in ("ant", "trx"):
        time = state.stop - length + np.arange(count) * (length / count)
        values = np.interp(time, record.time, getattr(record, signal))
        spectrum = np.abs(np.fft.rfft(values * window))
        carrier = max(spectrum[tone] for tone in tones)
        if carrier <= 0:
            raise MeasurementError(f"{record.name}: no tone at {signal.upper()}")
        worst = max(worst, float(db(np.max(spectrum[band]) / carrier)))
    return worst


# RECORD AND RUN

def analyse_record(record, start_mode, drive, temperature, vdd=None):
    step = np.max(np.diff(record.time))
    shortest = 1 / max(drive.f_ant, drive.f_trx)
    if step > shortest / RAW_STEPS_PER_PERIOD:
        raise MeasurementError(f"{record.name}: a raw step of {step * 1e12:.2f} ps is too coarse for the tones")

    states = split_states(record, start_mode, vdd, drive)
    check_steady(record, states)

    before, after = states
    rise = after.final_db() - before.final_db(after.mode)
    if rise <= SETTLE_BAND_DB:
        raise MeasurementError(f"{record.name}: the edge at {after.start * 1e9:.1f} ns does not turn {after.mode} on "
                               f"(its gain rises {rise:.2f} dB)")
    overlap = overlap_times(record, states, drive, temperature)[0]
    edge = Edge(record.name, after.mode, after.start, settle_time(after.start, after, drive.period),
                burst(record, after.start, before, drive.period), overlap)

    spurs = [spur_dbc(record, state, drive) for state in states]

    # The off transmit stage's base in receive, for the safe operating area
    off_base = [base_range(record, state, "txb", drive.period) for state in states if state.mode == "rx"]
    return states, edge, max(spurs), off_base


def analyse(records, drive, temperature, vdd=None):
    """Figures of the function bench from record A (receive start) and record B (transmit start)."""
    if sorted(mode for _, mode in records) != ["rx", "tx"]:
        raise MeasurementError("the function bench needs one record of each start mode")
    first, after_edge = {}, {}
    edges, spurs, off_base = [], [], []
    for record, start_mode in records:
        states, edge, spur, record_base = analyse_record(record, start_mode, drive, temperature, vdd)
        first[states[0].mode] = (record.name, states[0])
        after_edge[states[1].mode] = (record.name, states[1])
        edges.append(edge)
        spurs.append(spur)
        off_base += record_base
    for mode in ("rx", "tx"):
        check_agreement(first[mode], after_edge[mode])

    figures = {
        "rx_gain_db": min(first["rx"][1].final_db(), after_edge["rx"][1].final_db()),
        "tx_gain_db": min(first["tx"][1].final_db(), after_edge["tx"][1].final_db()),
        "settle_ns": max(edge.settle for edge in edges) * 1e9,
        "burst_db": max(edge.burst_db for edge in edges),
        "spur_dbc": max(spurs),
        "overlap_ns": max(edge.overlap for edge in edges) * 1e9,
    }
    for mode in ("rx", "tx"):
        into = [edge for edge in edges if edge.mode == mode]
        figures[f"settle_{mode}_ns"] = max(edge.settle for edge in into) * 1e9
        figures[f"burst_{mode}_db"] = max(edge.burst_db for edge in into)
        figures[f"overlap_{mode}_ns"] = max(edge.overlap for edge in into) * 1e9
    figures["txb_rx_least_v"] = min(least for least, _ in off_base)
    figures["txb_rx_peak_v"] = max(greatest for _, greatest in off_base)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def tail_figures(records, drive, vdd, band_db, hold):
    """Long record: when each edge's gain enters band_db of its final value, and how far a cut at hold reads from it."""
    figures = {}
    for record, start_mode in records:
        after = split_states(record, start_mode, vdd, drive)[1]
        figures[f"tail_{after.mode}_ns"] = settle_time(after.start, after, drive.period, band_db) * 1e9
        figures[f"drift_{after.mode}_db"] = drift_db(after, hold, drive.period)
    return figures


def environment_value(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name}='{text}' is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.settle", description="Reduce the function bench's two records.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--e-ant", type=float, required=True, help="EMF amplitude of the ANT source, V")
    parser.add_argument("--e-trx", type=float, required=True, help="EMF amplitude of the TRX source, V")
    parser.add_argument("--f-ant", type=float, default=F_ANT_HZ, help="ANT tone, Hz")
    parser.add_argument("--f-trx", type=float, default=F_TRX_HZ, help="TRX tone, Hz")
    parser.add_argument("--vdd", type=float, help="supply, V (default: $SIGNOFF_VDD, else DIR's swing)")
    parser.add_argument("--temp", type=float, help="temperature, C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--tail", type=float, nargs=2, metavar=("BAND_DB", "HOLD_S"),
                        help="long record: also print when each edge's gain enters BAND_DB of its final value, and "
                             "how far a record cut at HOLD_S after the edge reads from it")
    arguments = parser.parse_args(argv)

    try:
        if arguments.e_ant <= 0 or arguments.e_trx <= 0:
            raise MeasurementError("EMF amplitudes must be positive")
        folder = run_folder(arguments.folder)
        vdd = arguments.vdd if arguments.vdd is not None else environment_value("SIGNOFF_VDD")
        temperature = arguments.temp if arguments.temp is not None else environment_value("SIGNOFF_TEMP")
        if temperature is None:
            raise MeasurementError("no temperature: give --temp or set SIGNOFF_TEMP")
        drive = Drive(arguments.e_ant, arguments.e_trx, arguments.f_ant, arguments.f_trx)
        records = [(read_record(folder / name), mode) for name, mode in RECORDS.items()]
        figures = analyse(records, drive, temperature, vdd)
        if arguments.tail:
            figures.update(tail_figures(records, drive, vdd, *arguments.tail))
    except MeasurementError as error:
        print(f"giadu.settle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
