import argparse
import math
import sys

import numpy as np
from scipy.constants import Boltzmann

from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# The source and the load are 50 ohm resistors with noisy=0, so every noise at
# the output comes from the macro and the source's own noise is added here at
# T0 = 290 K, whatever the circuit temperature:
#
#     Vns srcant 0 dc 0 ac 1
#     Rns srcant ant 50 noisy=0
#     Rnl trx 0 50 noisy=0
#     .control
#     set num_threads=1
#     set wr_singlescale
#     set wr_vecnames
#     noise v(trx) vns lin 49 18e9 30e9
#     setplot noise1
#     wrdata noise.txt inoise_spectrum onoise_spectrum
#     .endc
#
# inoise_spectrum is the output noise referred to the EMF of vns in V/sqrt(Hz),
# so F = 1 + inoise^2 / (4 k T0 Rs). The deck must not set sqrnoise.
# The figure is read at the sweep point on 24 GHz, without interpolation.

T0 = 290.0
SOURCE_OHMS = 50.0
REPORT_HZ = 24e9
NOISE_FILE = "noise.txt"
NOISE_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]


def noise_factor(input_noise, source_ohms=SOURCE_OHMS):
    """Noise factor from the input-referred noise density of a noiseless source, in V/sqrt(Hz)."""
    factor = 1 + input_noise ** 2 / (4 * Boltzmann * T0 * source_ohms)

    # An added noise this small means the deck wrote V^2/Hz (sqrnoise), not V/sqrt(Hz)
    if not factor - 1 > 1e-6:
        raise MeasurementError(f"input noise of {input_noise:.3e} V/sqrt(Hz) is too small to be a density")
    return factor


def read_noise_sweep(path):
    """Frequencies and input noise densities of every point of the sweep."""
    names, data = read_wrdata(path)
    if names != NOISE_COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(NOISE_COLUMNS)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    if np.any(data[:, 1:] <= 0):
        raise MeasurementError(f"{path}: noise densities must be positive")
    return data[:, 0], data[:, 1]


def read_noise(path, frequency=REPORT_HZ):
    frequencies, input_noise = read_noise_sweep(path)
    hits = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-7, atol=0))
    if hits.size != 1:
        raise MeasurementError(f"{path}: no single point at {frequency / 1e9:g} GHz")
    return input_noise[hits[0]]


def nf_db(input_noise, source_ohms=SOURCE_OHMS):
    return 10 * math.log10(noise_factor(input_noise, source_ohms))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.noise", description="noise figure of a noise bench run")
    parser.add_argument("--rs", type=float, default=SOURCE_OHMS, help="source resistance in ohm")
    parser.add_argument("--freq", type=float, default=REPORT_HZ, help="frequency in Hz")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        input_noise = read_noise(folder / NOISE_FILE, args.freq)
        return format_figures({"nf_db": nf_db(input_noise, args.rs)})

    return run_cli("giadu.noise", measure)


if __name__ == "__main__":
    sys.exit(main())
