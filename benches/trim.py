import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giadu.spice import OPERATING_POINT, Ngspice, SimulationError  # noqa: E402
from giadu.trim import (BITS, NOMINAL_CODE, SWITCH_S, TARGET_A, TrimError, error_pct,  # noqa: E402
                        read_current, search, settled_current)

TOP = ROOT / "cells" / "giadu.sp"
REFERENCE = ROOT / "benches" / "reference.inc"
IREF_OHMS = 100e3
PIN_OHMS = 1e3
EDGE_S = 100e-12
PRINT_STEP_S = 0.1e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# DECK

def reference_current(path=REFERENCE):
    """IREF as the other benches drive it, from its .param line."""
    match = re.search(r"^\s*\.param\s+iref\s*=\s*([0-9.eE+-]+)([fpnumk]?)\s*$", path.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise SimulationError(f"{path}: no .param iref line")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def top_blocks(path=TOP):
    """Every subcircuit of the top file, giadu among them, without its includes.

    The cells come from $SIGNOFF_NETLIST, which may be extracted, and ngspice
    keeps the first of two definitions of a subcircuit without a warning."""
    lines = path.read_text().splitlines()
    blocks = []
    start = None
    for k, line in enumerate(lines):
        if re.match(r"\s*\.subckt\b", line, re.IGNORECASE):
            if start is not None:
                raise SimulationError(f"{path}: a subcircuit nested in another")
            start = k
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            if start is None:
                raise SimulationError(f"{path}: .ends without .subckt")
            blocks.append(lines[start:k + 1])
            start = None
    if start is not None:
        raise SimulationError(f"{path}: .subckt without .ends")
    if not any(re.match(r"\s*\.subckt\s+giadu\s", block[0], re.IGNORECASE) for block in blocks):
        raise SimulationError(f"{path}: no .subckt giadu")
    return blocks


def check_cells(blocks, netlist):
    text = "\n".join([netlist.read_text(), *(line for block in blocks for line in block)])
    defined = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    defined = {name.lower() for name in defined}
    for block in blocks:
        statements = []
        for line in block[1:-1]:
            if line.lstrip().startswith("+") and statements:
                statements[-1] += " " + line.lstrip()[1:]
            else:
                statements.append(line)
        for statement in statements:
            fields = [field for field in statement.split() if "=" not in field]
            if fields and fields[0][0] in "xX" and fields[-1].lower() not in defined:
                raise SimulationError(f"{netlist}: no .subckt {fields[-1]} for '{statement.strip()}'")


def trim_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in reversed(range(BITS))]


def pwl(before, after):
    return f"0 {before} {SWITCH_S:.4g} {before} {SWITCH_S + EDGE_S:.4g} {after}"


def write_deck(folder, header, netlist, vdd, top=TOP):
    blocks = top_blocks(top)
    check_cells(blocks, netlist)
    levels = trim_levels(NOMINAL_CODE, vdd)
    pins = [f"trim{bit}" for bit in reversed(range(BITS))]

    lines = ["* giadu receive current trim search",
             f".include {header}",
             f".include {netlist}",
             OPERATING_POINT,
             "",
             *(line for block in blocks for line in block),
             "",
             "* SUPPLIES",
             f"Vvdd vdd 0 {vdd}",
             f"Vrefrail refrail 0 {vdd}",
             f"Iref refrail iref {reference_current():g}",
             f"Riref refrail iref {IREF_OHMS:g}",
             "",
             "* PINS",
             "Vdir dirsrc 0 0",
             f"Rdir dirsrc dir {PIN_OHMS:g}"]
    for pin, level in zip(pins, levels):
        lines += [f"V{pin} {pin}src 0 PWL({pwl(level, level)})",
                  f"R{pin} {pin}src {pin} {PIN_OHMS:g}"]
    lines += ["Rant ant 0 50",
              "Rtrx trx 0 50",
              "",
              f"Xdut ant trx dir {' '.join(pins)} iref vdd 0 giadu",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save i(vvdd)",
              ".endc",
              ".end"]
    deck = folder / "trim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# SEARCH

class TrimBench:
    def __init__(self, spice, folder, vdd):
        self.spice = spice
        self.folder = folder
        self.vdd = vdd
        self.held = NOMINAL_CODE
        self.code = NOMINAL_CODE
        self.steps = 0

    def simulate(self, code, stop):
        """One step: start settled at the code held before, switch to this one at SWITCH_S, run to stop."""
        if code != self.code:
            self.held, self.code = self.code, code
        self.steps += 1
        record = self.folder / f"trim_step{self.steps}.txt"
        record.unlink(missing_ok=True)

        pins = [f"trim{bit}" for bit in reversed(range(BITS))]
        levels = zip(pins, trim_levels(self.held, self.vdd), trim_levels(code, self.vdd))
        commands = [f"alter @v{pin}[pwl] = [ {pwl(before, after)} ]" for pin, before, after in levels]
        commands += [f"tran {PRINT_STEP_S:.4g} {stop:.6g} 0 {PRINT_STEP_S:.4g}",
                     f"wrdata {record.name} i(vvdd)",
                     "destroy all"]
        self.spice.run(*commands)
        return read_current(record)

    def measure(self, code):
        return settled_current(self.simulate, code)


def run_search(folder, header, netlist, vdd, top=TOP):
    """The untrimmed current and the trimmed result of one sample, all in one ngspice process."""
    for path in (header, netlist, top):
        if not path.is_file():
            raise TrimError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, header, netlist, vdd, top)
    with Ngspice(deck) as spice:
        bench = TrimBench(spice, folder, vdd)
        untrimmed = bench.measure(NOMINAL_CODE)
        trim = search(bench.measure, TARGET_A, BITS, readings={NOMINAL_CODE: untrimmed})
    return untrimmed, trim


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def main():
    try:
        untrimmed, trim = run_search(Path(environment("SIGNOFF_DIR")).resolve(),
                                     Path(environment("SIGNOFF_HEADER")).resolve(),
                                     Path(environment("SIGNOFF_NETLIST")).resolve(),
                                     float(environment("SIGNOFF_VDD")), TOP)
    except (TrimError, SimulationError, ValueError) as error:
        print(f"benches/trim.py: {error}", file=sys.stderr)
        return 1

    print(f"rx_current_error_pct = {error_pct(trim.current):.3f}")
    print(f"untrimmed_error_pct = {error_pct(untrimmed):.3f}")
    print(f"code = {trim.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
