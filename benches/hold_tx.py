import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from function import macro_lines, run_inputs, run_records  # noqa: E402
from giadu import hold  # noqa: E402
from giadu.spice import SimulationError  # noqa: E402

# LEVELS
# Available input power at TRX in dBm, each held 20 ns from the operating point.
# At ff_cold, the corner of most gain, p1db_tx puts the input P1dB at -13.6 dBm
# (CI run of 974f449). The levels span the 1.6 dB under -13.4 dBm, the input
# P1dB of commit e94ddb3, whose transmit output cycled there with a period of
# 3 to 7 ns.
LEVELS_DBM = [-15.0, -14.75, -14.5, -14.25, -14.0, -13.0]
TONE_HZ = hold.TONE_HZ
TRANSIENT = "tran 1p {stop:.6g} 0 1p"      # as p1db_tx, 42 points in a period


def write_deck(folder, index, level_dbm, header, netlist, vdd):
    emf = (8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) ** 0.5
    name = f"hold_{index}"
    lines = [*macro_lines(f"* giadu transmit hold at {level_dbm:g} dBm available at TRX", header, netlist, vdd),
             "* TRANSMIT, SOURCE AT TRX, LOAD AT ANT",
             "Vdir dirsrc 0 {vdd}",
             f"Vsrc src 0 dc 0 sin(0 {emf:.6g} {TONE_HZ:g})",
             "Rsrc src trx 50",
             "Rload ant 0 50",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(src) v(ant)",
             TRANSIENT.format(stop=hold.STOP_S),
             f"wrdata {name}.txt v(src) v(ant)",
             ".endc",
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/hold_tx.py", description="Transmit levels held 20 ns, all at once.")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_DBM, help="available input powers, dBm")
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = run_inputs()
        decks = [write_deck(folder, k, level, header, netlist, vdd)
                 for k, level in enumerate(arguments.levels, start=1)]
        cpu = run_records(decks)
        for name, seconds in cpu.items():
            print(f"{name}: {seconds:.1f} s of CPU")
    except (SimulationError, ValueError) as error:
        print(f"benches/hold_tx.py: {error}", file=sys.stderr)
        return 1
    return hold.main(["--levels", str(len(arguments.levels)), str(folder)])


if __name__ == "__main__":
    sys.exit(main())
