import argparse
import math
import sys

import numpy as np

from giadu.sparam import at_frequency, db, in_band, read_sweep, reduce_sweeps
from giadu.wrdata import format_figures, run_cli, run_folder

# DECK CONVENTION
# Each port is driven through its own 50 ohm resistor from the source
# vp<port>, and the deck sweeps once with each port excited. Every sweep file
# holds the voltage and source current of all five ports in the order of PORTS,
# as giadu.sparam reads them.

PORTS = ("com", "p0", "p1", "p2", "p3")
OUTPUTS = PORTS[1:]
SWEEP_FILES = tuple(f"sp_{port}.txt" for port in PORTS)
SWEEP_COLUMNS = tuple(column for port in PORTS for column in (f"v({port})", f"i(vp{port})"))
BAND_HZ = (22e9, 26e9)
IDEAL_SPLIT_DB = 10 * math.log10(len(OUTPUTS))

# REDUCTION

def read_network(folder):
    """Five-port network of a run folder's sweeps."""
    sweeps = [read_sweep(folder / name, SWEEP_COLUMNS) for name in SWEEP_FILES]
    return reduce_sweeps(sweeps, PORTS, PORTS)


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
        return format_figures(figures(read_network(folder)))

    return run_cli("giadu.combiner", measure)


if __name__ == "__main__":
    sys.exit(main())
