import argparse
import csv
import datetime
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from giadu import revision
from giadu.trim import BITS, NOMINAL_CODE, TARGET_A
from giadu.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/giadu.toml"
BENCH = "trim"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIGURES = ("rx_current_error_pct", "untrimmed_error_pct", "code")
TOP_CODE = 2 ** BITS - 1
LIMIT_PCT = 5.0                   # the rx_current_trimmed row
COLUMNS = ["corner", "sample", "status", "untrimmed_error_pct", "error_pct", "code", "message"]
RUN_FILE = "run.json"
MESSAGE_CHARS = 200


class ProductionError(Exception):
    pass


@dataclass
class Sample:
    corner: str
    number: int                   # signoff's sample number, which is also its seed
    failed: bool = False
    untrimmed: float = None       # error at the nominal code, %
    error: float = None           # error at the trimmed code, %
    code: int = None
    message: str = ""

    @property
    def current_ma(self):
        return TARGET_A * 1e3 * (1 + self.error / 100)

    @property
    def at_end(self):
        return not self.failed and self.code in (0, TOP_CODE)

    @property
    def outside(self):
        return not self.failed and abs(self.error) > LIMIT_PCT


@dataclass
class Spread:
    count: int
    least: float
    greatest: float
    mean: float
    std: float                    # with n - 1, as signoff's sigma; nan for one value


# STATISTICS

def spread(values):
    values = [float(value) for value in values]
    if not values:
        return None
    std = statistics.stdev(values) if len(values) > 1 else math.nan
    return Spread(len(values), min(values), max(values), statistics.fmean(values), std)


def spreads(samples):
    good = [sample for sample in samples if not sample.failed]
    return {"untrimmed": spread(sample.untrimmed for sample in good),
            "trimmed": spread(sample.error for sample in good),
            "current": spread(sample.current_ma for sample in good)}


def histogram(samples):
    counts = [0] * (TOP_CODE + 1)
    for sample in samples:
        if not sample.failed:
            counts[sample.code] += 1
    return counts


def listed(samples):
    """The samples that a reader must see one by one: failed, at an end code, or outside the limit."""
    return [sample for sample in samples if sample.failed or sample.at_end or sample.outside]


# READING

def sample_folder(corner_folder, corner, number):
    return Path(corner_folder) / "spec" / BENCH / f"{corner}_sample_{number}"


def failure_reason(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    own = [line for line in lines if line.startswith("benches/trim.py:")]
    if own:
        return own[-1]
    return lines[-1] if lines else "command.log is empty"


def shorten(text):
    return text if len(text) <= MESSAGE_CHARS else text[:MESSAGE_CHARS - 3] + "..."


def read_sample(folder, corner, number):
    """One sample from the command.log that signoff keeps in its run folder."""
    def failed(message):
        return Sample(corner, number, failed=True, message=shorten(message))

    folder = Path(folder)
    if not folder.is_dir():
        return failed(f"no run folder {folder.name}")
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        return failed(f"command.log: cannot read ({error.strerror})")

    printed = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if match and match[1] in FIGURES:
            if match[1] in printed:
                return failed(f"{match[1]} printed twice")
            printed[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in printed]
    if len(missing) == len(FIGURES):
        return failed(failure_reason(text))
    if missing:
        return failed(f"no {', '.join(missing)} in command.log")

    values = {}
    for name in FIGURES:
        try:
            values[name] = float(printed[name])
        except ValueError:
            return failed(f"garbled {name} '{printed[name]}'")
        if not math.isfinite(values[name]):
            return failed(f"{name} is {printed[name]}")
    code = values["code"]
    if not code.is_integer() or not 0 <= code <= TOP_CODE:
        return failed(f"code {printed['code']} is not one of 0 to {TOP_CODE}")

    sample = Sample(corner, number, untrimmed=values["untrimmed_error_pct"], error=values["rx_current_error_pct"],
                    code=int(code))
    if sample.at_end:
        sample.message = f"ended at code {sample.code}"
    return sample


def read_corner(corner_folder, corner, count):
    corner_folder = Path(corner_folder)
    runs = corner_folder / "spec" / BENCH
    if not corner_folder.is_dir():
        raise ProductionError(f"{corner_folder}: no such corner folder")
    if not runs.is_dir():
        raise ProductionError(f"{runs}: no such folder, so signoff ran no sample of bench {BENCH} at {corner}")
    return [read_sample(sample_folder(corner_folder, corner, number), corner, number) for number in range(1, count + 1)]


def signoff_failures(text, corner):
    """How many runs signoff itself counted as failed at this corner, from its summary line."""
    match = re.search(rf"^{BENCH} {re.escape(corner)} mismatch: (?:(\d+) of (\d+) runs failed: )?", text, re.MULTILINE)
    if match is None:
        raise ProductionError(f"signoff printed no summary line for bench {BENCH} at {corner}")
    return int(match[1]) if match[1] else 0


def check_against_signoff(samples, text, corner):
    counted = signoff_failures(text, corner)
    ours = sum(sample.failed for sample in samples)
    if counted != ours:
        raise ProductionError(f"at {corner} signoff counted {counted} failed runs and the logs show {ours}")


# RUNNING

def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def signoff_command(corner, samples, folder, jobs):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
            "--out", str(folder), "-j", str(jobs)]


def run_corner(corner, samples, out, jobs):
    """One signoff sim at one corner. Failed samples are fine here; a run that did not complete is not."""
    command = signoff_command(corner, samples, out / corner, jobs)
    log = out / f"signoff_{corner}.log"
    print(f"{datetime.datetime.now(datetime.timezone.utc):%H:%M:%S} {shlex.join(command)}", flush=True)
    wall, cpu = time.monotonic(), cpu_seconds()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ProductionError(f"signoff did not start: {error}") from None
    wall, cpu = time.monotonic() - wall, cpu_seconds() - cpu
    text = log.read_text(errors="replace")

    # signoff sim exits 1 for a failed sample or an unmet row, and 2 when it can't run at all
    if done.returncode not in (0, 1) or "Not a sign-off." not in text:
        raise ProductionError(f"signoff sim at {corner} exited with {done.returncode}: {failure_reason(text)}; see {log}")
    for line in text.splitlines():
        if line.startswith(f"{BENCH} {corner}"):
            print(f"  {line}", flush=True)
    return {"command": shlex.join(command), "wall_s": wall, "cpu_s": cpu, "exit": done.returncode}


def read_run(out, corners, samples):
    found = []
    for corner in corners:
        taken = read_corner(out / corner, corner, samples)
        log = out / f"signoff_{corner}.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise ProductionError(f"{log}: cannot read ({error.strerror})") from None
        check_against_signoff(taken, text, corner)
        found += taken
    return found


# OUTPUT

def number(value, digits=3):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def csv_number(value):
    return "" if value is None else f"{value:g}"


def write_samples(path, samples, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {source}\n")
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        for sample in samples:
            table.writerow([sample.corner, sample.number, "failed" if sample.failed else "ok",
                            csv_number(sample.untrimmed), csv_number(sample.error),
                            "" if sample.code is None else sample.code, sample.message])


def groups(samples, corners):
    return [(corner, [sample for sample in samples if sample.corner == corner]) for corner in corners] + [("all", samples)]


def spread_table(samples):
    rows = [("Error before trim (code %d), %%" % NOMINAL_CODE, "untrimmed", 3),
            ("Error after trim, %", "trimmed", 3),
            ("Current after trim, mA", "current", 4)]
    found = spreads(samples)
    lines = ["| Quantity | Least | Greatest | Mean | Std |", "|---|---:|---:|---:|---:|"]
    for title, key, digits in rows:
        one = found[key]
        cells = [number(None)] * 4 if one is None else [number(one.least, digits), number(one.greatest, digits),
                                                        number(one.mean, digits), number(one.std, digits)]
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def heading(name, samples):
    failed = sum(sample.failed for sample in samples)
    return f"{name}: {len(samples)} samples, {len(samples) - failed} read, {failed} failed"


def histogram_table(samples, corners):
    parts = groups(samples, corners)
    counts = [histogram(members) for _, members in parts]
    lines = ["| Code | " + " | ".join(name for name, _ in parts) + " |", "|---:|" + "---:|" * len(parts)]
    for code in range(TOP_CODE + 1):
        lines.append(f"| {code} | " + " | ".join(str(column[code]) for column in counts) + " |")
    return lines


def listed_table(samples):
    chosen = listed(samples)
    if not chosen:
        return ["No sample failed, ended at code 0 or 31, or fell outside ±5 %."]
    lines = ["| Corner | Sample | Status | Error after trim, % | Code | Reason |", "|---|---:|---|---:|---:|---|"]
    for sample in chosen:
        if sample.failed:
            status = "failed"
        elif sample.outside:
            status = "outside ±5 %"
        else:
            status = "end code"
        reason = sample.message.replace("|", r"\|")
        lines.append(f"| {sample.corner} | {sample.number} | {status} | {number(sample.error)} | "
                     f"{'' if sample.code is None else sample.code} | {reason} |")
    return lines


def clock(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{seconds:.0f} s" if not minutes else f"{minutes} min {seconds:02d} s"


def report_text(samples, corners, run):
    failed = sum(sample.failed for sample in samples)
    lines = ["# Production trim",
             "",
             f"The production trim search of the trim bench was run on the extracted core at {len(corners)} "
             f"corners with {run['samples']} mismatch samples each. The samples come from signoff's fixed draw, "
             f"so sample n has seed n. The target is {TARGET_A * 1e3:g} mA, and the error before trim is read at "
             f"the nominal code {NOMINAL_CODE}. The standard deviation is taken with n - 1.",
             "",
             "| Run | |",
             "|---|---|",
             f"| Command | `{run['command']}` |",
             f"| Started | {run['started']} |",
             f"| Wall time | {clock(run['wall_s'])} |",
             f"| CPU time | {clock(run['cpu_s'])} (user and system time of every child process) |",
             f"| Jobs | {run['jobs']} |",
             f"| Samples | {len(samples)}, {failed} failed |",
             "",
             "Each corner was one signoff simulation of the trim bench:",
             ""]
    for corner in corners:
        one = run["corners"][corner]
        lines.append(f"- `{one['command']}` ({clock(one['wall_s'])} wall, {clock(one['cpu_s'])} CPU)")
    lines += ["", "## Spread", ""]
    for name, members in groups(samples, corners):
        lines += [f"### {heading(name, members)}", "", *spread_table(members), ""]
    lines += ["## Codes", "", "Failed samples are not counted.", "", *histogram_table(samples, corners), "",
              "## Samples to note", "", *listed_table(samples), "",
              "## Exit status", "",
              "The run exits with 0 once all corners have run and every sample's log has been read, "
              "whatever the samples show. Failed samples and samples outside ±5 % are results of the search "
              "and are listed above, and signoff's rx_current_trimmed row judges the limit. A corner that "
              "could not be simulated or read gives a non-zero exit and no report.", ""]
    return "\n".join(lines)


def console_text(samples, corners):
    lines = []
    for name, members in groups(samples, corners):
        lines += [heading(name, members), *spread_table(members), ""]
    lines += ["Codes (failed samples not counted)", *histogram_table(samples, corners), "",
              "Failed, end code or outside ±5 %", *listed_table(samples)]
    return "\n".join(lines)


# MAIN

def default_jobs():
    return int(os.environ.get("TRIM_JOBS") or os.cpu_count() or 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giadu.production", description="Production trim over the four corners.")
    parser.add_argument("--samples", type=int, default=100, help="mismatch samples a corner, 2 or more")
    parser.add_argument("--out", default="build/trim", help="output folder")
    parser.add_argument("--jobs", type=int, default=default_jobs(),
                        help="signoff's -j (default: $TRIM_JOBS, else the number of CPUs)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--report-only", action="store_true",
                        help="read the folders and run record of an earlier run, simulating nothing")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if args.samples < 2:
            raise ProductionError("--samples needs 2 or more, as signoff does")
        if args.jobs < 1:
            raise ProductionError("--jobs needs 1 or more")
        if not corners or len(set(corners)) != len(corners):
            raise ProductionError(f"--corners '{args.corners}' names no corner or one twice")

        if args.report_only:
            try:
                run = json.loads((out / RUN_FILE).read_text())
            except (OSError, ValueError) as error:
                raise ProductionError(f"{out / RUN_FILE}: cannot read the run record ({error})") from None
            if sorted(run.get("corners", {})) != sorted(corners):
                raise ProductionError(f"{out / RUN_FILE} holds corners {', '.join(run.get('corners', {}))}")
        else:
            out.mkdir(parents=True, exist_ok=True)
            started = datetime.datetime.now(datetime.timezone.utc)
            wall, cpu = time.monotonic(), cpu_seconds()
            try:
                commit = revision.head()
            except MeasurementError as error:
                raise ProductionError(str(error)) from None
            run = {"command": shlex.join(["python3", "-m", "giadu.production", *(sys.argv[1:] if argv is None else argv)]),
                   "commit": commit, "started": f"{started:%Y-%m-%d %H:%M:%S} UTC", "samples": args.samples,
                   "jobs": args.jobs, "corners": {}}
            for corner in corners:
                run["corners"][corner] = run_corner(corner, args.samples, out, args.jobs)
            run["wall_s"], run["cpu_s"] = time.monotonic() - wall, cpu_seconds() - cpu
            (out / RUN_FILE).write_text(json.dumps(run, indent=1) + "\n")

        samples = read_run(out, corners, run["samples"])
        if not run.get("commit"):
            raise ProductionError(f"{out / RUN_FILE} does not name the commit that it ran")
    except ProductionError as error:
        print(f"giadu.production: {error}", file=sys.stderr)
        return 2

    write_samples(out / "samples.csv", samples,
                  f"make trim at commit {run['commit']}, {run['samples']} fixed mismatch samples a corner")
    (out / "report.md").write_text(report_text(samples, corners, run))
    print(console_text(samples, corners))
    print(f"\nwall {clock(run['wall_s'])}, CPU {clock(run['cpu_s'])}; wrote {out / 'samples.csv'} and {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
