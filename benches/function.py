import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from giadu import settle  # noqa: E402
from giadu.spice import FAILURE, OPERATING_POINT, SimulationError  # noqa: E402
from trim import check_cells, top_blocks  # noqa: E402

TOP = ROOT / "cells" / "giadu.sp"
CORE = ROOT / "benches" / "core.inc"

# TONES, -40 dBm available at each port
TONE_EMF_V = 6.32e-3
F_ANT_HZ = settle.F_ANT_HZ
F_TRX_HZ = settle.F_TRX_HZ

# RECORDS
# Each record holds its first mode from the operating point, toggles DIR once
# and holds the other mode, each for the least that giadu.settle accepts. The
# hold after the edge comes from the long record (make long-function): at tt
# and ss_cold a record cut 24 ns after the edge reads within 0.04 dB of the
# same record held 200 ns.
FIRST_S = settle.MIN_FIRST_S
HOLD_S = settle.MIN_HOLD_S
EDGE_S = 0.1e-9
RECORDS = [(Path(name).stem, mode) for name, mode in settle.RECORDS.items()]
TRANSIENT = "tran 1p {stop:.6g} 0 2p"     # 2 ps keeps 20 points in a period of the faster tone


# DECKS

def base_probes(netlist):
    """RX1's and TX2's base nets under the names that the simulated core gives them.

    A schematic core keeps the stage instances, so the bases are xrx1.base and
    xtx2.base inside it; an extracted core is flat, with the nets named
    xrx1_base and xtx2_base."""
    text = netlist.read_text()
    match = re.search(r"^\s*\.subckt\s+giadu_core\b(.*?)^\s*\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise SimulationError(f"{netlist}: no .subckt giadu_core")
    body = match.group(1)
    if re.search(r"^\s*x\S*\s.*\brx_stage1\s*$", body, re.IGNORECASE | re.MULTILINE):
        return "xcore.xrx1.base", "xcore.xtx2.base"
    flat = [re.search(rf"\s{net}\s", body, re.IGNORECASE) for net in ("xrx1_base", "xtx2_base")]
    if all(flat):
        return "xcore.xrx1_base", "xcore.xtx2_base"
    raise SimulationError(f"{netlist}: giadu_core has neither the stage instances nor the nets xrx1_base and xtx2_base")


def macro_lines(title, header, netlist, vdd, top=TOP):
    """A deck's title, models, cells, the top's subcircuits and the macro with its supply, reference and trim."""
    blocks = top_blocks(top)
    check_cells(blocks, netlist)
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".param vdd={vdd:g}",
            OPERATING_POINT,
            "",
            *(line for block in blocks for line in block),
            "",
            f".include {CORE}",
            ""]


def write_deck(folder, name, start_mode, header, netlist, vdd, first=FIRST_S, hold=HOLD_S, top=TOP):
    rxb, txb = base_probes(netlist)
    before, after = (0.0, vdd) if start_mode == "rx" else (vdd, 0.0)
    vectors = f"v(dir) v(ant) v(trx) v({rxb}) v({txb})"

    lines = [*macro_lines(f"* giadu whole-macro transient, record {name}, {start_mode} first", header, netlist, vdd, top),
             "* DIRECTION",
             f"Vdir dirsrc 0 PWL(0 {before:g} {first:.6g} {before:g} {first + EDGE_S:.6g} {after:g})",
             "",
             "* TONES",
             f"Vtant srcant 0 dc 0 sin(0 {TONE_EMF_V:g} {F_ANT_HZ:g})",
             "Rtant srcant ant 50",
             f"Vttrx srctrx 0 dc 0 sin(0 {TONE_EMF_V:g} {F_TRX_HZ:g})",
             "Rttrx srctrx trx 50",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {vectors}",
             TRANSIENT.format(stop=first + EDGE_S + hold),
             f"wrdata {name}.txt {vectors}",
             ".endc",
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# RUNS

def run_records(decks):
    """Run the decks at once, each in its own ngspice, and return each one's CPU seconds."""
    running = []
    for deck in decks:
        log = open(deck.with_suffix(".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
        running.append((deck, process, log))

    cpu, failures = {}, []
    for deck, process, log in running:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[deck.stem] = usage.ru_utime + usage.ru_stime
        text = deck.with_suffix(".log").read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if process.returncode != 0 or bad:
            failures.append(f"{deck.name}: ngspice exit {process.returncode}" + (f", '{bad[0]}'" if bad else ""))
        elif not (deck.parent / f"{deck.stem}.txt").is_file():
            failures.append(f"{deck.name}: no record written")
    if failures:
        raise SimulationError("; ".join(failures))
    return cpu


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def run_inputs():
    """Run folder, corner header, simulated netlist and VDD from signoff's environment, each checked."""
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist, TOP, CORE):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return folder, header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/function.py", description="Whole-macro transient, both records.")
    parser.add_argument("--hold", type=float, default=HOLD_S, help="hold after the DIR edge, s")
    parser.add_argument("--tail", type=float, nargs=2, metavar=("BAND_DB", "HOLD_S"),
                        help="long record: also print when each edge's gain enters BAND_DB of its final value, and "
                             "how far a record cut at HOLD_S after the edge reads from it")
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = run_inputs()
        temperature = float(environment("SIGNOFF_TEMP"))
        decks = [write_deck(folder, name, mode, header, netlist, vdd, hold=arguments.hold) for name, mode in RECORDS]
        cpu = run_records(decks)
        for name, seconds in cpu.items():
            print(f"record {name}: {seconds:.1f} s of CPU")
    except (SimulationError, ValueError) as error:
        print(f"benches/function.py: {error}", file=sys.stderr)
        return 1

    reduction = [str(folder), "--e-ant", f"{TONE_EMF_V:g}", "--e-trx", f"{TONE_EMF_V:g}",
                 "--f-ant", f"{F_ANT_HZ:g}", "--f-trx", f"{F_TRX_HZ:g}", "--vdd", f"{vdd:g}", "--temp", f"{temperature:g}"]
    if arguments.tail:
        reduction += ["--tail", *(f"{value:g}" for value in arguments.tail)]
    return settle.main(reduction)


if __name__ == "__main__":
    sys.exit(main())
