import argparse
import math
import sys

import numpy as np

from giadu.settle import SETTLE_BAND_DB, State, db, phasor, settle_time
from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# The standby bench holds an element in standby, raises its EN once and drives
# ANT with one tone from that edge on, through 50 ohm, with the element's
# output loaded by 50 ohm:
#
#     wrdata wake.txt v(en0) v(src) v(p)
#
# v(src) is the tone's EMF. The gain is read in windows of 12 periods stepped
# from the EN edge, and the element is awake once its gain stays within 1 dB of
# the mean of the last four windows. A gain still creeping over the last 10 ns
# would make that final value and so the wake-up read short, and fails.

WAKE_FILE = "wake.txt"
COLUMNS = ["time", "v(en0)", "v(src)", "v(p)"]
TONE_HZ = 24e9
WINDOW_PERIODS = 12
SAMPLE_S = 0.5e-12
MIN_HOLD_S = 50e-9
STEADY_SPAN_S = 10e-9             # the record's last 10 ns must lie within 0.1 dB
STEADY_DB = 0.1
RAW_STEPS_PER_PERIOD = 20
EN_RAIL_SHARE = 0.1


def read_wake(path):
    names, data = read_wrdata(path)
    if names != COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return data[keep].T


def en_edge(time, en):
    """Time of EN's one rising edge through half of its swing."""
    top = en.max()
    if en[0] > EN_RAIL_SHARE * top or en[-1] < (1 - EN_RAIL_SHARE) * top or top <= 0:
        raise MeasurementError(f"EN must start low and end high, not {en[0]:.3f} to {en[-1]:.3f} V")
    above = en > top / 2
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1:
        raise MeasurementError(f"EN crosses half its swing {crossings.size} times, expected once")
    k = crossings[0]
    return time[k] + (top / 2 - en[k]) * (time[k + 1] - time[k]) / (en[k + 1] - en[k])


def window_gains(time, source, output, start, frequency=TONE_HZ):
    """Gain of each window of whole periods from start to the end of the record, in dB."""
    period = WINDOW_PERIODS / frequency
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if count * period < MIN_HOLD_S:
        raise MeasurementError(f"the record holds {(time[-1] - start) * 1e9:.1f} ns after the EN edge, "
                               f"less than {MIN_HOLD_S * 1e9:.0f} ns")
    inside = time >= start
    covered = np.concatenate((time[~inside][-1:], time[inside]))
    step = np.max(np.diff(covered))
    if step > 1 / (frequency * RAW_STEPS_PER_PERIOD):
        raise MeasurementError(f"a time step of {step * 1e12:.2f} ps is too coarse for the tone")

    windows = start + period * np.arange(count)
    samples = int(round(period / SAMPLE_S))
    gains = np.empty(count)
    for k, window in enumerate(windows):
        grid = window + np.arange(samples) * (period / samples)
        drive = abs(phasor(grid, np.interp(grid, time, source), frequency))
        if drive == 0:
            raise MeasurementError(f"no tone in the window at {window * 1e9:.2f} ns")
        gains[k] = db(abs(phasor(grid, np.interp(grid, time, output), frequency)) / (drive / 2))
    return windows, gains, period


def wake_figures(time, en, source, output):
    edge = en_edge(time, en)
    windows, gains, period = window_gains(time, source, output, edge)
    last = gains[windows + period >= windows[-1] + period - STEADY_SPAN_S]
    if not np.all(np.isfinite(last)) or np.ptp(last) > STEADY_DB:
        raise MeasurementError(f"the gain is not steady at the end (it moves by {np.ptp(last):.2f} dB "
                               f"over the last {STEADY_SPAN_S * 1e9:.0f} ns)")
    state = State("rx", edge, time[-1], windows, {"rx": gains})
    return {"wake_ns": settle_time(edge, state, period, SETTLE_BAND_DB) * 1e9,
            "wake_gain_db": float(state.final_db())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.wake", description="wake-up of a standby bench run")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        return format_figures(wake_figures(*read_wake(folder / WAKE_FILE)))

    return run_cli("giadu.wake", measure)


if __name__ == "__main__":
    sys.exit(main())
