import argparse
import math
import sys

import numpy as np
import skrf

from giadu.sparam import FREQUENCY_TOLERANCE, Z0, at_frequency, db, in_band
from giadu.wrdata import MeasurementError, format_figures, read_wrdata, run_cli, run_folder

# DECK CONVENTION
# Port k is driven through its own 50 ohm resistor from the source vp<port>,
# and the deck sweeps once with each port excited, in the order of PORTS. Every
# sweep file holds the voltage and source current of all five ports, in that
# order. ngspice counts a source's current from its + node through the source,
# so the current into the network at a port is -i(vp<port>).

PORTS = ("com", "p0", "p1", "p2", "p3")
OUTPUTS = PORTS[1:]
SWEEP_FILES = tuple(f"sp_{port}.txt" for port in PORTS)
SWEEP_COLUMNS = tuple(column for port in PORTS for column in (f"v({port})", f"i(vp{port})"))
BAND_HZ = (22e9, 26e9)
IDEAL_SPLIT_DB = 10 * math.log10(len(OUTPUTS))

# REDUCTION

def read_sweep(path):
    names, data = read_wrdata(path)
    expected = ["frequency"] + [name for name in SWEEP_COLUMNS for _ in range(2)]
    if names != expected:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(expected)}")

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, values


def port_waves(values):
    """Incident and reflected power waves of one sweep, one column a port."""
    voltage = values[:, 0::2]
    current = -values[:, 1::2]
    incident = (voltage + Z0 * current) / (2 * math.sqrt(Z0))
    reflected = (voltage - Z0 * current) / (2 * math.sqrt(Z0))
    return incident, reflected


def reduce_sweeps(sweeps):
    """Five-port network from five sweeps, each with a different port excited."""
    if len(sweeps) != len(PORTS):
        raise MeasurementError(f"{len(sweeps)} sweeps, the combiner needs {len(PORTS)}")
    frequency = sweeps[0][0]
    for other, _ in sweeps[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=FREQUENCY_TOLERANCE, atol=0):
            raise MeasurementError("the sweeps have different frequency points")

    waves = [port_waves(values) for _, values in sweeps]
    incident = np.stack([a for a, _ in waves], axis=-1)
    reflected = np.stack([b for _, b in waves], axis=-1)
    if np.any(np.linalg.cond(incident) > 1e6):
        raise MeasurementError("the sweeps do not excite independent ports")
    s = reflected @ np.linalg.inv(incident)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


# FIGURES

def phase_spread(transmissions):
    """Smallest arc in degrees that holds the phases of every transmission."""
    phases = np.sort(np.mod(np.degrees(np.angle(transmissions)), 360.0))
    gaps = np.diff(np.append(phases, phases[0] + 360.0))
    return max(0.0, float(360.0 - gaps.max()))


def figures(network):
    inside = in_band(network, BAND_HZ)
    s = network.s[inside]
    outputs = range(1, len(PORTS))

    excess_loss = max(-db(value) - IDEAL_SPLIT_DB for k in outputs for value in s[:, k, 0])
    isolation = min(-db(value) for i in outputs for j in outputs if i != j for value in s[:, i, j])
    match = max(db(value) for k in range(len(PORTS)) for value in s[:, k, k])

    report = at_frequency(network)
    spread = phase_spread([report[k, 0] for k in outputs])
    return {"excess_loss_db": excess_loss, "isolation_db": isolation, "match_db": match,
            "phase_spread_deg": spread}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.combiner", description="five-port figures of a combiner bench run")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        folder = run_folder(args.folder)
        network = reduce_sweeps([read_sweep(folder / name) for name in SWEEP_FILES])
        return format_figures(figures(network))

    return run_cli("giadu.combiner", measure)


if __name__ == "__main__":
    sys.exit(main())
