import argparse
import csv
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

from giadu import model, revision
from giadu.noise import nf_db
from giadu.sparam import read_sweep, reduce_sweeps
from giadu.spice import Ngspice, SimulationError
from giadu.wrdata import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/giadu.toml"
CORNER = "tt"

COMPRESSION_DBM = np.linspace(-40, 5, 30)
FREQUENCY_SWEEP = "ac lin 49 18e9 30e9"
NOISE_SWEEP = "noise v(trx) vpant lin 49 18e9 30e9"

# The direction record toggles DIR every HOLD_S with a tone at each port, at
# the function bench's two frequencies and levels.
TOGGLES = 6
HOLD_S = 40e-9
F_ANT_HZ = 24.00e9
F_TRX_HZ = 24.25e9
EMF_V = 6.32e-3
DIRECTION_STEP_S = 1e-12
PRINT_S = 0.05e-9
ENVELOPE_S = 1e-9                 # a quarter of the two tones' 4 ns beat


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# MODEL BENCH RUN

def run_model_bench(out):
    sim = out / "sim"
    command = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--out", str(sim), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    folders = sorted(sim.glob(f"spec/model/{CORNER}"))
    if result.returncode != 0 or len(folders) != 1 or not (folders[0] / "params.inc").is_file():
        raise MeasurementError(f"the model bench run at {CORNER} gave no fitted parameters; see {out / 'sim.log'}")
    return folders[0]


# RECORDS

def write_csv(path, comment, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def compression_record(bench, spice, folder, vdd):
    rows = []
    for k, level in enumerate(COMPRESSION_DBM, start=1):
        name = f"record_p1db_{k}.txt"
        bench.run(spice, *bench.setting(vdd, tone_trx=1), f"alterparam pin_dbm={level:.6g}", "reset",
                  bench.COMPRESSION, f"wrdata {name} v(src) v(ant)")
        reading = bench.read_level(folder / name)
        rows.append((reading["input_dbm"], reading["output_dbm"]))
    return rows


def frequency_record(bench, spice, folder, vdd):
    networks = {}
    for mode, dir_v in (("rx", 0.0), ("tx", vdd)):
        for port, (e1, e2) in (("ant", (1, 0)), ("trx", (0, 1))):
            bench.run(spice, *bench.setting(dir_v, e1=e1, e2=e2), "reset", FREQUENCY_SWEEP,
                      f"wrdata record_{mode}_sp_{port}.txt v(ant) i(vpant) v(trx) i(vptrx)")
        networks[mode] = reduce_sweeps([read_sweep(folder / f"record_{mode}_sp_{port}.txt")
                                        for port in model.PORT_NAMES])
    bench.run(spice, *bench.setting(0.0, e1=1), "reset", NOISE_SWEEP, "setplot noise1",
              "wrdata record_noise.txt inoise_spectrum onoise_spectrum")

    names, data = read_wrdata(folder / "record_noise.txt")
    frequency = networks["rx"].f
    if data.shape[0] != frequency.size or not np.allclose(data[:, 0], frequency, rtol=1e-7):
        raise MeasurementError("the noise sweep and the S-parameter sweep have different points")

    def db(values):
        return 20 * np.log10(np.abs(values))

    # In transmit, port 1 is the input TRX and port 2 the output ANT
    rx, tx = networks["rx"].s, networks["tx"].s
    return [(f / 1e9, db(rx[k, 1, 0]), db(rx[k, 0, 0]), db(rx[k, 1, 1]),
             db(tx[k, 0, 1]), db(tx[k, 1, 1]), db(tx[k, 0, 0]), nf_db(data[k, 1]))
            for k, f in enumerate(frequency)]


def direction_deck(bench, folder, vdd, osdi):
    deck = bench.model_deck(folder, vdd, osdi).read_text().splitlines()
    points = ["0 0"]
    for k in range(1, TOGGLES + 1):
        before, after = (0, vdd) if k % 2 else (vdd, 0)
        start = k * HOLD_S
        points += [f"{start:.6g} {before:g}", f"{start + bench.EDGE_S:.6g} {after:g}"]
    lines = []
    for line in deck:
        if line.startswith("Vdir "):
            line = f"Vdir dirsrc 0 PWL({' '.join(points)})"
        elif line.startswith("Vpant "):
            line = f"Vpant srcant 0 dc 0 sin(0 {EMF_V:g} {F_ANT_HZ:g})"
        elif line.startswith("Vptrx "):
            line = f"Vptrx src 0 dc 0 sin(0 {EMF_V:g} {F_TRX_HZ:g})"
        lines.append(line)
    path = folder / "record_direction.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def envelope(time, values, window=ENVELOPE_S):
    """Peak amplitude over the window that ends at each time."""
    result = np.empty_like(values)
    start = 0
    for k, t in enumerate(time):
        while time[start] < t - window:
            start += 1
        result[k] = np.max(np.abs(values[start:k + 1]))
    return result


def direction_record(bench, folder, vdd, osdi):
    deck = direction_deck(bench, folder, vdd, osdi)
    stop = (TOGGLES + 1) * HOLD_S
    with Ngspice(deck) as spice:
        spice.run("save v(dir) v(ant) v(trx) i(vvdd)",
                  f"tran {DIRECTION_STEP_S:g} {stop:g} 0 {DIRECTION_STEP_S:g}",
                  "wrdata record_direction.txt v(dir) i(vvdd) v(ant) v(trx)")
    names, data = read_wrdata(folder / "record_direction.txt")
    if names != ["time", "v(dir)", "i(vvdd)", "v(ant)", "v(trx)"]:
        raise MeasurementError(f"record_direction.txt: columns {' '.join(names)}")
    time = data[:, 0]
    grid = np.arange(0, stop + PRINT_S / 2, PRINT_S)
    ant = np.interp(grid, time, envelope(time, data[:, 3]))
    trx = np.interp(grid, time, envelope(time, data[:, 4]))
    return [(t * 1e9, d, -i * 1e3, a, x) for t, d, i, a, x in
            zip(grid, np.interp(grid, time, data[:, 1]), np.interp(grid, time, data[:, 2]), ant, trx)]


def write_records(out, run_folder, vdd):
    bench = load_bench()
    osdi = bench.OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no compiled model, run 'make model'")
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / bench.PARAMS_FILE).write_text((run_folder / bench.PARAMS_FILE).read_text())
    source = f"from the Verilog-A model fitted by the model bench at {CORNER} of commit {revision.head()}, not from transistors"

    deck = bench.model_deck(work, vdd, osdi)
    with Ngspice(deck) as spice:
        spice.run("save v(ant) v(trx) v(src) i(vpant) i(vptrx)")
        compression = compression_record(bench, spice, work, vdd)
        frequency = frequency_record(bench, spice, work, vdd)
    write_csv(out / "compression.csv", f"Transmit compression at 24 GHz, {source}",
              ["pin_dbm", "pout_dbm"], compression)
    write_csv(out / "frequency.csv",
              f"S-parameters and receive noise figure, {source}. In transmit, port 1 is TRX and port 2 is ANT",
              ["freq_ghz", "rx_s21_db", "rx_s11_db", "rx_s22_db", "tx_s21_db", "tx_s11_db", "tx_s22_db", "rx_nf_db"],
              frequency)
    write_csv(out / "direction.csv",
              f"DIR toggled every {HOLD_S * 1e9:g} ns with a {EMF_V * 1e3:g} mV tone at each port "
              f"(ANT {F_ANT_HZ / 1e9:g} GHz, TRX {F_TRX_HZ / 1e9:g} GHz), {source}. ant_v and trx_v are "
              f"the peak line voltages over the last {ENVELOPE_S * 1e9:g} ns",
              ["time_ns", "dir_v", "supply_ma", "ant_v", "trx_v"], direction_record(bench, work, vdd, osdi))


def corner_vdd():
    text = (ROOT / "signoff" / "giadu.limits.toml").read_text()
    blocks = text.split("[[corner]]")[1:]
    for block in blocks:
        if f'name = "{CORNER}"' in block:
            for line in block.splitlines():
                if line.strip().startswith("vdd"):
                    return float(line.split("=")[1].split("#")[0])
    raise MeasurementError(f"no supply for corner {CORNER}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.records", description="long records from the fitted model")
    parser.add_argument("--out", required=True, help="records folder")
    parser.add_argument("--run", help="an existing model bench run folder with params.inc (default: run it)")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        run_folder = Path(args.run).resolve() if args.run else run_model_bench(out)
        write_records(out, run_folder, corner_vdd())
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"giadu.records: {error}", file=sys.stderr)
        return 1
    for name in ("compression.csv", "frequency.csv", "direction.csv"):
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
