import argparse
import dataclasses
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "review"))

import bars  # noqa: E402

CROSSINGS_DIR = ROOT / "build" / "crossings"
REVIEW_DIR = ROOT / "build" / "review"
COPY_EXCLUDES = ["--exclude=/build", "--exclude=/.venv", "--exclude=/.git", "--exclude=__pycache__", "--exclude=/.pytest_cache"]
BOLTZMANN = 1.380649e-23
T0 = 290.0

# A figure line as signoff reads it from a bench's output
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)$")
LIMITS = re.compile(r"\((at (?:least|most) [^)]*|no limit)\)")


# RUNS

@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    command: str
    returncode: int = 0
    output: str = ""
    fault: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    samples: list = dataclasses.field(default_factory=list)
    rows: list = dataclasses.field(default_factory=list)


def read_figures(folder):
    found = {}
    for name in ("run.log", "command.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := VALUE.match(line):
                    found[match[1].lower()] = float(match[2])
    return found


def simulate(root, config, bench, corner, out, samples=None, schematic=False):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    run = Run(bench, corner, " ".join(command))
    print(f"== {run.command}", flush=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        run.returncode, run.fault = 127, f"signoff did not start: {error}"
        return run
    run.returncode, run.output = result.returncode, result.stdout + result.stderr
    print(run.output, end="", flush=True)

    runs = Path(root, out, "spec", bench)
    nominal = runs / corner
    if nominal.is_dir():
        run.figures = read_figures(nominal)
    for folder in sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        run.samples.append(read_figures(folder))
    for line in run.output.splitlines():
        if match := ROW.match(line):
            limits = LIMITS.search(match[4])
            run.rows.append({"name": match[1], "status": match[2], "text": match[4],
                             "limits": limits[1] if limits else ""})

    # A run's line carries its figures as name=value, or else the reason that it failed
    broken = [line for line in run.output.splitlines()
              if re.match(rf"{re.escape(bench)} {re.escape(corner)}( mismatch)?: ", line)
              and not re.match(r"[^:]*: \w+=", line)]
    if result.returncode == 2 or "SIGNOFF ERROR" in run.output:
        run.fault = next((line for line in run.output.splitlines() if "ERROR" in line), "signoff error")
    elif broken:
        run.fault = broken[0]
    elif not run.figures and not run.samples:
        run.fault = "the run printed no figures"
    elif any(row["status"] == "not measured" for row in run.rows):
        run.fault = next(f"row {row['name']} not measured: {row['text']}" for row in run.rows if row["status"] == "not measured")
    return run


def value_of(run, name):
    if name in run.figures:
        return run.figures[name]
    values = [sample[name] for sample in run.samples if name in sample]
    return statistics.mean(values) if values else None


def number(value, digits=4):
    if value is None:
        return "-"
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        return str(value)
    return f"{value:.{digits}g}"


def tree_state(root=ROOT):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    if not changed:
        return f"commit {commit}, no uncommitted changes to tracked files"
    return f"commit {commit} with uncommitted changes to {', '.join(changed)}"


def snapshot(folder, commit=None):
    """The project as a commit holds it, or as the working tree stands, with the working tree's review/ folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not commit:
        subprocess.run(["rsync", "-a", *COPY_EXCLUDES, f"{ROOT}/", f"{folder}/"], check=True)
        state = tree_state()
    else:
        archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
        shutil.rmtree(folder / "review", ignore_errors=True)
        shutil.copytree(ROOT / "review", folder / "review", ignore=shutil.ignore_patterns("__pycache__"))
        full = subprocess.run(["git", "rev-parse", "--short", commit], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        state = f"commit {full} as committed (git archive), with review/ from the working tree"

    # A drawn core's GDS is never committed, so a copy whose benches read it draws its own
    if "build/layout/" in (folder / "signoff" / "giadu.toml").read_text():
        subprocess.run(["make", "-s", "layout"], cwd=folder, check=True)
    return state


def spec_rows(config, root=ROOT):
    rows, todo = {}, [Path(root, config)]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo.append(Path(root, data["include"]))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


# CROSSINGS

CROSSINGS_CONFIG = "review/crossings.toml"
CROSSING_BENCHES = ["sp_rx", "sp_tx", "noise_rx", "p1db_tx", "power", "bias_block", "trim"]
TRIM_SAMPLES = 2                 # signoff refuses a single sample
TABLE_FIGURES = {
    "bias_block": ["vref_rx_v", "vref_code31_v", "qref_rx_ma", "rx1_per_qref", "rx2_per_qref", "tx1_per_qref",
                   "tx2_per_qref", "rx_code13_ma", "rx_code0_rel", "rx_code31_rel", "dac_vds_min_v", "gap_rise_ns",
                   "gap_fall_ns", "startup_ns", "step_ringing_pct", "bias_vdd_ma"],
    "power": ["rx_mw", "tx_mw", "rx_supply_ma", "tx_supply_ma", "tx_rx_ratio"],
}


def verdicts(run, figure, rows):
    words = []
    for row in run.rows:
        spec = rows.get(row["name"], {})
        if spec.get("figure") == f"{run.bench}.{figure}":
            stretch = ", stretch" if spec.get("stretch") else ""
            corners = spec.get("corners", [])
            other = f", a row for {' and '.join(corners)}" if corners and run.corner not in corners else ""
            words.append(f"{row['name']} {row['status']} ({row['limits']}{stretch}{other})")
    return "; ".join(words)


def crossing_lines(run, rows):
    if run.fault:
        return [[run.bench, run.corner, "-", "-", f"NOT RUN: {run.fault}"]]
    judged = [spec["figure"].split(".", 1)[1] for spec in rows.values()
              if spec.get("figure", "").startswith(run.bench + ".")]
    names = list(run.figures) or [name for sample in run.samples for name in sample]
    shown = TABLE_FIGURES.get(run.bench, names)
    order = list(dict.fromkeys([name for name in shown if name in names] + [name for name in judged if name in names]))
    lines = []
    for name in order:
        if run.samples:
            values = [sample[name] for sample in run.samples if name in sample]
            text = f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"
            if name in run.figures:
                text = f"{number(run.figures[name])}, {text}"
        else:
            text = number(run.figures.get(name))
        lines.append([run.bench, run.corner, name, text, verdicts(run, name, rows) or "-"])
    for row in run.rows:
        figure = rows.get(row["name"], {}).get("figure", "")
        if figure.split(".", 1)[-1] not in order:
            lines.append([run.bench, run.corner, figure, "-", f"{row['name']} {row['status']}: {row['text']}"])
    return lines


def crossing_corners(root=ROOT):
    """The corners that the crossings configuration adds to the macro's own."""
    corners = tomllib.loads(Path(root, CROSSINGS_CONFIG).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{CROSSINGS_CONFIG} names no crossing corner")
    return [corner["name"] for corner in corners]


def crossings(arguments):
    config = CROSSINGS_CONFIG
    if CROSSINGS_DIR.exists():
        shutil.rmtree(CROSSINGS_DIR)
    tree = CROSSINGS_DIR / "tree"
    state = snapshot(tree, arguments.commit)
    jobs = [(bench, corner) for bench in CROSSING_BENCHES for corner in crossing_corners(tree)]
    if arguments.function:
        jobs.append(("function", "ff_hot_low"))

    runs = []
    for bench, corner in jobs:
        out = CROSSINGS_DIR / "runs" / f"{bench}.{corner}"
        run = simulate(tree, config, bench, corner, out, TRIM_SAMPLES if bench == "trim" else None)
        (CROSSINGS_DIR / f"{bench}.{corner}.txt").write_text(f"$ {run.command}\n{run.output}")
        runs.append(run)

    rows = spec_rows(config, tree)
    lines = [line for run in runs for line in crossing_lines(run, rows)]
    missed = [line for line in lines if re.search(r"\b(missed|not measured)\b|NOT RUN", line[4])]
    broken = [run for run in runs if run.fault]
    text = ["# Crossings", "",
            f"Tree: {state}.",
            f"Command: `python3 review/run.py {' '.join(sys.argv[1:])}`, configuration {config}, one `signoff sim` at a time"
            " in a copy of the tree under build/crossings/tree/.",
            f"Trim ran with {TRIM_SAMPLES} fixed-seed samples, the least that signoff accepts.",
            "The function bench at ff_hot_low " + ("ran." if arguments.function else "was left out (FUNCTION=no)."),
            "`--corner` replaces a row's own corners, so rows written for tt alone are judged here too and say so.", "",
            table(["Bench", "Corner", "Figure", "Value", "Row verdict"], lines), ""]
    text += ["## Missed rows and failed runs", ""]
    text += [f"- {line[0]} at {line[1]}, {line[2]} = {line[3]}: {line[4]}" for line in missed] or ["None."]
    text.append("")
    (CROSSINGS_DIR / "summary.md").write_text("\n".join(text))
    print(f"build/crossings/summary.md: {len(runs) - len(broken)} of {len(runs)} runs ran, {len(missed)} rows missed or not run")
    return 1 if broken else 0


# REVIEW VARIANTS

@dataclasses.dataclass
class Job:
    bench: str
    corners: list
    config: str = "signoff/giadu.toml"
    samples: int = None


@dataclasses.dataclass
class Variant:
    name: str
    patches: list
    jobs: list
    extracted: bool = False      # on the drawn core of the working tree, not on the old commit's schematic
    bars: bool = False           # the node bars inserted in the extracted core


SP_CORNERS = ["tt", "ss_hot", "ff_cold"]
BAR_CORNERS = ["ss_hot", "ff_cold"]
BAR_JOBS = [Job("sp_rx", BAR_CORNERS), Job("sp_tx", BAR_CORNERS), Job("noise_rx", BAR_CORNERS)]
BAR_SOURCE = "sp_rx"             # the baseline run whose extracted core gets the bars
BAR_NETLIST = "build/bars/giadu_core.sp"
CORE_LAYOUT = 'layout = "build/layout/giadu_core.gds"'
FOUR_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
VARIANTS = [
    Variant("baseline", [], [Job("sp_rx", SP_CORNERS), Job("sp_tx", SP_CORNERS), Job("noise_rx", SP_CORNERS)]),
    Variant("probes", ["probes"], [Job("review_op", ["tt", "ss_hot"], "review/probes.toml"),
                                   Job("review_rx1", ["tt", "ss_hot"], "review/probes.toml")]),
    Variant("noise_contributions", ["noise_contributions"], [Job("noise_rx", ["ss_hot"])]),
    Variant("dr1_rx", ["dr1_rx"], [Job("sp_rx", ["tt", "ff_cold"])]),
    Variant("dr1_tx", ["dr1_tx"], [Job("sp_tx", ["tt", "ff_cold"])]),
    Variant("dr9_rx", ["dr9_rx"], [Job("sp_rx", ["tt", "ss_hot"])]),
    Variant("dr9_tx", ["dr9_tx"], [Job("sp_tx", ["tt", "ss_hot"])]),
    Variant("pr2_mb_cap", ["pr2_mb_cap"], [Job("sp_rx", ["ff_cold"])]),
    Variant("pr3_coils", ["pr3_coils"], [Job("sp_rx", ["ss_hot", "ff_cold"]), Job("noise_rx", ["ss_hot", "ff_cold"])]),
    Variant("iref_tanh", ["bias_prints"], [Job("bias_block", FOUR_CORNERS)]),
    Variant("iref_ideal", ["bias_prints", "iref_ideal"], [Job("bias_block", FOUR_CORNERS)]),
    Variant("iref_pmos", ["bias_prints", "iref_pmos"], [Job("bias_block", ["ss_hot", "ff_hot_low"], CROSSINGS_CONFIG)]),
    Variant("mismatch", ["bias_prints", "mismatch_rows"], [Job("bias_block", ["tt"], "review/mismatch.toml", 8),
                                                          Job("power", ["tt"], "review/mismatch.toml", 8)]),
    Variant("thermal_baseline", [], [Job("trim", ["tt"], samples=TRIM_SAMPLES), Job("function", ["tt", "ss_cold"])]),
    Variant("dr6_selft", ["dr6_selft"], [Job("trim", ["tt"], samples=TRIM_SAMPLES), Job("function", ["tt", "ss_cold"])]),
    Variant("extracted_baseline", [], BAR_JOBS, extracted=True),
    Variant("rv13_bars", [], BAR_JOBS, extracted=True, bars=True),
]


def make_copy(variant, tree):
    folder = REVIEW_DIR / variant.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    subprocess.run(["rsync", "-a", f"{tree}/", f"{folder}/"], check=True)
    notes = []
    for patch in variant.patches:
        result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(tree / "review" / f"{patch}.patch")],
                                cwd=folder, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        if result.returncode:
            return folder, f"{patch}.patch does not apply: {output}", notes
        notes += [f"{patch}.patch: {line.strip()}" for line in output.splitlines() if "fuzz" in line or "offset" in line]
    return folder, "", notes


def bar_netlists(folder, corners, state):
    """Give the copy's core the extracted netlist of extracted_baseline with the bars inserted."""
    baseline = load_record("extracted_baseline")
    if baseline is None:
        raise bars.NetlistError("extracted_baseline has not run, and its extracted core is the one that gets the bars")
    if baseline["tree"] != state:
        raise bars.NetlistError(f"extracted_baseline ran on {baseline['tree']}, not on {state}: run it again first")

    # signoff reads a cell's netlist at every corner of the configuration, so one
    # netlist serves them all, and the extraction must then be the same at each
    cores = {}
    for corner in corners:
        source = (REVIEW_DIR / "extracted_baseline" / "runs" / f"{BAR_SOURCE}.{corner}" / "spec" / BAR_SOURCE / corner
                  / "cells.spice")
        if not source.is_file():
            raise bars.NetlistError(f"no {source}: extracted_baseline's {BAR_SOURCE} run at {corner} left no netlist")
        cores[corner] = bars.insert_bars(source.read_text())
    first = corners[0]
    if differ := [corner for corner in corners if cores[corner][0] != cores[first][0]]:
        raise bars.NetlistError(f"the extracted core at {', '.join(differ)} differs from the one at {first}")
    text, notes = cores[first]
    target = folder / BAR_NETLIST
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)

    # The core is then simulated from that netlist as it stands, not extracted again
    config = folder / "signoff" / "giadu.toml"
    lines = config.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip() == CORE_LAYOUT]
    if len(found) != 1:
        raise bars.NetlistError(f"{config}: {len(found)} lines '{CORE_LAYOUT}', expected one")
    lines[found[0]] = f'netlist = "{BAR_NETLIST}"'
    config.write_text("\n".join(lines) + "\n")
    return notes


def run_variant(variant, tree, state):
    folder, fault, notes = make_copy(variant, tree)
    if variant.bars and not fault:
        try:
            notes += bar_netlists(folder, sorted({corner for job in variant.jobs for corner in job.corners}), state)
        except (bars.NetlistError, OSError) as error:
            fault = f"bars not inserted: {error}"
    runs = []
    for job in variant.jobs:
        for corner in job.corners:
            if fault:
                runs.append(Run(job.bench, corner, f"signoff sim {job.config} {job.bench} --corner {corner}", fault=fault))
                continue
            out = Path("runs", f"{job.bench}.{corner}")
            # The patches change schematics, which a drawn cell's extraction would hide
            runs.append(simulate(folder, job.config, job.bench, corner, out, job.samples, schematic=not variant.extracted))
    record = {"name": variant.name, "tree": state, "patches": variant.patches, "notes": notes,
              "runs": [dataclasses.asdict(run) for run in runs]}
    (folder / "results.json").write_text(json.dumps(record, indent=1))
    return record


def load_record(name):
    path = REVIEW_DIR / name / "results.json"
    if not path.is_file():
        return None
    record = json.loads(path.read_text())
    record["runs"] = [Run(**run) for run in record["runs"]]
    return record


def find(records, variant, bench, corner):
    record = records.get(variant)
    if not record:
        return None
    return next((run for run in record["runs"] if run.bench == bench and run.corner == corner), None)


def figure(records, variant, bench, corner, name):
    run = find(records, variant, bench, corner)
    if run is None:
        return "not run"
    if run.fault:
        return "failed"
    return value_of(run, name)


def difference(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return second - first
    return None


def comparison(records, base, variant, bench, corners, names):
    lines = []
    for corner in corners:
        for name in names:
            before = figure(records, base, bench, corner, name)
            after = figure(records, variant, bench, corner, name)
            lines.append([bench, corner, name, number(before), number(after), number(difference(before, after), 3)])
    return table(["Bench", "Corner", "Figure", "Unpatched", "Variant", "Change"], lines)


SP_RX_FIGURES = ["gain_db", "off_gain_db", "s11_db", "s22_db", "k_min", "mu_min", "loop_gain_db"]
SP_TX_FIGURES = ["gain_db", "off_gain_db", "input_rl_db", "k_min", "mu_min", "loop_gain_db"]
FUNCTION_FIGURES = ["rx_gain_db", "tx_gain_db", "settle_ns", "burst_db", "spur_dbc", "overlap_ns"]
TRIM_FIGURES = ["rx_current_error_pct", "untrimmed_error_pct", "code"]


def stage_table(records):
    lines = []
    for corner in ("tt", "ss_hot"):
        for stage, mode in (("rx1", "receive"), ("rx2", "receive"), ("tx1", "transmit"), ("tx2", "transmit")):
            lines.append([corner, stage.upper(), mode] + [number(figure(records, "probes", "review_op", corner, f"{stage}_{name}"))
                                                          for name in ("ic_ma", "gm_ms", "ft_ghz")])
    return table(["Corner", "Stage", "On in", "IC (mA)", "gm (mS)", "fT (GHz)"], lines)


def rx1_table(records):
    lines = []
    for corner in ("tt", "ss_hot"):
        lines.append([corner] + [number(figure(records, "probes", "review_rx1", corner, f"rx1_{name}"))
                                 for name in ("nfmin_db", "ropt_ohm", "xopt_ohm", "rn_ohm", "nf50_db")]
                     + [number(figure(records, "baseline", "noise_rx", corner, "nf_db")),
                        number(figure(records, "baseline", "sp_rx", corner, "s11_db"))])
    return table(["Corner", "NFmin (dB)", "Ropt (ohm)", "Xopt (ohm)", "Rn (ohm)", "NF50 (dB)", "Network NF (dB)",
                  "S11 (dB)"], lines)


def off_cap_table(records):
    lines = []
    for stage, mode in (("tx1", "receive"), ("tx2", "receive"), ("rx1", "transmit"), ("rx2", "transmit")):
        lines.append([stage.upper(), mode] + [number(figure(records, "probes", "review_op", "tt", f"{stage}_off_{name}_ff"))
                                              for name in ("cbc", "cbe", "ccs")])
    return table(["Off stage", "Mode", "Cbc (fF)", "Cbe (fF)", "Ccs (fF)"], lines)


def read_raw(path):
    """Vector names and the first point's values of an ASCII raw file."""
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
    stop = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    names = [line.split()[1] for line in lines[start + 1:stop]]
    values = [float(field) for line in lines[stop + 1:stop + 1 + len(names)] for field in line.split()[-1:]]
    return dict(zip(names, values))


def contributor(device):
    parts = device.split(".")
    if len(parts) > 2 and parts[1] == "xcore" and parts[2] == "xbias":
        return "bias cell, every device"
    if parts[0] == "q" and len(parts) > 3 and parts[1] == "xcore":
        return f"{parts[2][1:].upper()} transistors"
    if parts[0] == "n" and len(parts) > 3 and parts[1] == "xcore" and parts[3] in ("xrb", "xrs"):
        return f"{parts[2][1:].upper()} {parts[3][1:].upper()} (rppd)"
    if parts[0] == "r" and len(parts) > 2 and parts[1] == "xcoils":
        return f"coil {parts[2][1:].upper()}"
    return device


def noise_table(records):
    run = find(records, "noise_contributions", "noise_rx", "ss_hot")
    if run is None or run.fault:
        return "Not run." if run is None else f"Failed: {run.fault}"
    path = REVIEW_DIR / "noise_contributions" / "runs" / "noise_rx.ss_hot" / "spec" / "noise_rx" / "ss_hot" / "noise_contributions.raw"
    if not path.is_file():
        return f"No noise_contributions.raw in {path.parent}."
    vectors = {name.lower(): value for name, value in read_raw(path).items()}
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    groups = {}
    for device in devices:
        groups[contributor(device)] = groups.get(contributor(device), 0.0) + vectors["onoise_" + device] ** 2
    total = sum(groups.values())
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    source = 4 * BOLTZMANN * T0 * 50 * gain ** 2
    ranked = sorted(groups, key=groups.get, reverse=True)
    shown = ranked[:5] + [name for name in ranked[5:] if name.startswith("coil") or "rppd" in name]
    lines = [[name, f"{math.sqrt(groups[name]) * 1e9:.3f}", f"{100 * groups[name] / total:.1f}", f"{groups[name] / source:.4f}"]
             for name in shown]
    rest = total - sum(groups[name] for name in shown)
    lines.append(["all others", f"{math.sqrt(max(rest, 0)) * 1e9:.3f}", f"{100 * rest / total:.1f}", f"{rest / source:.4f}"])
    nf = 10 * math.log10(1 + total / source)
    check = math.sqrt(total) / vectors["onoise_spectrum"]
    return (table(["Contributor", "Output noise (nV/rtHz)", "Share of the macro's noise (%)", "Added noise factor"], lines)
            + f"\n\nThe contributions give NF = {nf:.3f} dB (noise_rx printed {number(value_of(run, 'nf_db'))} dB), and their"
            f" root sum of squares is {check:.4f} of ngspice's total output noise.")


def bias_table(records):
    lines = []
    for variant, source, corners in (("iref_tanh", "tanh, 50 mV", FOUR_CORNERS), ("iref_ideal", "ideal", FOUR_CORNERS),
                                     ("iref_pmos", "PMOS mirror", ["ss_hot", "ff_hot_low"])):
        for corner in corners:
            values = [figure(records, variant, "bias_block", corner, name)
                      for name in ("vref_code0_v", "vref_code13_v", "vref_code31_v", "iref_code0_ma", "iref_code13_ma",
                                   "iref_code31_ma", "qref_code0_rel", "rx_code0_rel", "rx_code31_rel")]
            lines.append([source, corner] + [number(value) for value in values])
    return table(["Source", "Corner", "IREF pin, code 0 (V)", "code 13 (V)", "code 31 (V)", "Delivered, code 0 (mA)",
                  "code 13 (mA)", "code 31 (mA)", "QREF, code 0 / 13", "RX current, code 0 / 13", "code 31 / 13"], lines)


def spread_table(records):
    lines = []
    for bench, name in (("bias_block", "dac_unit_pct"), ("bias_block", "trim_step_pct"), ("power", "tx_rx_ratio")):
        run = find(records, "mismatch", bench, "tt")
        if run is None or run.fault:
            lines.append([bench, name, "not run" if run is None else f"failed: {run.fault}"] + [""] * 5)
            continue
        values = [sample[name] for sample in run.samples if name in sample]
        if len(values) < 2:
            lines.append([bench, name, f"{len(values)} samples"] + [""] * 5)
            continue
        lines.append([bench, name, number(run.figures.get(name)), len(values), number(min(values)), number(max(values)),
                      number(statistics.mean(values)), number(statistics.stdev(values), 3)])
    return table(["Bench", "Figure", "Nominal", "Samples", "Least", "Greatest", "Mean", "Sigma"], lines)


def review_summary(records, names):
    failed = [(name, run) for name in names if records.get(name) for run in records[name]["runs"] if run.fault]
    absent = [name for name in names if not records.get(name)]
    text = ["# Design review runs", "",
            f"Command: `python3 review/run.py {' '.join(sys.argv[1:])}`. Each variant is a copy of the tree under build/review/NAME/,"
            " patched with the review/*.patch files below in order, and simulated on the schematic with"
            " `signoff sim ... --corner C -j 1 --schematic`."
            " The unpatched figures come from the copies named baseline and thermal_baseline."
            " The copies named extracted_baseline and rv13_bars are of the tree named beside them, and simulate its"
            " drawn core without --schematic: extracted_baseline as signoff extracts it, and rv13_bars from that"
            " extraction with the node bars inserted.", "",
            table(["Variant", "Patches", "Tree"],
                  [[name, ", ".join(records[name]["patches"]) or "none", records[name]["tree"]] if records.get(name)
                   else [name, "", "not run"] for name in names]), ""]
    notes = [note for record in records.values() if record for note in record["notes"]]
    if notes:
        text += ["Patch notes:", ""] + [f"- {note}" for note in notes] + [""]

    text += ["## DR-1, off stages as capacitors to ground", "",
             "Off-device capacitances at tt from review_op, per emitter, against which the patches were typed:", "",
             off_cap_table(records), "",
             comparison(records, "baseline", "dr1_rx", "sp_rx", ["tt", "ff_cold"], SP_RX_FIGURES), "",
             comparison(records, "baseline", "dr1_tx", "sp_tx", ["tt", "ff_cold"], SP_TX_FIGURES), ""]
    text += ["## DR-4 and DR-5, RX1 noise parameters and each stage's gm and fT", "",
             "NFmin and the optimum source impedance are taken at node A, ahead of RX1's coupling cap, with its RB and LE,"
             " from ngspice's sp analysis with noise. fT is gm / (2 pi (Cpi + Cmu)) from the operating point, where the"
             " capacitances are the device probes' cbe, cbex, cbc, cbcx and cbep plus the model card's overlap values.", "",
             rx1_table(records), "", stage_table(records), ""]
    text += ["## RV-2, noise contributions at ss_hot", "", noise_table(records), ""]
    text += ["## DR-6, self-heating off", "",
             comparison(records, "thermal_baseline", "dr6_selft", "function", ["tt", "ss_cold"], FUNCTION_FIGURES), "",
             comparison(records, "thermal_baseline", "dr6_selft", "trim", ["tt"], TRIM_FIGURES), "",
             f"Trim figures are means over {TRIM_SAMPLES} fixed-seed samples.", ""]
    text += ["## DR-9, off-stage RB at 100 kohm", "",
             comparison(records, "baseline", "dr9_rx", "sp_rx", ["tt", "ss_hot"], SP_RX_FIGURES), "",
             comparison(records, "baseline", "dr9_tx", "sp_tx", ["tt", "ss_hot"], SP_TX_FIGURES), ""]
    text += ["## RV-3, IREF pin and the reference source", "", bias_table(records), ""]
    text += ["## PR-2, 0.3 fF from M to B", "",
             comparison(records, "baseline", "pr2_mb_cap", "sp_rx", ["ff_cold"], SP_RX_FIGURES), ""]
    text += ["## PR-3, LE at 100 pH and LM at 210 pH", "",
             comparison(records, "baseline", "pr3_coils", "sp_rx", ["ss_hot", "ff_cold"], SP_RX_FIGURES), "",
             comparison(records, "baseline", "pr3_coils", "noise_rx", ["ss_hot", "ff_cold"], ["nf_db"]), ""]
    text += ["## Mismatch at tt, 8 fixed-seed samples", "", spread_table(records), ""]
    text += ["## RV-13, node bar inductance on the extracted core", "",
             "The extracted core of each corner's extracted_baseline sp_rx run, with these devices moved behind"
             " an inductor from the coil pin's net:", ""]
    text += [f"- {note}" for note in (records.get("rv13_bars") or {}).get("notes", [])] or ["Not inserted."]
    text += ["", comparison(records, "extracted_baseline", "rv13_bars", "sp_rx", BAR_CORNERS, SP_RX_FIGURES), "",
             comparison(records, "extracted_baseline", "rv13_bars", "sp_tx", BAR_CORNERS, SP_TX_FIGURES), "",
             comparison(records, "extracted_baseline", "rv13_bars", "noise_rx", BAR_CORNERS, ["nf_db"]), ""]
    text += ["## Failed runs", ""]
    text += [f"- {name}: `{run.command}`: {run.fault}" for name, run in failed]
    text += [f"- {name}: not run" for name in absent]
    if not failed and not absent:
        text.append("None.")
    text.append("")
    (REVIEW_DIR / "summary.md").write_text("\n".join(text))
    return failed or absent


def review(arguments):
    known = {variant.name: variant for variant in VARIANTS}
    if unknown := [name for name in arguments.variants if name not in known]:
        print(f"review/run.py: no variant {', '.join(unknown)}; there are {', '.join(known)}", file=sys.stderr)
        return 2
    chosen = [known[name] for name in arguments.variants or known]

    # The patches apply to the old commit's schematic, and the bars to the drawn core of today's tree
    trees = {}
    for extracted in sorted({variant.extracted for variant in chosen}):
        folder = REVIEW_DIR / ("tree_extracted" if extracted else "tree")
        trees[extracted] = folder, snapshot(folder, arguments.extracted_commit if extracted else arguments.commit)
    for variant in chosen:
        run_variant(variant, *trees[variant.extracted])
    records = {name: load_record(name) for name in known}
    trouble = review_summary(records, list(known))
    print(f"build/review/summary.md written; {len(trouble)} runs failed or missing")
    return 1 if trouble else 0


def main():
    parser = argparse.ArgumentParser(prog="review/run.py")
    commands = parser.add_subparsers(dest="command", required=True)
    crossing = commands.add_parser("crossings", help="the shortest benches at the crossing corners")
    crossing.add_argument("--no-function", dest="function", action="store_false", help="leave out function at ff_hot_low")
    crossing.add_argument("--commit", help="run on this commit as committed, not on the working tree")
    variants = commands.add_parser("review", help="the design review's variants")
    variants.add_argument("--commit", help="run on this commit as committed, not on the working tree")
    variants.add_argument("--extracted-commit", help="run the variants on the extracted core on this commit, "
                                                     "not on the working tree")
    variants.add_argument("variants", nargs="*", help="only these variants (the summary reads the others' last results)")
    arguments = parser.parse_args()
    return crossings(arguments) if arguments.command == "crossings" else review(arguments)


if __name__ == "__main__":
    sys.exit(main())
