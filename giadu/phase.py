import argparse
import sys

import numpy as np

from giadu.sparam import FREQUENCY_TOLERANCE, read_sweep, reduce_sweeps
from giadu.wrdata import MeasurementError, format_figures, run_cli, run_folder

# DECK CONVENTION
# phase_states runs the 32 states in one session and writes two sweeps a state,
# with IN and then OUT excited through 50 ohm, under the state's two-digit code:
#
#     wrdata phase_in_07.txt v(in) i(vpin) v(out) i(vpout)
#     wrdata phase_out_07.txt v(in) i(vpin) v(out) i(vpout)
#
# State k lags state 0 by k steps of 11.25 degrees. Every sweep holds 24 GHz as
# one of its points, and the band figures take every point of the sweep.

STATES = 32
STEP_DEG = 11.25
REPORT_HZ = 24e9
NODES = ("in", "out")
COLUMNS = ("v(in)", "i(vpin)", "v(out)", "i(vpout)")


# PHASE AND GAIN ERRORS

def wrap(degrees):
    """Angles folded into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def phase_errors(transmission, step=STEP_DEG):
    """Each state's phase against its ideal, in degrees, less the common offset.

    transmission holds one complex response a state, in state order, along the
    first axis (more axes, such as frequency, follow). State k should lag state
    0 by k steps. The offset that every state shares steers nothing, so the
    circular mean of the deviations is taken out."""
    transmission = np.asarray(transmission, complex)
    if transmission.ndim == 0 or transmission.shape[0] < 2:
        raise MeasurementError("phase errors need two states or more")
    if np.any(transmission == 0):
        raise MeasurementError("a state with zero transmission has no phase")
    codes = np.arange(transmission.shape[0]).reshape((-1,) + (1,) * (transmission.ndim - 1))
    deviation = np.angle(transmission / transmission[0]) + np.deg2rad(step) * codes
    offset = np.angle(np.mean(np.exp(1j * deviation), axis=0))
    return wrap(np.rad2deg(deviation - offset))


def rms(values, axis=0):
    return np.sqrt(np.mean(np.square(values), axis=axis))


def gain_db(transmission):
    transmission = np.asarray(transmission, complex)
    if np.any(transmission == 0):
        raise MeasurementError("a state with zero transmission has no gain")
    return 20 * np.log10(np.abs(transmission))


def gain_errors(transmission):
    """Each state's gain against the mean over the states, in dB."""
    gain = gain_db(transmission)
    return gain - np.mean(gain, axis=0)


def worst(values):
    """Largest magnitude and the state that has it."""
    values = np.asarray(values, float)
    state = int(np.argmax(np.abs(values)))
    return float(np.abs(values[state])), state


def spread(values):
    """Largest less least, over the states."""
    values = np.asarray(values, float)
    return float(np.max(values) - np.min(values))


# READING

def point(frequency, wanted=REPORT_HZ):
    hits = np.flatnonzero(np.isclose(frequency, wanted, rtol=FREQUENCY_TOLERANCE, atol=0))
    if hits.size != 1:
        raise MeasurementError(f"the sweep has no point at {wanted / 1e9:g} GHz")
    return int(hits[0])


def read_states(folder, states=STATES):
    """Frequencies and the S-parameters of every state, shape (state, frequency, 2, 2)."""
    networks = []
    for code in range(states):
        sweeps = [read_sweep(folder / f"phase_{node}_{code:02d}.txt", COLUMNS) for node in NODES]
        networks.append(reduce_sweeps(sweeps, NODES, NODES))
    frequency = networks[0].f
    for network in networks[1:]:
        if network.f.shape != frequency.shape or not np.allclose(network.f, frequency, rtol=FREQUENCY_TOLERANCE):
            raise MeasurementError("the states were swept at different frequencies")
    return frequency, np.stack([network.s for network in networks])


# FIGURES

def states_figures(frequency, s):
    at = point(frequency)
    forward = s[:, :, 1, 0]
    errors = phase_errors(forward)
    gains = gain_db(forward[:, at])
    largest, state = worst(errors[:, at])
    reflection = np.maximum(np.abs(s[:, at, 0, 0]), np.abs(s[:, at, 1, 1]))
    return {
        "loss_mean_db": float(-np.mean(gains)),
        "loss_max_db": float(-np.min(gains)),
        "loss_min_db": float(-np.max(gains)),
        "state_spread_db": spread(gains),
        "rms_gain_error_db": float(rms(gain_errors(forward[:, at]))),
        "phase_error_max_deg": largest,
        "phase_error_state": float(state),
        "rms_phase_error_deg": float(rms(errors[:, at])),
        "rms_phase_error_band_deg": float(np.max(rms(errors))),
        "return_loss_min_db": float(-20 * np.log10(np.max(reflection))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.phase", description="figures of the phase shifter's states")
    parser.add_argument("what", choices=["states"])
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        return format_figures(states_figures(*read_states(folder)))

    return run_cli("giadu.phase", measure)


if __name__ == "__main__":
    sys.exit(main())
