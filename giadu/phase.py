import argparse
import sys

import numpy as np

from giadu.noise import nf_db, read_noise_sweep
from giadu.sparam import FREQUENCY_TOLERANCE, port_waves, read_sweep, reduce_sweeps
from giadu.wrdata import MeasurementError, format_figures, run_cli, run_folder

# DECK CONVENTION
# phase_states runs the 32 states in one session and writes two sweeps a state,
# with IN and then OUT excited through 50 ohm, under the state's two-digit code:
#
#     wrdata phase_in_07.txt v(in) i(vpin) v(out) i(vpout)
#     wrdata phase_out_07.txt v(in) i(vpin) v(out) i(vpout)
#
# The element bench writes one sweep a state and mode, ANT excited in receive
# and COM in transmit, and a noise sweep a state in receive, from ANT to COM with
# noiseless terminations (the convention of giadu.noise):
#
#     wrdata element_rx_07.txt v(ant) i(vpant) v(com) i(vpcom)
#     wrdata element_tx_07.txt v(ant) i(vpant) v(com) i(vpcom)
#     wrdata noise_07.txt inoise_spectrum onoise_spectrum
#
# State k lags state 0 by k steps of 11.25 degrees. Every sweep holds 24 GHz as
# one of its points, and the band figures take every point of the sweep.

STATES = 32
STEP_DEG = 11.25
REPORT_HZ = 24e9
NODES = ("in", "out")
COLUMNS = ("v(in)", "i(vpin)", "v(out)", "i(vpout)")
ELEMENT_NODES = ("ant", "com")
ELEMENT_COLUMNS = ("v(ant)", "i(vpant)", "v(com)", "i(vpcom)")
ELEMENT_MODES = {"rx": ("ant", "com"), "tx": ("com", "ant")}   # driven, loaded
# The element's one input reaches COM with a quarter of the power of four
# coherent inputs, so its gain is referred to the array by the ideal split.
SPLIT_DB = 10 * np.log10(4)
IDLE_WAVE = 1e-6                  # incident wave at the loaded port, share of the driven one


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


def forward(values, mode):
    """Transmission of one sweep, from the driven port to the loaded one, whose incident wave must be nil."""
    driven, loaded = (ELEMENT_NODES.index(node) for node in ELEMENT_MODES[mode])
    incident, reflected = port_waves(values, ELEMENT_NODES, ELEMENT_NODES)
    if np.any(np.abs(incident[:, loaded]) > IDLE_WAVE * np.abs(incident[:, driven])):
        raise MeasurementError(f"{mode}: the {ELEMENT_NODES[loaded].upper()} port is driven too")
    return reflected[:, loaded] / incident[:, driven]


def read_element(folder, states=STATES):
    """Frequencies, each mode's transmission (state, frequency) and the noise sweeps' frequencies and densities."""
    frequency, transmission = None, {}
    for mode in ELEMENT_MODES:
        rows = []
        for code in range(states):
            path = folder / f"element_{mode}_{code:02d}.txt"
            swept, values = read_sweep(path, ELEMENT_COLUMNS)
            if frequency is None:
                frequency = swept
            elif swept.shape != frequency.shape or not np.allclose(swept, frequency, rtol=FREQUENCY_TOLERANCE):
                raise MeasurementError(f"{path}: swept at other frequencies than the first state")
            try:
                rows.append(forward(values, mode))
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from None
        transmission[mode] = np.stack(rows)

    noise = [read_noise_sweep(folder / f"noise_{code:02d}.txt") for code in range(states)]
    noise_frequency = noise[0][0]
    for swept, _ in noise[1:]:
        if swept.shape != noise_frequency.shape or not np.allclose(swept, noise_frequency, rtol=FREQUENCY_TOLERANCE):
            raise MeasurementError("the noise sweeps differ in frequency")
    return frequency, transmission, noise_frequency, np.stack([density for _, density in noise])


# FIGURES

def element_figures(frequency, transmission, noise_frequency, noise):
    at = point(frequency)
    figures = {}
    for mode in ELEMENT_MODES:
        forward_s = transmission[mode]
        gains = gain_db(forward_s[:, at]) + SPLIT_DB
        errors = phase_errors(forward_s)
        largest, state = worst(errors[:, at])
        figures |= {
            f"{mode}_gain_min_db": float(np.min(gains)),
            f"{mode}_gain_max_db": float(np.max(gains)),
            f"{mode}_gain_state": float(np.argmin(gains)),
            f"{mode}_phase_error_max_deg": largest,
            f"{mode}_phase_error_state": float(state),
            f"{mode}_rms_phase_error_deg": float(rms(errors[:, at])),
            f"{mode}_rms_phase_error_band_deg": float(np.max(rms(errors))),
            f"{mode}_rms_gain_error_db": float(rms(gain_errors(forward_s[:, at]))),
        }
    figures["phase_error_max_deg"] = max(figures["rx_phase_error_max_deg"], figures["tx_phase_error_max_deg"])

    noise_figures = [nf_db(density) for density in noise[:, point(noise_frequency)]]
    figures |= {"nf_max_db": max(noise_figures), "nf_min_db": min(noise_figures),
                "nf_state": float(np.argmax(noise_figures))}
    return figures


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
    parser.add_argument("what", choices=["states", "element"])
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        if args.what == "element":
            return format_figures(element_figures(*read_element(folder)))
        return format_figures(states_figures(*read_states(folder)))

    return run_cli("giadu.phase", measure)


if __name__ == "__main__":
    sys.exit(main())
