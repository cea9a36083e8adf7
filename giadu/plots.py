import argparse
import csv
import io
import math
import sys
from pathlib import Path

import numpy as np
import skrf
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
from PIL import Image
from scipy.interpolate import CubicSpline

from giadu import compress, noise, sparam
from giadu.wrdata import MeasurementError, read_wrdata

CORNERS = ("tt", "ss_hot", "ff_cold")
TRIM_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TOUCHSTONE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CORNER_LIST = ", ".join(CORNERS[:-1]) + " and " + CORNERS[-1]
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#7b3fa0", "ss_hot": "#c0392b", "ff_cold": "#138a72"}

TONE_HZ = 24e9
NOISE_BAND_HZ = (18e9, 30e9)
SAMPLES_PER_PERIOD = 64
DIRECTION_FILE = "function_a.txt"
DIRECTION_COLUMNS = ("v(dir)", "v(ant)", "v(trx)")
MODEL_LEVELS = 30
TRIM_COLUMNS = ["corner", "sample", "status", "untrimmed_error_pct", "error_pct", "code", "message"]
TRIMMED = "ok"
CODES = 32

TOUCHSTONE_NAMES = {"rx": "giadu_rx.s2p", "tx": "giadu_tx.s2p"}
EXTRACTED_CORE = "* giadu_core, extracted by Magic"
SCHEMATIC_COILS = "* coil"

MAX_PNG_BYTES = 150_000
DPI = 100


# RUN TREE

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{run}: no {bench} run at {corner} (expected {folder})")
    return folder


def check_netlist(folder):
    """The run must have simulated the extracted core with the schematic coils."""
    path = folder / "cells.spice"
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if EXTRACTED_CORE not in lines:
        raise MeasurementError(f"{path}: giadu_core is not the extracted core")
    if SCHEMATIC_COILS not in lines:
        raise MeasurementError(f"{path}: the coils are not the schematic ones")


def run_folders(run, bench, corners):
    folders = {}
    for corner in corners:
        folder = bench_folder(run, bench, corner)
        check_netlist(folder)
        folders[corner] = folder
    return folders


# ENVELOPE

def envelope(time, values, frequency=TONE_HZ, samples=SAMPLES_PER_PERIOD):
    """Peak amplitude near the tone in each whole period of the record, at the middle of each period.

    Each period's fundamental is taken from a spline of the record, so DC
    and the harmonics fall out, and a tone a few hundred MHz away still reads
    within a percent of its amplitude."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("an envelope needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    step = np.max(np.diff(time))
    if step > 1 / (frequency * compress.RAW_SAMPLES_PER_PERIOD):
        raise MeasurementError(f"a time step of {step * 1e12:.2f} ps is too coarse for {frequency / 1e9:g} GHz")

    periods = int(math.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError(f"the record is shorter than one period at {frequency / 1e9:g} GHz")
    grid = time[0] + np.arange(periods * samples) / (frequency * samples)
    grid = np.minimum(grid, time[-1])
    rows = CubicSpline(time, values)(grid).reshape(periods, samples)
    turns = np.exp(-2j * np.pi * frequency * grid).reshape(periods, samples)
    middle = time[0] + (np.arange(periods) + 0.5) / frequency
    return middle, 2 * np.abs(np.mean(rows * turns, axis=1))


# READERS

def sparameter_networks(run):
    networks = {}
    for mode in ("rx", "tx"):
        for corner, folder in run_folders(run, f"sp_{mode}", CORNERS).items():
            network = sparam.reduce_sweeps([sparam.read_sweep(folder / name) for name in sparam.SWEEP_FILES])
            try:
                sparam.in_band(network)
                sparam.at_frequency(network)
            except MeasurementError as error:
                raise MeasurementError(f"{folder}: {error}") from None
            networks[mode, corner] = network
    return networks


def noise_sweeps(run):
    sweeps = {}
    low, high = NOISE_BAND_HZ
    for corner, folder in run_folders(run, "noise_rx", CORNERS).items():
        path = folder / noise.NOISE_FILE
        frequency, input_noise = noise.read_noise_sweep(path)
        if frequency[0] > low * (1 + 1e-7) or frequency[-1] < high * (1 - 1e-7):
            raise MeasurementError(f"{path}: the sweep covers {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                                   f"not {low / 1e9:g} to {high / 1e9:g} GHz")
        report = noise.nf_db(noise.read_noise(path))
        sweeps[corner] = (frequency, np.array([noise.nf_db(value) for value in input_noise]), report)
    return sweeps


def compression_levels(run):
    levels = {}
    for corner, folder in run_folders(run, "p1db_tx", CORNERS).items():
        records = [compress.read_level(folder / f"p1db_{k}.txt") for k in range(1, compress.LEVELS + 1)]
        input_dbm = np.array([record["input_dbm"] for record in records])
        output_dbm = np.array([record["output_dbm"] for record in records])
        try:
            point = compress.compression_point(input_dbm, output_dbm)
        except MeasurementError as error:
            raise MeasurementError(f"{folder}: {error}") from None
        order = np.argsort(input_dbm)
        levels[corner] = (input_dbm[order], output_dbm[order], point)
    return levels


def read_comment_csv(path, columns, comment_required):
    """The first comment line and the rows of a CSV file with a fixed header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if comment_required and not (comments and comments[0]):
        raise MeasurementError(f"{path}: the first line must be a '#' line that names where the data comes from")
    if not lines:
        raise MeasurementError(f"{path}: no header line")

    reader = csv.reader(lines)
    header = next(reader)
    if header != columns:
        raise MeasurementError(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for line, fields in enumerate(reader, start=len(comments) + 2):
        if len(fields) != len(columns):
            raise MeasurementError(f"{path}:{line}: {len(fields)} fields under a header of {len(columns)}")
        rows.append((line, dict(zip(columns, fields))))
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return (comments[0] if comments else ""), rows


def number(path, line, row, column):
    try:
        value = float(row[column])
    except ValueError:
        raise MeasurementError(f"{path}:{line}: {column} '{row[column]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line}: {column} is not finite")
    return value


def model_curve(records):
    path = Path(records) / "compression.csv"
    source, rows = read_comment_csv(path, ["pin_dbm", "pout_dbm"], comment_required=True)
    if len(rows) != MODEL_LEVELS:
        raise MeasurementError(f"{path}: {len(rows)} levels, expected {MODEL_LEVELS}")
    curve = np.array([[number(path, line, row, "pin_dbm"), number(path, line, row, "pout_dbm")]
                      for line, row in rows])
    if np.any(np.diff(curve[:, 0]) <= 0):
        raise MeasurementError(f"{path}: pin_dbm does not rise")
    return source, curve[:, 0], curve[:, 1]


def direction_record(run):
    folder = bench_folder(run, "function", "tt")
    check_netlist(folder)
    path = folder / DIRECTION_FILE
    names, data = read_wrdata(path)
    if names[0] != "time" or any(name not in names for name in DIRECTION_COLUMNS):
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected time and {' '.join(DIRECTION_COLUMNS)}")
    time = data[:, 0]
    traces = {name: data[:, names.index(name)] for name in DIRECTION_COLUMNS}
    try:
        amplitudes = {port: envelope(time, traces[f"v({port})"]) for port in ("ant", "trx")}
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return time, traces["v(dir)"], amplitudes


def trim_samples(trim):
    path = Path(trim) / "samples.csv"
    source, rows = read_comment_csv(path, TRIM_COLUMNS, comment_required=True)
    samples = {corner: {"untrimmed": [], "trimmed": [], "code": [], "failed": 0} for corner in TRIM_CORNERS}
    for line, row in rows:
        corner = row["corner"]
        if corner not in samples:
            raise MeasurementError(f"{path}:{line}: corner '{corner}' is not one of {', '.join(TRIM_CORNERS)}")
        if row["status"] != TRIMMED:
            if not row["message"].strip():
                raise MeasurementError(f"{path}:{line}: status '{row['status']}' without a message")
            samples[corner]["failed"] += 1
            continue
        code = number(path, line, row, "code")
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{line}: code {row['code']} is not one of 0 to {CODES - 1}")
        samples[corner]["untrimmed"].append(number(path, line, row, "untrimmed_error_pct"))
        samples[corner]["trimmed"].append(number(path, line, row, "error_pct"))
        samples[corner]["code"].append(int(code))
    for corner, sample in samples.items():
        if not sample["code"]:
            raise MeasurementError(f"{path}: no trimmed sample at {corner}")
    return source, samples


def run_touchstone(run, mode, corner="tt"):
    """The run's own Touchstone file, which must agree with the sweeps beside it."""
    folder = bench_folder(run, f"sp_{mode}", corner)
    check_netlist(folder)
    path = folder / TOUCHSTONE_NAMES[mode]
    if not path.is_file():
        raise MeasurementError(f"{path}: no Touchstone file (the sp_{mode} post line writes it with --touchstone)")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None

    swept = sparam.reduce_sweeps([sparam.read_sweep(folder / name) for name in sparam.SWEEP_FILES])
    inside = sparam.in_band(swept)
    if network.nports != 2 or network.f.shape != swept.f[inside].shape or not np.allclose(network.z0, sparam.Z0):
        raise MeasurementError(f"{path}: not a 50 ohm two-port on the sweep's {np.count_nonzero(inside)} points")
    if not (np.allclose(network.f, swept.f[inside], rtol=1e-9, atol=0)
            and np.allclose(network.s, swept.s[inside], rtol=1e-9, atol=1e-12)):
        raise MeasurementError(f"{path}: does not match the sweeps in its folder")
    comments = [line.strip() for line in (network.comments or "").splitlines() if line.strip()]
    return folder, network, comments


# FIGURES

def new_figure(width, height):
    figure = Figure(figsize=(width, height), dpi=DPI)
    figure.set_layout_engine("constrained")
    return figure


def footer(figure, text):
    lines = text.count("\n") + 1
    height = (0.05 + 0.13 * lines) / figure.get_figheight()
    figure.get_layout_engine().set(rect=(0, height, 1, 1 - height))
    figure.text(0.005, 0.005, text, fontsize=7, color="0.35", ha="left", va="bottom")


def mark_tone(axes):
    axes.axvline(TONE_HZ / 1e9, color="0.5", linestyle=":", linewidth=1)


def png(figure):
    """PNG bytes of the figure in a 256-colour palette, which keeps line plots small."""
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    rendered.seek(0)
    palette = Image.open(rendered).convert("RGB").quantize(colors=256)
    buffer = io.BytesIO()
    palette.save(buffer, format="png", optimize=True)
    return buffer.getvalue()


def sparameter_figure(networks, commit):
    figure = new_figure(9.6, 6)
    axes = figure.subplots(2, 3, sharex=True)
    panels = {
        "rx": [("Receive gain S21 (ANT to TRX)", 1, 0), ("Receive S11 (ANT)", 0, 0), ("Receive S22 (TRX)", 1, 1)],
        "tx": [("Transmit gain S12 (TRX to ANT)", 0, 1), ("Transmit S11 (ANT)", 0, 0), ("Transmit S22 (TRX)", 1, 1)],
    }
    for row, mode in enumerate(("rx", "tx")):
        for column, (title, i, j) in enumerate(panels[mode]):
            ax = axes[row, column]
            lowest = 0.0
            for corner in CORNERS:
                network = networks[mode, corner]
                level = 20 * np.log10(np.maximum(np.abs(network.s[:, i, j]), 1e-12))
                ax.plot(network.f / 1e9, level, color=COLOURS[corner], linewidth=1.3, label=corner)
                lowest = min(lowest, float(np.min(level)))
            mark_tone(ax)
            ax.set_title(title, fontsize=10)
            ax.set_xlim(1, 60)
            ax.set_xticks([1, 12, 24, 36, 48, 60])
            ax.grid(True, color="0.9")
            if column == 0:
                ax.set_ylim(-30, None)
            else:
                ax.set_ylim(max(lowest - 2, -40), 1)
            if row == 1:
                ax.set_xlabel("Frequency (GHz)")
            if column == 0:
                ax.set_ylabel("dB")
    axes[0, 0].legend(fontsize=8, loc="lower right")
    figure.suptitle("Giadu S-parameters, 50 ohm ports", fontsize=11)
    footer(figure, f"sp_rx and sp_tx runs of commit {commit} at {CORNER_LIST}, extracted core with schematic coils")
    return figure


def noise_figure(sweeps, commit):
    figure = new_figure(7, 4.5)
    ax = figure.subplots()
    for corner in CORNERS:
        frequency, nf, report = sweeps[corner]
        ax.plot(frequency / 1e9, nf, color=COLOURS[corner], linewidth=1.5,
                label=f"{corner}, {report:.2f} dB at 24 GHz")
    mark_tone(ax)
    ax.set_xlim(NOISE_BAND_HZ[0] / 1e9, NOISE_BAND_HZ[1] / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Noise figure (dB)")
    ax.set_title("Giadu receive noise figure, 50 ohm source at 290 K", fontsize=11)
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8)
    footer(figure, f"noise_rx runs of commit {commit} at {CORNER_LIST}, extracted core with schematic coils")
    return figure


def compression_figure(levels, model, commit):
    source, model_in, model_out = model
    figure = new_figure(7, 4.8)
    ax = figure.subplots()
    for corner in CORNERS:
        input_dbm, output_dbm, point = levels[corner]
        ax.plot(input_dbm, output_dbm, color=COLOURS[corner], marker="o", markersize=4, linewidth=1.3,
                label=f"{corner}, output P1dB {point.output_dbm:.1f} dBm")
        ax.plot(point.input_dbm, point.output_dbm, color=COLOURS[corner], marker="x", markersize=8, linestyle="none")
    ax.plot(model_in, model_out, color="0.2", linestyle="--", linewidth=1.1, label="Verilog-A model, tt")
    ax.set_xlabel("Available input power at TRX (dBm)")
    ax.set_ylabel("Output power into 50 ohm at ANT (dBm)")
    ax.set_title("Giadu transmit output power at 24 GHz", fontsize=11)
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8, loc="lower right")
    footer(figure, f"p1db_tx runs of commit {commit} at {CORNER_LIST} (five levels, x marks P1dB), extracted core with schematic coils\n"
                   f"model curve: {source}")
    return figure


def direction_figure(record, commit):
    time, direction, amplitudes = record
    figure = new_figure(9, 5.2)
    top, bottom = figure.subplots(2, 1, sharex=True, height_ratios=[1, 3])
    top.plot(time * 1e9, direction, color="0.2", linewidth=1.2)
    top.set_ylabel("DIR (V)")
    top.set_title("Giadu direction change at tt, -40 dBm at ANT (24 GHz) and TRX (24.25 GHz)", fontsize=11)
    top.grid(True, color="0.9")
    for port, colour in (("ant", "#c0392b"), ("trx", "#1f4e9c")):
        middle, amplitude = amplitudes[port]
        bottom.plot(middle * 1e9, amplitude * 1e3, color=colour, linewidth=1.0, label=port.upper())
    bottom.set_yscale("log")
    bottom.set_xlabel("Time (ns)")
    bottom.set_ylabel("Port amplitude (mV)")
    bottom.set_xlim(time[0] * 1e9, time[-1] * 1e9)
    bottom.grid(True, which="both", color="0.9")
    bottom.legend(fontsize=8, loc="lower right")
    footer(figure, f"function run of commit {commit} at tt, record {DIRECTION_FILE} (receive first), extracted core with "
                   "schematic coils\namplitude of the 24 GHz fundamental in each 24 GHz period")
    return figure


def trim_figure(samples, source):
    figure = new_figure(10, 4.2)
    axes = figure.subplots(1, 3)
    corners = list(TRIM_CORNERS)
    colours = [COLOURS[corner] for corner in corners]
    untrimmed = [samples[corner]["untrimmed"] for corner in corners]
    trimmed = [samples[corner]["trimmed"] for corner in corners]
    codes = [samples[corner]["code"] for corner in corners]
    bars = {"stacked": True, "color": colours, "label": corners, "edgecolor": "white", "linewidth": 0.5}

    def edges(values, width):
        low = math.floor(min(min(group) for group in values) / width) * width
        high = math.ceil(max(max(group) for group in values) / width) * width
        return np.arange(low, high + width / 2, width) if high > low else np.array([low - width, low + width])

    axes[0].hist(untrimmed, bins=edges(untrimmed, 2.0), **bars)
    axes[0].set_title("Before trim (code 13)", fontsize=10)
    axes[0].set_xlabel("Receive current error (%)")
    axes[1].hist(trimmed, bins=edges(trimmed, 0.25), **bars)
    axes[1].set_title("After trim", fontsize=10)
    axes[1].set_xlabel("Receive current error (%)")
    axes[2].hist(codes, bins=np.arange(-0.5, CODES), **bars)
    axes[2].set_title("Trim code", fontsize=10)
    axes[2].set_xlabel("Code")
    axes[2].set_xlim(-0.5, CODES - 0.5)
    axes[0].set_ylabel("Samples")
    for ax in axes:
        ax.grid(True, axis="y", color="0.9")
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes[2].legend(fontsize=8)

    counts = ", ".join(f"{corner} {len(samples[corner]['code'])}"
                       + (f" ({samples[corner]['failed']} not trimmed)" if samples[corner]["failed"] else "")
                       for corner in corners)
    figure.suptitle("Giadu production trim of the receive supply current", fontsize=11)
    footer(figure, f"{source}: {counts}")
    return figure


# TOUCHSTONE FILES

def datasheet_touchstone(run, mode, corner, commit):
    folder, network, comments = run_touchstone(run, mode, corner)
    comments = comments + [
        f"Written by giadu.plots from the sp_{mode} run of commit {commit} at {corner}",
        "The core is extracted (capacitance only) and the coils are their schematic models",
    ]
    return sparam.touchstone(network, comments)


# OUTPUT

def outputs(run, trim, records, commit):
    run = Path(run)
    if not (run / "spec").is_dir():
        raise MeasurementError(f"{run}: not a run folder (no spec/ in it)")

    # every input is read before anything is drawn or written
    networks = sparameter_networks(run)
    sweeps = noise_sweeps(run)
    levels = compression_levels(run)
    model = model_curve(records)
    record = direction_record(run)
    source, samples = trim_samples(trim)
    touchstones = {f"giadu_{mode}_{corner}.s2p": datasheet_touchstone(run, mode, corner, commit)
                   for mode in ("rx", "tx") for corner in TOUCHSTONE_CORNERS}

    files = {
        "giadu_sparameters.png": png(sparameter_figure(networks, commit)),
        "giadu_noise.png": png(noise_figure(sweeps, commit)),
        "giadu_compression.png": png(compression_figure(levels, model, commit)),
        "giadu_direction.png": png(direction_figure(record, commit)),
        "giadu_trim.png": png(trim_figure(samples, source)),
    }
    for name, data in files.items():
        if len(data) > MAX_PNG_BYTES:
            raise MeasurementError(f"{name} is {len(data)} bytes, more than {MAX_PNG_BYTES}")
    files.update({name: text.encode() for name, text in touchstones.items()})
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.plots", description="datasheet plots and Touchstone files")
    parser.add_argument("--run", required=True, help="run folder whose spec/ holds the benches")
    parser.add_argument("--trim", required=True, help="production trim folder with samples.csv")
    parser.add_argument("--records", required=True, help="model records folder with compression.csv")
    parser.add_argument("--commit", required=True, help="commit of the run, which the captions name")
    parser.add_argument("--out", required=True, help="folder for the plots and Touchstone files")
    args = parser.parse_args(argv)

    try:
        files = outputs(args.run, args.trim, args.records, args.commit)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, data in files.items():
            (out / name).write_bytes(data)
    except (MeasurementError, OSError) as error:
        print(f"giadu.plots: {error}", file=sys.stderr)
        return 1
    for name, data in files.items():
        print(f"{out / name}: {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
