import argparse
import sys

import numpy as np

from giadu.compress import available_dbm, fundamental, load_dbm, source_tone
from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# In transmit TRX is driven from a 50 ohm source and ANT is loaded by 50 ohm, as
# in p1db_tx. Each drive level is one transient from the operating point, held
# 20 ns and written to its own file, hold_1.txt, hold_2.txt, ...:
#
#     .control
#     set num_threads=1
#     set wr_singlescale
#     set wr_vecnames
#     save v(src) v(ant)
#     tran 1p 20n 0 1p
#     wrdata hold_1.txt v(src) v(ant)
#     .endc
#
# The 24 GHz output is read over 1 ns windows (24 periods each) from 10 to
# 20 ns, after the bias lines and coupling caps have taken up the level. A
# settled output reads the same in every window; a level whose output swings
# between windows has a slow cycle under the tone. The figure is the largest
# spread, highest window less lowest, over the levels.

TONE_HZ = 24e9
STOP_S = 20e-9
FIRST_WINDOW_S = 10e-9
WINDOW_S = 1e-9
PERIODS = 24                      # one window at 24 GHz
COLUMNS = ["time", "v(src)", "v(ant)"]


def window_outputs(time, ant, first=FIRST_WINDOW_S, stop=STOP_S, window=WINDOW_S, frequency=TONE_HZ):
    """Output power in dBm into 50 ohm over each window from first to stop."""
    count = round((stop - first) / window)
    if count < 2 or abs(first + count * window - stop) > 1e-6 * stop:
        raise MeasurementError(f"windows of {window * 1e9:g} ns do not tile {first * 1e9:g} to {stop * 1e9:g} ns")
    periods = round(window * frequency)
    outputs = []
    for k in range(1, count + 1):
        end = first + k * window
        keep = time <= end * (1 + 1e-9)
        outputs.append(load_dbm(fundamental(time[keep], ant[keep], frequency, periods)))
    return np.array(outputs)


def read_hold(path, stop=STOP_S):
    names, data = read_wrdata(path)
    if names != COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    time = data[:, 0]
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasurementError(f"{path}: record ends at {time[-1] * 1e9:.4f} ns, not {stop * 1e9:g} ns")
    try:
        input_dbm = available_dbm(source_tone(time, data[:, 1], TONE_HZ, PERIODS))
        outputs = window_outputs(time, data[:, 2], stop=stop)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return input_dbm, outputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.hold", description="output spread of a transmit hold bench run")
    parser.add_argument("--levels", type=int, required=True, help="number of level files hold_K.txt")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        spreads = []
        for k in range(1, args.levels + 1):
            input_dbm, outputs = read_hold(folder / f"hold_{k}.txt")
            spread = float(outputs.max() - outputs.min())
            spreads.append(spread)
            print(f"level {k}: input {input_dbm:.3f} dBm, output {outputs.min():.3f} to {outputs.max():.3f} dBm, "
                  f"spread {spread:.4f} dB", file=sys.stderr)
        return format_figures({"spread_db": max(spreads)})

    return run_cli("giadu.hold", measure)


if __name__ == "__main__":
    sys.exit(main())
