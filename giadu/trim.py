import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_A = 12.8e-3                # receive supply current at VDD, IREF apart
BITS = 5
NOMINAL_CODE = 13                 # the bias design's untrimmed code

# A step switches the code at SWITCH_S and runs STEP_S in all. Its reading is
# the mean over the last READING_S, and it counts only when it agrees within
# TOLERANCE with the same mean LAG_S earlier. The stage devices' thermal pole
# (about 7.5 ns) is why the lag is this long.
SWITCH_S = 1e-9
STEP_S = 40e-9
LAG_S = 20e-9
READING_S = 1e-9
TOLERANCE = 0.002
EXTENSION_S = 20e-9
EXTENSIONS = 3


class TrimError(Exception):
    pass


class NotSettled(TrimError):
    pass


@dataclass
class Trim:
    code: int
    current: float
    readings: dict                 # code: current, every code measured


def error_pct(current, target=TARGET_A):
    return 100 * (current - target) / target


# WAVEFORMS

def read_current(path):
    """Time and supply current from wrdata (wr_singlescale, wr_vecnames) of the VDD source's current."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or [name.lower() for name in lines[0].split()][:1] != ["time"] or len(lines[0].split()) != 2:
        raise TrimError(f"{path}: expected a header 'time i(...)'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TrimError(f"{path}: garbled data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise TrimError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")

    # ngspice counts a source's current from its + node through the source
    return data[:, 0], -data[:, 1]


def check_waveform(time, current):
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise TrimError("a current waveform needs matching time and current vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise TrimError("the current waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise TrimError("time runs backwards in the current waveform")
    return time, current


def mean_before(time, current, end, span=READING_S):
    grid = np.linspace(end - span, end, 201)
    return float(np.mean(np.interp(grid, time, current)))


def stable_reading(time, current, lag=LAG_S, span=READING_S, tolerance=TOLERANCE):
    """The mean current over the record's last span, provided it agrees with the one lag earlier."""
    time, current = check_waveform(time, current)
    end = time[-1]
    if end - time[0] < lag + span:
        raise TrimError(f"a record of {(end - time[0]) * 1e9:.1f} ns is too short for a reading {lag * 1e9:.0f} ns back")
    late = mean_before(time, current, end, span)
    early = mean_before(time, current, end - lag, span)
    if abs(late - early) > tolerance * abs(late):
        raise NotSettled(f"{late * 1e3:.4f} mA at {end * 1e9:.0f} ns against {early * 1e3:.4f} mA "
                         f"{lag * 1e9:.0f} ns earlier")
    return late


def settled_current(simulate, code, start=STEP_S, extension=EXTENSION_S, extensions=EXTENSIONS):
    """Run simulate(code, stop) -> (time, current) until a reading is stable, lengthening it a bounded number of times."""
    for count in range(extensions + 1):
        stop = start + count * extension
        time, current = simulate(code, stop)
        time, current = check_waveform(time, current)
        if time[-1] < stop * (1 - 1e-6):
            raise TrimError(f"code {code}: the transient ended at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.0f} ns")
        try:
            return stable_reading(time, current)
        except NotSettled as error:
            last = error
    raise TrimError(f"code {code}: no stable reading in {stop * 1e9:.0f} ns ({last})")


# SEARCH

def search(measure, target=TARGET_A, bits=BITS, readings=None):
    """Binary search for the code whose current is nearest the target.

    The current must fall as the code rises. The two codes that bracket the
    target are both measured and the nearer is returned (a tie takes the lower
    code). A target beyond either end code is an error."""
    top = 2 ** bits - 1
    readings = {} if readings is None else readings

    def read(code):
        if code not in readings:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code}: current {value} A")
            readings[code] = value
        return readings[code]

    low, high = 0, top
    while high - low > 1:
        middle = (low + high) // 2
        if read(middle) >= target:
            low = middle
        else:
            high = middle
    read(low)
    read(high)
    check_monotonic(readings)

    if readings[low] < target:
        raise TrimError(f"target {target * 1e3:.3f} mA is beyond code {low} ({readings[low] * 1e3:.3f} mA)")
    if readings[high] > target:
        raise TrimError(f"target {target * 1e3:.3f} mA is beyond code {high} ({readings[high] * 1e3:.3f} mA)")
    code = low if readings[low] - target <= target - readings[high] else high
    return Trim(code, readings[code], dict(readings))


def check_monotonic(readings):
    codes = sorted(readings)
    for lower, higher in zip(codes, codes[1:]):
        if readings[higher] >= readings[lower]:
            raise TrimError(f"current does not fall with code: {readings[lower] * 1e3:.4f} mA at code {lower}, "
                            f"{readings[higher] * 1e3:.4f} mA at code {higher}")
