import math

import numpy as np
import pytest

from conftest import assert_failed, parse_figures, run_module
from giadu import settle
from giadu.settle import Drive, MeasurementError, Record

E_ANT = 0.010
E_TRX = 0.012
VDD = 1.2
TEMP = 27.0
DRIVE = Drive(E_ANT, E_TRX)

FIRST = 24e-9
HOLD = 48e-9
RAMP = 100e-12
BASE_ON = 0.85
BASE_RAMP = 1e-9
OFF_TAU = 0.5e-9
ONE_DB = 10 ** (-1 / 20)
GAINS = {"rx": 15.0, "tx": 12.0}
OFF_DB = -30.0

COLUMNS = "time v(dir) v(ant) v(trx) v(rxb) v(txb)"


# SYNTHETIC RECORDS

def edge(settle=12e-9, burst=0.0, incoming=0.5e-9, outgoing=0.0):
    """The DIR edge: 1 dB settle time, burst amplitude (V), base ramp delays."""
    return {"settle": settle, "burst": burst, "incoming": incoming, "outgoing": outgoing}


def timepoints(stop, seed):
    steps = np.random.default_rng(seed).uniform(0.4e-12, 1.0e-12, int(stop / 0.4e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def ramp(time, start, length):
    return np.clip((time - start) / length, 0.0, 1.0)


def settle_tau(settle, gain_db):
    on, off = 10 ** (gain_db / 20), 10 ** (OFF_DB / 20)
    return settle / math.log((on - off) / (on * (1 - ONE_DB)))


def make_record(start_mode, edge_spec=None, stop=FIRST + HOLD, gains=GAINS, after_gains=None, dead=None,
                spur=0.0, spur_from=0.0, seed=1, name="synthetic"):
    """A function record with known gains, settling, burst, bias overlap and spur.

    after_gains: the gains that the incoming mode reaches after the edge (default gains).
    dead: "always" keeps transmit off throughout."""
    spec = edge_spec or edge()
    after_gains = after_gains or gains
    time = timepoints(stop, seed)
    other = "tx" if start_mode == "rx" else "rx"

    dir_up = ramp(time, FIRST - RAMP / 2, RAMP)
    dir_level = VDD * (dir_up if start_mode == "rx" else 1 - dir_up)

    envelope = {}
    base = {}
    after = time >= FIRST
    elapsed = time[after] - FIRST
    for mode in ("rx", "tx"):
        off = 10 ** (OFF_DB / 20)
        level = np.full(time.size, 10 ** (gains[mode] / 20) if mode == start_mode else off)
        bias = np.full(time.size, BASE_ON if mode == start_mode else 0.0)
        if mode == "tx" and dead == "always":
            level[:] = off
        elif mode == other:
            on = 10 ** (after_gains[mode] / 20)
            level[after] = on - (on - off) * np.exp(-elapsed / settle_tau(spec["settle"], after_gains[mode]))
        else:
            level[after] = off + (level[after][0] - off) * np.exp(-elapsed / OFF_TAU)
        if mode == other:
            bias[after] = BASE_ON * ramp(time[after], FIRST + spec["incoming"], BASE_RAMP)
        else:
            bias[after] = BASE_ON * (1 - ramp(time[after], FIRST + spec["outgoing"], BASE_RAMP))
        envelope[mode] = level
        base[mode] = bias + 0.002 * np.sin(2 * np.pi * DRIVE.f_ant * time)

    phase_ant = 2 * np.pi * DRIVE.f_ant * time
    phase_trx = 2 * np.pi * DRIVE.f_trx * time
    ant = E_ANT / 2 * np.cos(phase_ant) + E_TRX / 2 * envelope["tx"] * np.cos(phase_trx + 0.7)
    trx = E_TRX / 2 * np.cos(phase_trx) + E_ANT / 2 * envelope["rx"] * np.cos(phase_ant + 1.9)
    trx += spur * np.sin(2 * np.pi * 23.7e9 * time) * (time >= spur_from)

    if spec["burst"]:
        gate = ramp(time, FIRST + 2e-9, 0.2e-9) - ramp(time, FIRST + 4e-9, 0.2e-9)
        ant += spec["burst"] * gate * np.sin(2 * np.pi * 10e9 * time)

    return Record(name, time, dir_level, ant, trx, base["rx"], base["tx"])


def pair(a_edge=None, b_edge=None, **options):
    return [(make_record("rx", a_edge, name="function_a.txt", seed=1, **options), "rx"),
            (make_record("tx", b_edge, name="function_b.txt", seed=2, **options), "tx")]


def figures_of(records):
    return settle.analyse(records, DRIVE, TEMP, VDD)


def write_record(path, record):
    data = np.column_stack([record.time, record.dir, record.ant, record.trx, record.rxb, record.txb])
    np.savetxt(path, data, fmt="%.8e", header=COLUMNS, comments="")


@pytest.fixture(scope="module")
def clean():
    return figures_of(pair())


# GAIN

def test_known_gains(clean):
    assert clean["rx_gain_db"] == pytest.approx(15.0, abs=0.05)
    assert clean["tx_gain_db"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("lower", ["first", "after_edge"])
def test_gain_is_the_worse_state_either_order(lower):
    # receive is first in record A and after the edge in record B
    low = {"rx": 14.7, "tx": 11.6}
    a_options = {"gains": low} if lower == "first" else {"after_gains": low}
    b_options = {"after_gains": low} if lower == "first" else {"gains": low}
    records = [(make_record("rx", name="function_a.txt", seed=1, **a_options), "rx"),
               (make_record("tx", name="function_b.txt", seed=2, **b_options), "tx")]
    figures = figures_of(records)
    assert figures["rx_gain_db"] == pytest.approx(14.7, abs=0.05)
    assert figures["tx_gain_db"] == pytest.approx(11.6, abs=0.05)


# SETTLING

def test_twelve_ns_settle(clean):
    assert clean["settle_ns"] == pytest.approx(12.0, abs=1.0)
    assert clean["settle_rx_ns"] == pytest.approx(12.0, abs=1.0)
    assert clean["settle_tx_ns"] == pytest.approx(12.0, abs=1.0)


@pytest.mark.parametrize("a_edge, b_edge", [(edge(18e-9), edge(12e-9)), (edge(12e-9), edge(18e-9))])
def test_worse_settle_either_order(a_edge, b_edge):
    figures = figures_of(pair(a_edge, b_edge))
    assert figures["settle_ns"] == pytest.approx(18.0, abs=1.0)


def test_settle_kept_with_its_edge():
    # record A's edge turns transmit on, record B's receive
    figures = figures_of(pair(edge(18e-9), edge(12e-9)))
    assert figures["settle_tx_ns"] == pytest.approx(18.0, abs=1.0)
    assert figures["settle_rx_ns"] == pytest.approx(12.0, abs=1.0)


def test_settle_band_known_answer():
    # 12 ns to 1 dB is 2.18 time constants of the approach from -30 dB, and
    # 3 dB is reached after 1.20 of them.
    record = make_record("rx", name="function_a.txt")
    after = settle.split_states(record, "rx", VDD, DRIVE)[1]
    tau = settle_tau(12e-9, GAINS["tx"])
    three = settle.settle_time(after.start, after, DRIVE.period, band_db=3.0)
    assert three == pytest.approx(tau * math.log((1 - 10 ** (OFF_DB / 20)) / (1 - 10 ** (-3 / 20))), abs=1e-9)
    assert settle.settle_time(after.start, after, DRIVE.period) == pytest.approx(12e-9, abs=1e-9)


def window_envelope(settle_s, gain_db, ends):
    """Gain in dB of the mean amplitude over the four windows that end at each of ends."""
    on, off = 10 ** (gain_db / 20), 10 ** (OFF_DB / 20)
    tau = settle_tau(settle_s, gain_db)
    period = DRIVE.period
    time = np.linspace(0, period, 2001)
    means = []
    for end in ends:
        windows = [end - period - k * settle.WINDOW_STEP_S for k in range(settle.FINAL_WINDOWS)]
        means.append(np.mean([np.mean(on - (on - off) * np.exp(-(start + time) / tau)) for start in windows]))
    return 20 * np.log10(means)


@pytest.mark.parametrize("settle_s", [12e-9, 24e-9])
def test_drift_known_answer(settle_s):
    # The record is cut 30 ns after the edge against its own 48 ns, with a slow
    # approach of known time constant.
    record = make_record("rx", edge(settle_s), name="function_a.txt")
    after = settle.split_states(record, "rx", VDD, DRIVE)[1]
    cut, whole = window_envelope(settle_s, GAINS["tx"], [30e-9, HOLD])
    assert settle.drift_db(after, 30e-9, DRIVE.period) == pytest.approx(cut - whole, abs=0.01)
    assert abs(cut - whole) > 0.02


def test_drift_of_a_short_cut_fails():
    record = make_record("rx", name="function_a.txt")
    after = settle.split_states(record, "rx", VDD, DRIVE)[1]
    with pytest.raises(MeasurementError, match="fewer than"):
        settle.drift_db(after, 6e-9, DRIVE.period)


# VALIDITY

def test_oscillation_shows_as_spur(clean):
    # A steady 23.7 GHz line leaks into the 24 GHz window and reads as settled,
    # so spur_dbc is the figure that shows it. Against the 6 mV TRX tone in
    # transmit, 0.6 mV is -20 dBc.
    figures = figures_of(pair(spur=0.1 * E_TRX / 2))
    assert figures["spur_dbc"] == pytest.approx(-20.0, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(12.0, abs=1.0)
    assert clean["spur_dbc"] < -60


def test_oscillation_after_an_edge():
    # It starts at record B's edge, 30 dB under 28 mV of receive output.
    # Here, at -20 dBc, its leak into the 24 GHz windows also fails the steady rule.
    output = E_ANT / 2 * 10 ** (GAINS["rx"] / 20)
    records = pair()
    records[1] = (make_record("tx", name="function_b.txt", seed=2, spur=10 ** (-30 / 20) * output,
                              spur_from=FIRST), "tx")
    assert figures_of(records)["spur_dbc"] == pytest.approx(-30.0, abs=0.5)

    records[1] = (make_record("tx", name="function_b.txt", seed=2, spur=0.1 * output, spur_from=FIRST), "tx")
    with pytest.raises(MeasurementError, match="not steady"):
        figures_of(records)


@pytest.mark.parametrize("record", [0, 1])
def test_gain_after_an_edge_that_disagrees_fails(record):
    # the incoming mode comes up, but 0.8 dB short of the same mode held from the start
    records = pair()
    mode = records[record][1]
    short = {"rx": GAINS["rx"], "tx": GAINS["tx"]}
    incoming = "tx" if mode == "rx" else "rx"
    short[incoming] -= 0.8
    records[record] = (make_record(mode, name=records[record][0].name, seed=record + 1, after_gains=short), mode)
    with pytest.raises(MeasurementError, match="does not agree"):
        figures_of(records)


def test_dead_path_fails():
    with pytest.raises(MeasurementError, match="does not turn tx on"):
        figures_of(pair(dead="always"))


def test_truncated_record_fails():
    records = pair()
    records[1] = (make_record("tx", name="function_b.txt", stop=FIRST + 20e-9), "tx")
    with pytest.raises(MeasurementError, match="truncated"):
        figures_of(records)


def test_short_first_state_fails():
    record = make_record("rx", name="function_a.txt")
    late = record.time >= 10e-9
    shifted = Record(record.name, record.time[late] - 10e-9, *(getattr(record, field)[late]
                                                               for field in ("dir", "ant", "trx", "rxb", "txb")))
    with pytest.raises(MeasurementError, match="truncated"):
        figures_of([(shifted, "rx"), pair()[1]])


def test_swapped_records_fail():
    records = pair()
    swapped = [(records[1][0], "rx"), (records[0][0], "tx")]
    with pytest.raises(MeasurementError, match="DIR must start low"):
        figures_of(swapped)


def test_two_records_of_one_mode_fail():
    records = pair()
    with pytest.raises(MeasurementError, match="one record of each"):
        figures_of([records[0], records[0]])


def test_inverted_dir_fails():
    record = make_record("rx", name="function_a.txt")
    record.dir = VDD - record.dir
    with pytest.raises(MeasurementError, match="DIR must start low"):
        figures_of([(record, "rx"), pair()[1]])


def test_unsteady_state_fails():
    records = pair()
    record = records[0][0]
    late = record.time > FIRST + HOLD - 2e-9
    record.ant[late] *= 1.2
    with pytest.raises(MeasurementError, match="not steady"):
        figures_of(records)


# BURST

def test_burst_known_answer(clean):
    # 0.4 V at 10 GHz against about 33 mV of tones before record A's edge
    figures = figures_of(pair(edge(burst=0.4)))
    before = E_ANT / 2 * 10 ** (GAINS["rx"] / 20) + E_TRX / 2
    expected = 20 * math.log10(0.4 / before)
    assert figures["burst_db"] == pytest.approx(expected, abs=1.0)
    assert figures["burst_tx_db"] == pytest.approx(expected, abs=1.0)
    assert figures["burst_rx_db"] < 1.0
    assert abs(clean["burst_db"]) < 1.0


@pytest.mark.parametrize("a_edge, b_edge", [(edge(burst=0.1), edge(burst=0.4)), (edge(burst=0.4), edge(burst=0.1))])
def test_worse_burst_either_order(a_edge, b_edge):
    figures = figures_of(pair(a_edge, b_edge))
    assert figures["burst_db"] > 20 * math.log10(0.4 / 0.04)


# BIAS OVERLAP

def overlap_expected(incoming, outgoing):
    floor = 8.617333262e-5 * (TEMP + 273.15) * math.log(100) / BASE_ON
    return max(0.0, outgoing + floor * BASE_RAMP - incoming - (1 - floor) * BASE_RAMP) * 1e9


def test_overlap_known_answer(clean):
    figures = figures_of(pair(edge(incoming=0.5e-9, outgoing=2.2e-9)))
    expected = overlap_expected(0.5e-9, 2.2e-9)
    assert expected == pytest.approx(0.98, abs=0.01)
    assert figures["overlap_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["overlap_tx_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["overlap_rx_ns"] == 0.0
    assert clean["overlap_ns"] == 0.0


@pytest.mark.parametrize("a_edge, b_edge", [(edge(outgoing=1.5e-9), edge(outgoing=3.0e-9)),
                                            (edge(outgoing=3.0e-9), edge(outgoing=1.5e-9))])
def test_worse_overlap_either_order(a_edge, b_edge):
    figures = figures_of(pair(a_edge, b_edge))
    assert figures["overlap_ns"] == pytest.approx(overlap_expected(0.5e-9, 3.0e-9), abs=0.02)


def test_base_that_does_not_switch_fails():
    # a base column that probes a node of steady bias
    records = pair()
    records[1][0].txb[:] = BASE_ON
    with pytest.raises(MeasurementError, match="txb .* does not switch"):
        figures_of(records)


def test_overlap_follows_temperature():
    records = pair(edge(incoming=0.5e-9, outgoing=2.2e-9))
    hot = settle.analyse(records, DRIVE, 85.0, VDD)
    floor = 8.617333262e-5 * (85 + 273.15) * math.log(100) / BASE_ON
    assert hot["overlap_ns"] == pytest.approx((2.2e-9 + floor * 1e-9 - 0.5e-9 - (1 - floor) * 1e-9) * 1e9, abs=0.02)


# FILES AND COMMAND LINE

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("function")
    for record, _ in pair():
        write_record(folder / record.name, record)
    return folder


def test_command_line(run_folder):
    result = run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, "--vdd", VDD, "--temp", TEMP, run_folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["rx_gain_db"] == pytest.approx(15.0, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(12.0, abs=1.0)
    assert set(figures) >= {"rx_gain_db", "tx_gain_db", "settle_ns", "burst_db", "spur_dbc", "overlap_ns"}


def test_command_line_tail(run_folder):
    # Both edges settle to 1 dB in 12 ns, so each reaches 3 dB after 1.20 time
    # constants, and a cut 30 ns after the edge reads its known drift.
    result = run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, "--vdd", VDD, "--temp", TEMP,
                        "--tail", 3.0, 30e-9, run_folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    off = 10 ** (OFF_DB / 20)
    for mode in ("rx", "tx"):
        tau = settle_tau(12e-9, GAINS[mode])
        assert figures[f"tail_{mode}_ns"] == pytest.approx(tau * math.log((1 - off) / (1 - 10 ** (-3 / 20))) * 1e9,
                                                           abs=1.0)
        cut, whole = window_envelope(12e-9, GAINS[mode], [30e-9, HOLD])
        assert figures[f"drift_{mode}_db"] == pytest.approx(cut - whole, abs=0.01)
    plain = parse_figures(run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, "--vdd", VDD,
                                     "--temp", TEMP, run_folder).stdout)
    assert "tail_rx_ns" not in plain


def test_factor_of_two_in_emf_is_seen(run_folder):
    result = run_module("giadu.settle", "--e-ant", 2 * E_ANT, "--e-trx", E_TRX, "--vdd", VDD, "--temp", TEMP, run_folder)
    assert parse_figures(result.stdout)["rx_gain_db"] == pytest.approx(15.0 - 20 * math.log10(2), abs=0.05)


def test_missing_file_fails(run_folder, tmp_path):
    (tmp_path / "function_a.txt").write_text((run_folder / "function_a.txt").read_text())
    assert_failed(run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, "--temp", TEMP, tmp_path))


def test_missing_temperature_fails(run_folder):
    assert_failed(run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, run_folder,
                             env={"PATH": "/usr/bin:/bin"}))


@pytest.mark.parametrize("damage", ["number", "cut", "header"])
def test_garbled_file_fails(run_folder, tmp_path, damage):
    lines = (run_folder / "function_a.txt").read_text().splitlines()
    if damage == "number":
        lines[5000] = lines[5000].replace("e", "x", 1)
    elif damage == "cut":
        lines = lines[:-1000] + [lines[-1000][:30]]
    else:
        lines = lines[1:]
    (tmp_path / "function_a.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "function_b.txt").write_text((run_folder / "function_b.txt").read_text())
    assert_failed(run_module("giadu.settle", "--e-ant", E_ANT, "--e-trx", E_TRX, "--temp", TEMP, tmp_path))


def test_coarse_record_fails():
    record = make_record("rx", name="function_a.txt")
    keep = np.arange(record.time.size) % 8 == 0
    keep[-1] = True
    coarse = Record(record.name, *(getattr(record, field)[keep] for field in ("time", "dir", "ant", "trx", "rxb", "txb")))
    with pytest.raises(MeasurementError, match="too coarse"):
        figures_of([(coarse, "rx"), pair()[1]])


# OFF TRANSMIT BASE IN RECEIVE

def test_off_base_known_range(clean):
    assert clean["txb_rx_least_v"] == pytest.approx(-0.002, abs=1e-4)
    assert clean["txb_rx_peak_v"] == pytest.approx(0.002, abs=1e-4)


def lift_final_receive(record, stop, amount):
    """Add amount to txb over the last 6 ns of the receive state that ends at stop."""
    span = (record.time >= stop - 6e-9) & (record.time < stop - 0.5e-9)
    record.txb[span] += amount


@pytest.mark.parametrize("lifted", [0, 1])
def test_off_base_worse_record_either_order(lifted):
    records = pair()
    stops = [FIRST, FIRST + HOLD]                 # receive is first in record A and last in record B
    lift_final_receive(records[lifted][0], stops[lifted], 0.3)
    lift_final_receive(records[1 - lifted][0], stops[1 - lifted], -0.1)
    figures = figures_of(records)
    assert figures["txb_rx_peak_v"] == pytest.approx(0.302, abs=1e-3)
    assert figures["txb_rx_least_v"] == pytest.approx(-0.102, abs=1e-3)
