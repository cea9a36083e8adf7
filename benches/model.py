import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from giadu import model  # noqa: E402
from giadu.compress import compression_point, level_figures, read_level  # noqa: E402
from giadu.noise import nf_db, read_noise_sweep  # noqa: E402
from giadu.sparam import REPORT_HZ, at_frequency, db, read_sweep, reduce_sweeps  # noqa: E402
from giadu.spice import OPERATING_POINT, Ngspice, SimulationError  # noqa: E402
from giadu.wrdata import MeasurementError  # noqa: E402
from trim import IREF_OHMS, PIN_OHMS, check_cells, reference_current, top_blocks  # noqa: E402

TOP = ROOT / "cells" / "giadu.sp"
OSDI = ROOT / "build" / "model" / "giadu.osdi"
MODEL_NAME = "giadu_fit"
PARAMS_FILE = "params.inc"

SWEEP = "ac lin 237 1e9 60e9"       # 24 GHz is a sweep point, as in the sp benches
NOISE = {"rx": "noise v(trx) vpant lin 17 22e9 26e9",    # the sp sweep's points in the band
         "tx": "noise v(ant) vptrx lin 17 22e9 26e9"}
LEVELS_DBM = (-40, -20, -15, -10, -5)
RX_LEVELS_DBM = (-40, -25, -20, -15)
# A circuit that has not compressed by 1 dB at the top level, such as one with
# a slipped emitter coil, gets up to RX_EXTRA_LEVELS more, RX_EXTRA_STEP_DB apart,
# so that the bench still gives its figures and the rows judge them.
RX_EXTRA_LEVELS = 3
RX_EXTRA_STEP_DB = 5.0
TONE_HZ = 24e9
# The transients cost about 50 CPU seconds a level on the extracted core at a
# 0.5 ps step. Transmit runs at 1 ps, which moves its output P1dB by 0.05 dB at
# tt, and receive at 2 ps, which reads its input P1dB 0.44 dB higher there, so
# that the bench keeps to its CPU budget.
COMPRESSION = "tran 1p 3n 0 1p"
RX_COMPRESSION = "tran 2p 3n 0 2p"
EDGE_AT_S = 1e-9
EDGE_S = 100e-12
STEP = "tran 0.1n 61n 0 0.1n"
BITS = 5
TX_CODES = (0, 13, 31)
# Band figures, model against transistors from 22 to 26 GHz: rx_gain is the
# locked row's receive S21, tx_gain transmit S21 (TRX to ANT), s11 at ANT and
# s22 at TRX in either mode
BAND_FIGURES = ("rx_gain", "tx_gain", "rx_s11", "rx_s22", "tx_s11", "tx_s22", "nf", "tx_nf")


class BenchError(Exception):
    pass


# DECKS

def sources(vdd):
    code = model.REPORT_CODE
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in reversed(range(BITS)))
    lines = ["* SUPPLY AND REFERENCE",
             f"Vvdd vdd 0 {vdd:g}",
             f"Vrefsup refsup 0 {vdd:g}",
             f"Iref refsup iref {reference_current():g}",
             f"Riref refsup iref {IREF_OHMS:g}",
             "",
             "* DIRECTION AND TRIM",
             f".param dir0=0 dir1=0 {bits}",
             f"Vdir dirsrc 0 PWL(0 {{dir0}} {EDGE_AT_S:g} {{dir0}} {EDGE_AT_S + EDGE_S:g} {{dir1}})",
             f"Rdir dirsrc dir {PIN_OHMS:g}"]
    for bit in reversed(range(BITS)):
        lines += [f"Vtrim{bit} trim{bit}src 0 {{b{bit}*{vdd:g}}}",
                  f"Rtrim{bit} trim{bit}src trim{bit} {PIN_OHMS:g}"]

    # The port resistors are noiseless, so .noise sees the macro alone (the
    # noise reduction adds the source at 290 K). The TRX source node is named
    # src, as the transmit compression reduction reads v(src).
    emf = "sqrt(8*50*1e-3*10**(pin_dbm/10))"
    lines += ["",
              "* PORTS",
              ".param e1=0 e2=0 tone_ant=0 tone_trx=0 pin_dbm=-40",
              f"Vpant srcant 0 dc 0 ac {{e1}} sin(0 {{tone_ant*{emf}}} {TONE_HZ:g})",
              "Rpant srcant ant 50 noisy=0",
              f"Vptrx src 0 dc 0 ac {{e2}} sin(0 {{tone_trx*{emf}}} {TONE_HZ:g})",
              "Rptrx src trx 50 noisy=0",
              ""]
    return lines


PINS = "ant trx dir trim4 trim3 trim2 trim1 trim0 iref vdd 0"


def transistor_deck(folder, header, netlist, vdd):
    blocks = top_blocks(TOP)
    check_cells(blocks, netlist)
    lines = ["* giadu model bench, transistors",
             f".include {header}",
             f".include {netlist}",
             OPERATING_POINT,
             "",
             *(line for block in blocks for line in block),
             "",
             *sources(vdd),
             f"Xdut {PINS} giadu",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             ".endc",
             ".end"]
    deck = folder / "transistors.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def model_deck(folder, vdd, osdi=OSDI):
    lines = ["* giadu model bench, Verilog-A model",
             f".include {PARAMS_FILE}",
             "",
             *sources(vdd),
             f"Ndut {PINS} {MODEL_NAME}",
             "",
             ".control",
             f"pre_osdi {osdi}",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             ".endc",
             ".end"]
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# SIMULATIONS

OP_FAILURE = re.compile(r"transient op|stepping failed", re.IGNORECASE)


def set_code(code):
    return [f"alterparam b{bit}={code >> bit & 1}" for bit in range(BITS)]


def simulate(spice, folder, prefix, vdd, points=model.CURRENT_POINTS, rx_levels=None):
    """Every run of the bench on one circuit; files are named prefix_*.

    Returns the current readings and the receive levels, which are the
    transistors' own unless rx_levels gives them."""
    spice.run("save v(ant) v(trx) v(src) v(srcant) v(dir) v(iref) i(vpant) i(vptrx) i(vvdd)")
    simulate_sweeps(spice, prefix, vdd)
    currents = simulate_currents(spice, prefix, vdd, points)
    simulate_compression(spice, prefix, vdd)
    rx_levels = simulate_receive_compression(spice, folder, prefix, rx_levels)
    simulate_step(spice, prefix, vdd)
    return currents, rx_levels


def run(spice, *commands):
    return spice.run(*commands, "destroy all")


def setting(dir0, dir1=None, e1=0, e2=0, tone_ant=0, tone_trx=0):
    dir1 = dir0 if dir1 is None else dir1
    return [f"alterparam dir0={dir0:g}", f"alterparam dir1={dir1:g}", f"alterparam e1={e1}", f"alterparam e2={e2}",
            f"alterparam tone_ant={tone_ant}", f"alterparam tone_trx={tone_trx}"]


def simulate_sweeps(spice, prefix, vdd):
    for mode, dir_v in (("rx", 0.0), ("tx", vdd)):
        for port, (e1, e2) in (("ant", (1, 0)), ("trx", (0, 1))):
            run(spice, *setting(dir_v, e1=e1, e2=e2), "reset",
                SWEEP, f"wrdata {prefix}_{mode}_sp_{port}.txt v(ant) i(vpant) v(trx) i(vptrx)")

    for mode, dir_v, (e1, e2) in (("rx", 0.0, (1, 0)), ("tx", vdd, (0, 1))):
        run(spice, *setting(dir_v, e1=e1, e2=e2), "reset", NOISE[mode],
            "setplot noise1", f"wrdata {prefix}_{mode}_noise.txt inoise_spectrum onoise_spectrum")


def simulate_currents(spice, prefix, vdd, points=model.CURRENT_POINTS):
    readings = []
    for mode, code in points:
        dir_v = 0.0 if mode == "rx" else vdd
        output = run(spice, *setting(dir_v), *set_code(code), "reset", "op",
                     "let giadu_isup = -i(vvdd)", "let giadu_viref = v(iref)",
                     f"echo giadu_op {mode} {code} $&giadu_isup $&giadu_viref")
        failed = [line for line in output if OP_FAILURE.search(line)]
        if failed:
            raise SimulationError(f"{prefix}: the operating point at {mode} code {code} did not converge "
                                  f"directly ({failed[0].strip()})")
        readings += output
    run(spice, *set_code(model.REPORT_CODE), "reset")
    return model.parse_currents(readings, points)


def simulate_compression(spice, prefix, vdd):
    for k, level in enumerate(LEVELS_DBM, start=1):
        run(spice, *setting(vdd, tone_trx=1), f"alterparam pin_dbm={level}", "reset", COMPRESSION,
            f"wrdata {prefix}_p1db_{k}.txt v(src) v(ant)")


def simulate_receive_compression(spice, folder, prefix, levels=None):
    """Receive levels in dBm, written to prefix_rx_p1db_K.txt; more are added while the top one is short of 1 dB."""
    fixed = levels is not None
    levels = list(RX_LEVELS_DBM if levels is None else levels)
    k = 0
    while k < len(levels):
        run(spice, *setting(0.0, tone_ant=1), f"alterparam pin_dbm={levels[k]:g}", "reset", RX_COMPRESSION,
            f"wrdata {prefix}_rx_p1db_{k + 1}.txt v(srcant) v(trx)")
        k += 1
        if fixed or k < len(levels) or k >= len(RX_LEVELS_DBM) + RX_EXTRA_LEVELS:
            continue
        readings = [model.read_receive_level(folder / f"{prefix}_rx_p1db_{n}.txt") for n in (1, k)]
        gain = [reading["output_dbm"] - reading["input_dbm"] for reading in readings]
        if gain[0] - gain[1] < 1.0:
            levels.append(levels[-1] + RX_EXTRA_STEP_DB)
    return levels


def simulate_step(spice, prefix, vdd):
    run(spice, *setting(0.0, vdd), "reset", STEP, f"wrdata {prefix}_step.txt i(vvdd) v(ant) v(trx) v(dir)")


def session(deck, prefix, vdd, rx_levels=None):
    """All runs on one deck in one ngspice process, whose output is kept beside the deck."""
    spice = None
    try:
        with Ngspice(deck) as spice:
            return simulate(spice, deck.parent, prefix, vdd, rx_levels=rx_levels)
    finally:
        if spice is not None:
            (deck.parent / f"{prefix}.log").write_text("\n".join(spice.log) + "\n")


def reduce(folder, prefix, currents, rx_count=len(RX_LEVELS_DBM)):
    """Figures at 24 GHz, and the sweeps, noise figures and records that the fit and the band errors need."""
    networks = {}
    result = {}
    for mode in model.MODES:
        sweeps = [read_sweep(folder / f"{prefix}_{mode}_sp_{port}.txt") for port in model.PORT_NAMES]
        networks[mode] = reduce_sweeps(sweeps)
        report = at_frequency(networks[mode])
        result[f"{mode}_gain_db"] = db(report[model.FORWARD[mode]])
        result[f"{mode}_s11_db"] = db(report[0, 0])
        result[f"{mode}_s22_db"] = db(report[1, 1])

    noise = {}
    density = {}
    for mode in model.MODES:
        path = folder / f"{prefix}_{mode}_noise.txt"
        frequency, values = read_noise_sweep(path)
        hits = np.flatnonzero(np.isclose(frequency, REPORT_HZ, rtol=1e-7, atol=0))
        if hits.size != 1:
            raise MeasurementError(f"{path}: no single point at {REPORT_HZ / 1e9:g} GHz")
        density[mode] = values[hits[0]]
        noise[mode] = (frequency, np.array([nf_db(value) for value in values]))
    result["nf_db"] = nf_db(density["rx"])
    result["tx_nf_db"] = nf_db(density["tx"])

    levels = {"tx": [read_level(folder / f"{prefix}_p1db_{k}.txt") for k in range(1, len(LEVELS_DBM) + 1)],
              "rx": [model.read_receive_level(folder / f"{prefix}_rx_p1db_{k}.txt")
                     for k in range(1, rx_count + 1)]}
    result["op1db_dbm"] = level_figures(levels["tx"])[1]["op1db_dbm"]
    result["rx_ip1db_dbm"] = compression_point([level["input_dbm"] for level in levels["rx"]],
                                               [level["output_dbm"] for level in levels["rx"]]).input_dbm
    result["rx_current_ma"] = currents[("rx", model.REPORT_CODE)][0] * 1e3
    for code in TX_CODES:
        result[f"tx_current_{code}_ma"] = currents[("tx", code)][0] * 1e3
    step = model.read_step(folder / f"{prefix}_step.txt")
    result["lag_ns"] = model.lag_time(*step, EDGE_AT_S) * 1e9
    readings = {"networks": networks, "noise": noise, "density": density, "levels": levels, "step": step}
    return result, readings


# BENCH

def run_bench(folder, header, netlist, vdd, osdi=OSDI):
    if not osdi.is_file():
        raise BenchError(f"{osdi}: no compiled model, run 'make model'")
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)

    deck = transistor_deck(folder, header, netlist, vdd)
    currents, rx_levels = session(deck, "transistors", vdd)
    transistors, measured = reduce(folder, "transistors", currents, len(rx_levels))

    params, _ = model.fit_parameters(measured["networks"], measured["noise"], currents, measured["levels"],
                                     measured["step"], vdd, reference_current(), IREF_OHMS, EDGE_AT_S, EDGE_S)
    model.write_params(folder / PARAMS_FILE, params, MODEL_NAME)

    deck = model_deck(folder, vdd, osdi)
    currents, _ = session(deck, "model", vdd, rx_levels)
    fitted, simulated = reduce(folder, "model", currents, len(rx_levels))
    return fitted, transistors, band_errors(measured, simulated)


def band_errors(transistors, fitted):
    """Largest difference of every swept figure over 22 to 26 GHz, model against transistors, by figure stem."""
    errors = {}
    for mode in model.MODES:
        found = model.network_errors(transistors["networks"][mode], fitted["networks"][mode], mode)
        for name, error in found.items():
            errors[f"{mode}_{name}"] = error
    for mode, stem in (("rx", "nf"), ("tx", "tx_nf")):
        frequency, reference = transistors["noise"][mode]
        other_frequency, other = fitted["noise"][mode]
        if other_frequency.shape != frequency.shape or not np.allclose(other_frequency, frequency, rtol=1e-7):
            raise MeasurementError(f"{mode}: the model's noise sweep and the transistors' have different points")
        errors[stem] = model.band_error(frequency, reference, other)
    return errors


def report(fitted, transistors, errors):
    lines = []
    for stem in BAND_FIGURES:
        error = errors[stem]
        lines += [f"{stem}_error_db = {error.error_db:.4f}", f"{stem}_worst_ghz = {error.frequency / 1e9:.4f}"]
    lines += [f"{name} = {value:.4f}" for name, value in fitted.items()]
    lines += [f"transistor_{name} = {value:.4f}" for name, value in transistors.items()]
    for name in ("rx_gain_db", "tx_gain_db", "rx_s11_db", "rx_s22_db", "tx_s11_db", "tx_s22_db", "nf_db", "tx_nf_db"):
        stem, unit = name.rsplit("_", 1)
        lines.append(f"{stem}_error_24ghz_{unit} = {abs(fitted[name] - transistors[name]):.4f}")
    for name in ("op1db_dbm", "rx_ip1db_dbm", "lag_ns"):
        stem, unit = name.rsplit("_", 1)
        lines.append(f"{stem}_error_{unit} = {abs(fitted[name] - transistors[name]):.4f}")
    for name in ["rx_current_ma"] + [f"tx_current_{code}_ma" for code in TX_CODES]:
        stem = name.rsplit("_", 1)[0]
        lines.append(f"{stem}_error_pct = {100 * abs(fitted[name] / transistors[name] - 1):.4f}")
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        fitted, transistors, errors = run_bench(Path(environment("SIGNOFF_DIR")).resolve(),
                                        Path(environment("SIGNOFF_HEADER")).resolve(),
                                        Path(environment("SIGNOFF_NETLIST")).resolve(),
                                        float(environment("SIGNOFF_VDD")))
        text = report(fitted, transistors, errors)
    except (BenchError, SimulationError, MeasurementError, ValueError) as error:
        print(f"benches/model.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
