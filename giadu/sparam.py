import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# Port 1 is ANT and port 2 is TRX. Each port is driven through its own 50 ohm
# resistor, and the deck sweeps once with each port excited:
#
#     .param e1=1 e2=0
#     Vpant srcant 0 dc 0 ac {e1}
#     Rpant srcant ant 50
#     Vptrx srctrx 0 dc 0 ac {e2}
#     Rptrx srctrx trx 50
#     .control
#     set num_threads=1
#     set wr_singlescale
#     set wr_vecnames
#     ac lin 119 1e9 60e9
#     wrdata sp_ant.txt v(ant) i(vpant) v(trx) i(vptrx)
#     alterparam e1=0
#     alterparam e2=1
#     reset
#     ac lin 119 1e9 60e9
#     wrdata sp_trx.txt v(ant) i(vpant) v(trx) i(vptrx)
#     .endc
#
# ngspice counts a source's current from its + node through the source, so the
# current into the network at a port is -i(vpk). The sweep must span 1 to 60 GHz
# and hold 24 GHz as one of its points, because S is read there without
# interpolation.

Z0 = 50.0
REPORT_HZ = 24e9
BAND_HZ = (1e9, 60e9)
PORTS = ("ant", "trx")
SWEEP_FILES = ("sp_ant.txt", "sp_trx.txt")
SWEEP_COLUMNS = ("v(ant)", "i(vpant)", "v(trx)", "i(vptrx)")
FREQUENCY_TOLERANCE = 1e-7        # relative, for 24 GHz and the band edges

# REDUCTION

def read_sweep(path, columns=SWEEP_COLUMNS):
    names, data = read_wrdata(path)
    expected = ["frequency"] + [name for name in columns for _ in range(2)]
    if names != expected:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(expected)}")

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, values


def port_waves(values, ports=PORTS, nodes=PORTS):
    """Incident and reflected power waves, one column a port, ports given in port order.

    nodes names the ports in the order of the sweep's columns, each a voltage
    and a source current."""
    offsets = {node: 2 * k for k, node in enumerate(nodes)}
    incident = np.empty((values.shape[0], len(ports)), complex)
    reflected = np.empty_like(incident)
    for k, port in enumerate(ports):
        voltage = values[:, offsets[port]]
        current = -values[:, offsets[port] + 1]
        incident[:, k] = (voltage + Z0 * current) / (2 * math.sqrt(Z0))
        reflected[:, k] = (voltage - Z0 * current) / (2 * math.sqrt(Z0))
    return incident, reflected


def reduce_sweeps(sweeps, ports=PORTS, nodes=PORTS):
    """Network from one sweep a port, each with a different port excited."""
    if len(sweeps) != len(ports):
        raise MeasurementError(f"{len(sweeps)} sweeps, a {len(ports)}-port needs {len(ports)}")
    frequency = sweeps[0][0]
    for other, _ in sweeps[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=FREQUENCY_TOLERANCE, atol=0):
            raise MeasurementError("the sweeps have different frequency points")

    waves = [port_waves(values, ports, nodes) for _, values in sweeps]
    incident = np.stack([a for a, _ in waves], axis=-1)
    reflected = np.stack([b for _, b in waves], axis=-1)

    # Each excitation is one column of A and B
    if np.any(np.linalg.cond(incident) > 1e6):
        raise MeasurementError("the sweeps do not excite independent ports")
    s = reflected @ np.linalg.inv(incident)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


# FIGURES

def at_frequency(network, frequency=REPORT_HZ):
    hits = np.flatnonzero(np.isclose(network.f, frequency, rtol=FREQUENCY_TOLERANCE, atol=0))
    if hits.size != 1:
        raise MeasurementError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return network.s[hits[0]]


def in_band(network, band=BAND_HZ):
    """Mask of the sweep points inside the band, which the sweep must cover."""
    f = network.f
    low, high = band
    if f[0] > low * (1 + FREQUENCY_TOLERANCE) or f[-1] < high * (1 - FREQUENCY_TOLERANCE):
        raise MeasurementError(
            f"the sweep covers {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, not {low / 1e9:g} to {high / 1e9:g} GHz")
    return (f >= low * (1 - FREQUENCY_TOLERANCE)) & (f <= high * (1 + FREQUENCY_TOLERANCE))


def stability(network, band=BAND_HZ):
    """Rollett K and Edwards-Sinsky mu at every sweep point inside the band."""
    inside = in_band(network, band)
    s = network.s[inside]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    if np.any(np.abs(s12 * s21) == 0):
        raise MeasurementError("K is undefined where S12*S21 is zero")
    delta = s11 * s22 - s12 * s21
    k = network.stability[inside]
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return k, mu


def loop_gain(network, band=BAND_HZ):
    """Largest |S12 S21| in the band, the round trip that K weighs against the port losses."""
    s = network.s[in_band(network, band)]
    return float(np.max(np.abs(s[:, 0, 1] * s[:, 1, 0])))


def passband(network, mode):
    """Peak frequency of the forward gain and its 3 dB band edges, in Hz.

    The edges are interpolated in dB between sweep points, and a band that
    runs past either end of the sweep fails."""
    forward = {"rx": (1, 0), "tx": (0, 1)}
    if mode not in forward:
        raise MeasurementError(f"unknown mode {mode}")
    gain = 20 * np.log10(np.maximum(np.abs(network.s[:, forward[mode][0], forward[mode][1]]), 1e-300))
    f = network.f
    peak = int(np.argmax(gain))
    level = gain[peak] - 3.0

    def edge(step):
        k = peak
        while 0 <= k + step < len(f):
            if gain[k + step] < level:
                share = (gain[k] - level) / (gain[k] - gain[k + step])
                return f[k] + share * (f[k + step] - f[k])
            k += step
        raise MeasurementError("the 3 dB band runs past the sweep")

    return f[peak], edge(-1), edge(1)


def db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasurementError("a zero S-parameter has no level in dB")
    return 20 * math.log10(magnitude)


def figures(network, mode, band=False):
    s = at_frequency(network)
    k, mu = stability(network)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    if mode == "rx":
        result = {"gain_db": db(s21), "s11_db": db(s11), "s22_db": db(s22), "off_gain_db": db(s12)}
    elif mode == "tx":
        result = {"gain_db": db(s12), "input_rl_db": -db(s22), "off_gain_db": db(s21),
                  "s11_db": db(s11), "s22_db": db(s22)}
    else:
        raise MeasurementError(f"unknown mode {mode}")
    result["k_min"] = float(np.min(k))
    result["mu_min"] = float(np.min(mu))
    result["loop_gain_db"] = db(loop_gain(network))
    if band:
        peak, low, high = passband(network, mode)
        result.update(peak_ghz=peak / 1e9, band_low_ghz=low / 1e9, band_high_ghz=high / 1e9)
    return result


# TOUCHSTONE

MODE_NAMES = {"rx": "receive mode (DIR low)", "tx": "transmit mode (DIR high)"}


def touchstone(network, comments=()):
    """Touchstone text of the network inside the band, at 50 ohm, with comment lines."""
    if not np.allclose(network.z0, Z0, rtol=0, atol=1e-9):
        raise MeasurementError(f"the network is not referred to {Z0:g} ohm")
    inside = in_band(network)
    band = skrf.Network(frequency=skrf.Frequency.from_f(network.f[inside], unit="Hz"), s=network.s[inside],
                        z0=Z0, name="giadu")
    band.comments = "\n".join(f" {line}" for line in comments)
    return band.write_touchstone(return_string=True, skrf_comment=False)


def write_touchstone(path, network, comments=()):
    text = touchstone(network, comments)
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot write the Touchstone file ({error.strerror})") from None


def touchstone_name(name):
    if not name or Path(name).name != name or name.endswith(".s2p"):
        raise MeasurementError(f"'{name}' is not a plain file name without its .s2p suffix")
    return f"{name}.s2p"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.sparam", description="S-parameter figures of an sp bench run")
    parser.add_argument("--mode", choices=("rx", "tx"), required=True)
    parser.add_argument("--band", action="store_true", help="also the gain peak and its 3 dB band")
    parser.add_argument("--touchstone", metavar="NAME", help="also write NAME.s2p, 1 to 60 GHz, in the run folder")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        network = reduce_sweeps([read_sweep(folder / name) for name in SWEEP_FILES])
        text = format_figures(figures(network, args.mode, args.band))
        if args.touchstone is not None:
            comments = [f"Giadu {MODE_NAMES[args.mode]}, port 1 ANT, port 2 TRX"]
            write_touchstone(folder / touchstone_name(args.touchstone), network, comments)
        return text

    return run_cli("giadu.sparam", measure)


if __name__ == "__main__":
    sys.exit(main())
