import csv
import json
import math

import pytest

from giadu import production
from giadu.production import ProductionError, Sample

GOOD_LOG = "rx_current_error_pct = {error}\nuntrimmed_error_pct = {untrimmed}\ncode = {code}\n"
BEYOND = "benches/trim.py: target 12.800 mA is beyond code 31 (12.512 mA)\n"


def write_log(corner_folder, corner, number, text):
    folder = production.sample_folder(corner_folder, corner, number)
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


def good(error, untrimmed, code):
    return GOOD_LOG.format(error=error, untrimmed=untrimmed, code=code)


def summary(corner, failed=0, count=2):
    head = f"{failed} of {count} runs failed: benches/trim.py: ...; see x" if failed else "rx_current_error_pct=..."
    return f"trim {corner} mismatch: {head}\nrow rx_current_trimmed, ...\nNot a sign-off. Schematic of coil\n"


def make_run(out, logs):
    """A finished run's folders: logs is {corner: [command.log text or None, ...]}, sample 1 first."""
    run = {"command": "python3 -m giadu.production", "commit": "0123abc", "started": "test", "samples": None, "jobs": 1,
           "wall_s": 12.0, "cpu_s": 50.0, "corners": {}}
    for corner, texts in logs.items():
        for number, text in enumerate(texts, start=1):
            write_log(out / corner, corner, number, text)
        failed = sum(production.read_sample(production.sample_folder(out / corner, corner, number), corner, number).failed
                     for number in range(1, len(texts) + 1))
        (out / f"signoff_{corner}.log").write_text(summary(corner, failed, len(texts)))
        run["samples"] = len(texts)
        run["corners"][corner] = {"command": f"signoff sim ... --corner {corner}", "wall_s": 3.0, "cpu_s": 12.5, "exit": 0}
    (out / production.RUN_FILE).write_text(json.dumps(run))


# STATISTICS

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 10.0], [10.0, 4.0, 3.0, 2.0, 1.0]])
def test_spread_known_answer(values):
    found = production.spread(values)
    assert found.count == 5
    assert found.least == 1.0
    assert found.greatest == 10.0
    assert found.mean == pytest.approx(4.0)
    assert found.std == pytest.approx(math.sqrt(12.5))  # n - 1: 50 / 4


def test_spread_of_one_and_none():
    assert math.isnan(production.spread([2.5]).std)
    assert production.spread([]) is None


def test_spreads_keep_before_and_after_apart():
    samples = [Sample("tt", 1, untrimmed=-9.0, error=-0.5, code=9),
               Sample("tt", 2, untrimmed=6.0, error=1.5, code=16),
               Sample("tt", 3, failed=True, message="garbled")]
    found = production.spreads(samples)
    assert (found["untrimmed"].least, found["untrimmed"].greatest) == (-9.0, 6.0)
    assert (found["trimmed"].least, found["trimmed"].greatest) == (-0.5, 1.5)
    assert found["trimmed"].count == 2
    assert found["current"].least == pytest.approx(12.8 * 0.995)
    assert found["current"].greatest == pytest.approx(12.8 * 1.015)
    assert found["current"].mean == pytest.approx(12.8 * 1.005)


def test_histogram_counts_codes_and_skips_failures():
    samples = [Sample("tt", n, untrimmed=0.0, error=0.0, code=code) for n, code in enumerate([0, 5, 5, 31, 13, 5])]
    samples.append(Sample("tt", 9, failed=True))
    counts = production.histogram(samples)
    assert len(counts) == 32
    assert counts[5] == 3
    assert counts[0] == counts[31] == counts[13] == 1
    assert sum(counts) == 6


# READING

def test_good_sample_read(tmp_path):
    folder = write_log(tmp_path, "tt", 1, good(-0.588, -9.004, 9))
    sample = production.read_sample(folder, "tt", 1)
    assert not sample.failed
    assert (sample.error, sample.untrimmed, sample.code) == (-0.588, -9.004, 9)


def test_figure_order_does_not_matter(tmp_path):
    text = "code = 12\nuntrimmed_error_pct = 4.5\nrx_current_error_pct = -1.25\n"
    sample = production.read_sample(write_log(tmp_path, "ss_hot", 3, text), "ss_hot", 3)
    assert (sample.error, sample.untrimmed, sample.code) == (-1.25, 4.5, 12)


@pytest.mark.parametrize("text, reason", [
    (None, "command.log: cannot read"),
    ("", "command.log is empty"),
    (BEYOND, "beyond code 31"),
    ("Traceback (most recent call last):\nKeyError: 'x'\n", "KeyError"),
    (good(-0.5, 3.0, 12).replace("-0.5", "-0.5x"), "garbled rx_current_error_pct"),
    (good("nan", 3.0, 12), "rx_current_error_pct is nan"),
    (good(-0.5, 3.0, 12.5), "code 12.5"),
    (good(-0.5, 3.0, 32), "code 32"),
    ("rx_current_error_pct = 1.0\ncode = 3\n", "no untrimmed_error_pct"),
    (good(-0.5, 3.0, 12) + "code = 11\n", "code printed twice"),
])
def test_bad_sample_is_failed(tmp_path, text, reason):
    sample = production.read_sample(write_log(tmp_path, "tt", 4, text), "tt", 4)
    assert sample.failed
    assert reason in sample.message
    assert sample.error is None and sample.code is None


def test_missing_sample_folder_is_failed(tmp_path):
    corner = tmp_path / "tt"
    write_log(corner, "tt", 1, good(0.1, 2.0, 13))
    samples = production.read_corner(corner, "tt", 2)
    assert [sample.failed for sample in samples] == [False, True]
    assert "no run folder" in samples[1].message


def test_missing_corner_folder_fails(tmp_path):
    with pytest.raises(ProductionError, match="no such corner folder"):
        production.read_corner(tmp_path / "ss_cold", "ss_cold", 2)


def test_corner_without_runs_fails(tmp_path):
    (tmp_path / "ff_cold").mkdir()
    with pytest.raises(ProductionError, match="ran no sample"):
        production.read_corner(tmp_path / "ff_cold", "ff_cold", 2)


def test_signoff_failure_count():
    assert production.signoff_failures(summary("ss_hot", 3, 100), "ss_hot") == 3
    assert production.signoff_failures(summary("ss_hot"), "ss_hot") == 0
    with pytest.raises(ProductionError, match="no summary line"):
        production.signoff_failures(summary("tt"), "ss_hot")


def test_disagreement_with_signoff_fails():
    samples = [Sample("tt", 1, untrimmed=1.0, error=0.0, code=13), Sample("tt", 2, failed=True)]
    production.check_against_signoff(samples, summary("tt", 1), "tt")
    with pytest.raises(ProductionError, match="signoff counted 0"):
        production.check_against_signoff(samples, summary("tt", 0), "tt")


# LISTS

def test_end_codes_and_failures_listed():
    samples = [Sample("tt", 1, untrimmed=-30.0, error=0.4, code=0),
               Sample("tt", 2, untrimmed=25.0, error=-0.3, code=31),
               Sample("tt", 3, untrimmed=2.0, error=0.1, code=14),
               Sample("ss_cold", 4, untrimmed=2.0, error=5.2, code=20),
               Sample("ss_cold", 5, untrimmed=2.0, error=-5.2, code=21),
               Sample("ss_cold", 6, untrimmed=2.0, error=4.9, code=22),
               Sample("ff_cold", 7, failed=True, message=BEYOND.strip())]
    chosen = [(sample.corner, sample.number) for sample in production.listed(samples)]
    assert chosen == [("tt", 1), ("tt", 2), ("ss_cold", 4), ("ss_cold", 5), ("ff_cold", 7)]
    table = "\n".join(production.listed_table(samples))
    assert "| tt | 1 | end code |" in table
    assert "| tt | 2 | end code |" in table
    assert "| ff_cold | 7 | failed |" in table and "beyond code 31" in table


# WHOLE RUN, FROM FOLDERS

def test_report_of_a_run(tmp_path):
    make_run(tmp_path, {"tt": [good(-0.588, -9.004, 9), good(-0.89, -3.131, 12), BEYOND],
                        "ss_cold": [good(1.0, 20.0, 31), None, good(-2.0, -25.0, 0)]})
    assert production.main(["--out", str(tmp_path), "--corners", "tt,ss_cold", "--report-only"]) == 0

    with open(tmp_path / "samples.csv", newline="") as stream:
        assert stream.readline().startswith("# make trim at commit 0123abc,")
        rows = list(csv.reader(stream))
    assert rows[0] == production.COLUMNS
    assert len(rows) == 7
    by_key = {(row[0], row[1]): row for row in rows[1:]}
    assert by_key[("tt", "1")] == ["tt", "1", "ok", "-9.004", "-0.588", "9", ""]
    assert by_key[("tt", "3")][2:6] == ["failed", "", "", ""]
    assert "beyond code 31" in by_key[("tt", "3")][6]
    assert by_key[("ss_cold", "2")][2] == "failed"
    assert by_key[("ss_cold", "1")][6] == "ended at code 31"

    report = (tmp_path / "report.md").read_text()
    assert "### tt: 3 samples, 2 read, 1 failed" in report
    assert "### ss_cold: 3 samples, 2 read, 1 failed" in report
    assert "### all: 6 samples, 4 read, 2 failed" in report
    assert "| Error after trim, % | -0.890 | -0.588 | -0.739 | 0.214 |" in report
    assert "| Error before trim (code 13), % | -9.004 | -3.131 | -6.067 | 4.153 |" in report
    assert "| 31 | 0 | 1 | 1 |" in report
    assert "| 0 | 0 | 1 | 1 |" in report
    assert "| ss_cold | 2 | failed |" in report
    assert "| ss_cold | 3 | end code |" in report


def test_run_with_a_missing_corner_fails(tmp_path, capsys):
    make_run(tmp_path, {"tt": [good(0.1, 1.0, 13), good(0.2, 2.0, 13)]})
    run = json.loads((tmp_path / production.RUN_FILE).read_text())
    run["corners"]["ss_hot"] = run["corners"]["tt"]
    (tmp_path / production.RUN_FILE).write_text(json.dumps(run))
    assert production.main(["--out", str(tmp_path), "--corners", "tt,ss_hot", "--report-only"]) != 0
    assert "no such corner folder" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_run_without_its_commit_fails(tmp_path, capsys):
    make_run(tmp_path, {"tt": [good(0.1, 1.0, 13), good(0.2, 2.0, 13)]})
    run = json.loads((tmp_path / production.RUN_FILE).read_text())
    del run["commit"]
    (tmp_path / production.RUN_FILE).write_text(json.dumps(run))
    assert production.main(["--out", str(tmp_path), "--corners", "tt", "--report-only"]) != 0
    assert "commit" in capsys.readouterr().err


def test_one_sample_refused(tmp_path, capsys):
    assert production.main(["--out", str(tmp_path), "--samples", "1", "--report-only"]) != 0
    assert "2 or more" in capsys.readouterr().err
