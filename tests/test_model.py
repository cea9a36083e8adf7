import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest
import skrf
from scipy.constants import Boltzmann

from conftest import ROOT, run_ngspice
from giadu import model
from giadu.compress import compression_point
from giadu.wrdata import MeasurementError

FREQUENCY = np.linspace(1e9, 60e9, 237)

# A plausible receive and transmit fit, unequal everywhere so that a swapped
# port, mode or sign shows
KNOWN = {
    "g_ant_rx": 18e-3, "c_ant_rx": 120e-15, "gamma_ant_rx": 2.5e9,
    "g_trx_rx": 25e-3, "c_trx_rx": 80e-15, "gamma_trx_rx": 4.0e9,
    "g_ant_tx": 30e-3, "c_ant_tx": 60e-15, "gamma_ant_tx": 1.5e9,
    "g_trx_tx": 15e-3, "c_trx_tx": 150e-15, "gamma_trx_tx": 3.0e9,
    "gm_rx": 0.35, "f0_rx": 23.0e9, "q_rx": 2.5, "phi_rx": 2.5,
    "gm_tx": 0.22, "f0_tx": 25.5e9, "q_tx": 1.6, "phi_tx": -0.7,
    "gr_rx": 2e-4, "cr_rx": 3e-15, "gr_tx": -1e-4, "cr_tx": 5e-15,
}


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def network(params, mode, swap=False):
    y = model.model_y(params, mode, FREQUENCY)
    if swap:
        y = y[:, ::-1, ::-1]
    s = np.array([model.y_to_s(matrix) for matrix in y])
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)


# RESPONSES

def test_band_pass_is_unity_at_centre_and_3db_at_the_edges():
    f0, q = 24e9, 4.0
    assert model.band_pass(f0, f0, q) == pytest.approx(1)
    # Edges of a second-order band-pass at f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)
    root = math.sqrt(1 + 1 / (4 * q * q))
    for edge in (f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))):
        assert abs(model.band_pass(edge, f0, q)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_describing_gain_is_not_tanh_over_x():
    # x - x^3/3 gives a fundamental gain of 1 - a^2/4 for small a, where tanh(a)/a is 1 - a^2/3
    amplitude = 0.1
    assert model.describing_gain(amplitude) == pytest.approx(1 - amplitude ** 2 / 4, abs=2e-5)
    assert model.describing_gain(1e-9) == 1.0
    assert model.describing_gain(10) == pytest.approx(4 / (math.pi * 10), rel=0.02)


@pytest.mark.parametrize("angle", [-2.9, -0.4, 0.0, 1.2, 3.0])
def test_phase_for_gives_the_rotation_its_angle(angle):
    f0 = 22e9
    phi = model.phase_for(angle, 24e9, f0)
    assert np.angle(model.rotation(24e9, f0, phi)) == pytest.approx(angle, abs=1e-12)
    assert model.rotation(f0, f0, phi) == pytest.approx(np.exp(-1j * phi))


def test_y_to_s_of_a_series_resistor():
    # 50 ohm in series between the ports: S11 = 1/3, S21 = 2/3
    y = np.array([[1, -1], [-1, 1]]) / 50
    s = model.y_to_s(y)
    assert s[0, 0] == pytest.approx(1 / 3)
    assert s[1, 0] == pytest.approx(2 / 3)


# FITS

def test_admittance_fit_gives_back_g_c_and_l():
    known = model.Admittance(0.012, 95e-15, 3.3e9)
    fitted = model.fit_admittance(FREQUENCY, known(FREQUENCY))
    assert fitted.g == pytest.approx(known.g, rel=1e-6)
    assert fitted.c == pytest.approx(known.c, rel=1e-4)
    assert fitted.gamma == pytest.approx(known.gamma, rel=1e-4)


def test_admittance_fit_of_a_resistive_pad():
    fitted = model.fit_admittance(FREQUENCY, np.full(FREQUENCY.size, 1 / 75 + 0j), c_min=0)
    assert fitted.g == pytest.approx(1 / 75)
    assert fitted.c == pytest.approx(0, abs=1e-18)
    assert fitted.gamma == pytest.approx(0, abs=1e3)


def test_admittance_fit_keeps_the_least_capacitance():
    # The floor is met by a resonating inductor, so 24 GHz stays exact
    fitted = model.fit_admittance(FREQUENCY, np.full(FREQUENCY.size, 1 / 75 + 0j))
    assert fitted.c == pytest.approx(model.PORT_C_MIN, rel=1e-9)
    assert fitted(24e9) == pytest.approx(1 / 75 + 0j, abs=1e-12)


def test_admittance_fit_never_goes_negative():
    # A negative capacitance would make the model unstable in transient
    y = 0.02 - 1j * 2 * np.pi * FREQUENCY * 50e-15
    fitted = model.fit_admittance(FREQUENCY, y)
    assert fitted.c >= 0 and fitted.gamma >= 0


@pytest.mark.parametrize("inductive", [False, True])
def test_admittance_fit_is_exact_at_24_ghz(inductive):
    # A series R-C (or R-L) branch has no parallel G, C, L form, but its
    # admittance at 24 GHz must come back exactly.
    w = 2 * np.pi * FREQUENCY
    y = 1 / (40 + 1j * (w * 0.3e-9 if inductive else -1 / (w * 120e-15)))
    fitted = model.fit_admittance(FREQUENCY, y)
    at = np.isclose(FREQUENCY, 24e9)
    assert fitted(24e9) == pytest.approx(complex(y[at][0]), rel=1e-9)
    assert fitted.c >= 0 and fitted.gamma >= 0


def test_admittance_fit_with_negative_conductance_fails():
    with pytest.raises(MeasurementError, match="negative"):
        model.fit_admittance(FREQUENCY, np.full(FREQUENCY.size, -1 / 75 + 1e-3j))


@pytest.mark.parametrize("gain, f0, q", [(-0.3, 23e9, 2.5), (0.15, 26e9, 1.2)])
def test_band_pass_fit_gives_back_centre_q_and_gain(gain, f0, q):
    fitted = model.fit_band_pass(FREQUENCY, gain * model.band_pass(FREQUENCY, f0, q))
    assert fitted.gain == pytest.approx(gain, rel=1e-4)
    assert fitted.f0 == pytest.approx(f0, rel=1e-4)
    assert fitted.q == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("mode", model.MODES)
def test_mode_fit_gives_back_a_known_model(mode):
    fitted = model.fit_mode(network(KNOWN, mode), mode)
    for name in ("g_ant", "c_ant", "gamma_ant", "g_trx", "c_trx", "gamma_trx", "gm", "f0", "q", "phi", "gr", "cr"):
        key = f"{name}_{mode}"
        assert fitted[key] == pytest.approx(KNOWN[key], rel=1e-3, abs=1e-18), key


@pytest.mark.parametrize("mode", model.MODES)
def test_swapped_ports_are_caught(mode):
    with pytest.raises(MeasurementError, match="ports swapped"):
        model.fit_mode(network(KNOWN, mode, swap=True), mode)


def test_mode_fit_matches_the_forward_gain_at_24_ghz():
    # A response that a band-pass can't follow exactly is still matched at 24 GHz
    params = dict(KNOWN)
    y = model.model_y(params, "rx", FREQUENCY)
    y[:, 1, 0] *= 1 + 0.3 * (FREQUENCY / 24e9 - 1)
    s = np.array([model.y_to_s(matrix) for matrix in y])
    net = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)
    fitted = model.fit_mode(net, "rx")
    hit = int(np.argmin(abs(FREQUENCY - 24e9)))
    assert model.forward_gain(fitted, "rx") == pytest.approx(abs(s[hit, 1, 0]), rel=1e-6)


def test_noise_current_gives_back_the_noise_figure():
    # F = 2: the added noise equals the 50 ohm source's own
    source = math.sqrt(4 * Boltzmann * 290 * 50)
    assert model.input_noise_current(source) == pytest.approx(4 * Boltzmann * 290 / 50)
    assert model.input_noise_current(source * 2) == pytest.approx(4 * 4 * Boltzmann * 290 / 50)


def test_limit_fit_gives_the_target_p1db():
    params = dict(KNOWN)
    levels = [-40, -20, -15, -10, -5]
    for target in (2.0, 6.0):
        limit = model.fit_limit(params, levels, target)
        output = model.model_output_dbm(params, levels, limit)
        assert compression_point(levels, output).output_dbm == pytest.approx(target, abs=1e-4)
    assert model.fit_limit(params, levels, 6.0) > model.fit_limit(params, levels, 2.0)


def test_limit_fit_fails_out_of_reach():
    with pytest.raises(MeasurementError, match="no tanh limit"):
        model.fit_limit(dict(KNOWN), [-40, -20, -15, -10, -5], 80.0)


@pytest.mark.parametrize("order", [(0, 13, 31), (31, 0, 13)])
def test_supply_fit_gives_back_its_law(order):
    i0, k, a = 4e-3, 45.0, 0.04
    reference = {0: 190e-6, 13: 191e-6, 31: 192e-6}
    readings = {code: i0 + k * reference[code] / (1 + a * code) for code in order}
    fitted = model.fit_supply(readings, reference)
    assert fitted == pytest.approx((i0, k, a), rel=1e-6)


def test_supply_fit_fails_when_current_rises_with_code():
    reference = {0: 190e-6, 13: 190e-6, 31: 190e-6}
    with pytest.raises(MeasurementError):
        model.fit_supply({0: 10e-3, 13: 12e-3, 31: 13e-3}, reference)


def test_supply_fit_needs_three_codes():
    with pytest.raises(MeasurementError, match="three codes"):
        model.fit_supply({0: 10e-3, 13: 9e-3}, {0: 190e-6, 13: 190e-6})


@pytest.mark.parametrize("before, after", [(10e-3, 14e-3), (14e-3, 10e-3)])
def test_lag_of_a_first_order_step(before, after):
    tau, edge = 3e-9, 1e-9
    time = np.arange(0, 61e-9, 0.1e-9)
    values = np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))
    assert model.lag_time(time, values, edge) == pytest.approx(tau, rel=0.01)


def test_lag_counts_a_dip_before_the_rise():
    # Break before make: the supply falls before the incoming path turns on
    edge = 1e-9
    time = np.arange(0, 61e-9, 0.1e-9)
    values = np.interp(time, [0, edge, 2e-9, 6e-9, 11e-9, 61e-9], [12.8e-3, 12.8e-3, 3e-3, 3e-3, 18.8e-3, 18.8e-3])
    level = 12.8e-3 + (1 - math.exp(-1)) * 6e-3
    crossing = 6e-9 + (level - 3e-3) / (15.8e-3 / 5e-9)
    assert model.lag_time(time, values, edge) == pytest.approx(crossing - edge, rel=1e-3)


def test_lag_fails_unsettled():
    time = np.arange(0, 61e-9, 0.1e-9)
    values = 10e-3 + 4e-3 * (1 - np.exp(-np.maximum(time - 1e-9, 0) / 30e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        model.lag_time(time, values, 1e-9)


def test_lag_fails_without_a_step():
    time = np.arange(0, 61e-9, 0.1e-9)
    with pytest.raises(MeasurementError, match="too small"):
        model.lag_time(time, np.full(time.size, 10e-3), 1e-9)


def test_lag_fails_on_a_short_record():
    time = np.arange(0, 8e-9, 0.1e-9)
    with pytest.raises(MeasurementError, match="too short"):
        model.lag_time(time, np.where(time < 1e-9, 10e-3, 14e-3), 1e-9)


# READINGS

LINES = ["giadu_op rx 0 1.35e-02 9.3e-01", "some other output", "giadu_op rx 13 1.28e-02 9.31e-01",
         "giadu_op rx 31 1.2e-02 9.32e-01", "giadu_op tx 13 1.9e-02 9.3e-01"]


def test_current_readings():
    found = model.parse_currents(LINES)
    assert found[("rx", 13)] == (1.28e-2, 0.931)
    assert found[("tx", 13)] == (1.9e-2, 0.93)


@pytest.mark.parametrize("lines, message", [
    (LINES[:-1], "no current reading for tx code 13"),
    (LINES + [LINES[0]], "two readings"),
    (LINES[:-1] + ["giadu_op tx 13 1.9e-02"], "garbled"),
    (LINES[:-1] + ["giadu_op tx 13 1.9x-02 9.3e-01"], "garbled"),
    (LINES[:-1] + ["giadu_op tx 13 -1.9e-02 9.3e-01"], "not a positive"),
])
def test_bad_current_readings_fail(lines, message):
    with pytest.raises(MeasurementError, match=message):
        model.parse_currents(lines)


def test_params_round_trip(tmp_path):
    path = model.write_params(tmp_path / "params.inc", KNOWN)
    assert model.read_params(path) == pytest.approx(KNOWN, rel=1e-9)
    (tmp_path / "empty.inc").write_text(".model giadu_fit giadu\n")
    with pytest.raises(MeasurementError):
        model.read_params(tmp_path / "empty.inc")


# BENCH

def test_report_errors_are_magnitudes_in_both_orders():
    bench = load_bench()
    low = {"rx_gain_db": 20.0, "tx_gain_db": 15.0, "rx_s11_db": -9.0, "rx_s22_db": -10.0, "tx_s11_db": -6.0,
           "tx_s22_db": -11.0, "nf_db": 3.0, "op1db_dbm": 4.0, "rx_current_ma": 12.0, "lag_ns": 3.0}
    high = {"rx_gain_db": 20.5, "tx_gain_db": 15.2, "rx_s11_db": -8.0, "rx_s22_db": -9.7, "tx_s11_db": -5.0,
            "tx_s22_db": -10.0, "nf_db": 3.3, "op1db_dbm": 4.4, "rx_current_ma": 12.6, "lag_ns": 3.5}
    for fitted, transistors in ((low, high), (high, low)):
        figures = dict(line.split(" = ") for line in bench.report(fitted, transistors).splitlines())
        assert float(figures["rx_gain_error_db"]) == pytest.approx(0.5)
        assert float(figures["op1db_error_dbm"]) == pytest.approx(0.4)
        assert float(figures["rx_s11_error_db"]) == pytest.approx(1.0)
        assert float(figures["rx_s22_error_db"]) == pytest.approx(0.3)
        assert float(figures["rx_gain_db"]) == fitted["rx_gain_db"]
        assert float(figures["transistor_rx_gain_db"]) == transistors["rx_gain_db"]


def test_missing_and_garbled_sweeps_fail(tmp_path):
    bench = load_bench()
    currents = model.parse_currents(LINES)
    with pytest.raises(MeasurementError, match="cannot read"):
        bench.reduce(tmp_path, "model", currents)
    for port in model.PORT_NAMES:
        (tmp_path / f"model_rx_sp_{port}.txt").write_text("frequency v(ant) v(ant)\n1.0e+09 0.5 x\n")
    with pytest.raises(MeasurementError):
        bench.reduce(tmp_path, "model", currents)


def write_sweeps(folder, prefix, params):
    """Sweep files as the bench's wrdata writes them, for the model's own Y in each mode."""
    for mode in model.MODES:
        y = model.model_y(params, mode, FREQUENCY)
        for k, port in enumerate(model.PORT_NAMES):
            emf = np.zeros(2)
            emf[k] = 1
            rows = []
            for f, matrix in zip(FREQUENCY, y):
                voltage = np.linalg.solve(matrix + np.eye(2) / 50, emf / 50)
                source = -(emf - voltage) / 50
                values = [voltage[0], source[0], voltage[1], source[1]]
                rows.append(" ".join([f"{f:.10e}"] + [f"{v.real:.10e} {v.imag:.10e}" for v in values]))
            header = "frequency v(ant) v(ant) i(vpant) i(vpant) v(trx) v(trx) i(vptrx) i(vptrx)"
            (folder / f"{prefix}_{mode}_sp_{port}.txt").write_text("\n".join([header] + rows) + "\n")


def test_bench_reduces_its_sweeps(tmp_path):
    bench = load_bench()
    write_sweeps(tmp_path, "model", KNOWN)
    currents = model.parse_currents(LINES)
    with pytest.raises(MeasurementError, match="noise.txt: cannot read"):
        bench.reduce(tmp_path, "model", currents)
    for mode in model.MODES:
        network = bench.reduce_sweeps([bench.read_sweep(tmp_path / f"model_{mode}_sp_{port}.txt")
                                       for port in model.PORT_NAMES])
        assert bench.db(bench.at_frequency(network)[model.FORWARD[mode]]) == pytest.approx(
            20 * math.log10(model.forward_gain(KNOWN, mode)), abs=1e-6)


def test_garbled_noise_and_missing_levels_fail(tmp_path):
    bench = load_bench()
    write_sweeps(tmp_path, "model", KNOWN)
    currents = model.parse_currents(LINES)
    (tmp_path / "model_noise.txt").write_text("frequency inoise_spectrum onoise_spectrum\n2.4e+10 1.0e-09\n")
    with pytest.raises(MeasurementError, match="fields"):
        bench.reduce(tmp_path, "model", currents)
    (tmp_path / "model_noise.txt").write_text(
        "frequency inoise_spectrum onoise_spectrum\n2.4000000000e+10 1.0000000000e-09 5.0000000000e-09\n")
    with pytest.raises(MeasurementError, match="p1db_1.txt: cannot read"):
        bench.reduce(tmp_path, "model", currents)


def test_missing_model_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="make model"):
        bench.run_bench(tmp_path, tmp_path / "h", tmp_path / "n", 1.2, osdi=tmp_path / "none.osdi")


# COMPILED MODEL

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    program = shutil.which("openvaf")
    if program is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("osdi") / "giadu.osdi"
    result = subprocess.run([program, str(ROOT / "model" / "giadu.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


def test_compiled_model_matches_its_equations(osdi, tmp_path):
    params = dict(KNOWN, in2_rx=3e-23, in2_tx=1e-23, vlim_rx=0.4, vlim_tx=0.3, tau_dir=2e-9,
                  i0_rx=4e-3, k_rx=45.0, i0_tx=6e-3, k_tx=60.0, a_code=0.04, is_ref=1e-12, vn_ref=0.05)
    model.write_params(tmp_path / "params.inc", params)
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join([
        "* compiled model against its equations",
        ".include params.inc",
        "Vvdd vdd 0 1.2",
        "Iref vdd iref 190u",
        "Vdir dir 0 0",
        "Vt4 t4 0 0", "Vt3 t3 0 1.2", "Vt2 t2 0 1.2", "Vt1 t1 0 0", "Vt0 t0 0 1.2",
        "Vpant srcant 0 dc 0 ac 1",
        "Rpant srcant ant 50 noisy=0",
        "Rptrx trx 0 50 noisy=0",
        "Ndut ant trx dir t4 t3 t2 t1 t0 iref vdd 0 giadu_fit",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let isup = -i(vvdd)",
        "let viref = v(iref)",
        "echo giadu_op rx 13 $&isup $&viref",
        "ac lin 1 24e9 24e9",
        "wrdata ac.txt v(ant) v(trx)",
        "noise v(trx) vpant lin 1 24e9 24e9",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        ".endc",
        ".end"]) + "\n")
    log = run_ngspice(deck, tmp_path)

    supply, pin = model.parse_currents(log.splitlines(), [("rx", 13)])[("rx", 13)]
    iref = 1e-12 * math.expm1(pin / 0.05)
    assert iref == pytest.approx(190e-6, rel=1e-3)
    assert supply == pytest.approx(4e-3 + 45.0 * iref / (1 + 0.04 * 13) + 190e-6, rel=1e-4)

    data = np.loadtxt(tmp_path / "ac.txt", skiprows=1)
    v_ant, v_trx = data[1] + 1j * data[2], data[3] + 1j * data[4]
    y = model.model_y(params, "rx", 24e9)[0]
    expected = np.linalg.solve(y + np.eye(2) / 50, [1 / 50, 0])
    assert v_ant == pytest.approx(expected[0], rel=1e-3)
    assert v_trx == pytest.approx(expected[1], rel=1e-3)

    noise = np.loadtxt(tmp_path / "noise.txt", skiprows=1)
    assert noise[1] == pytest.approx(math.sqrt(3e-23) * 50, rel=1e-3)


def test_compiled_model_compresses_and_lags_as_fitted(osdi, tmp_path):
    bench = load_bench()
    params = dict(KNOWN, in2_rx=3e-23, in2_tx=1e-23, vlim_rx=0.4, tau_dir=4e-9,
                  i0_rx=4e-3, k_rx=45.0, i0_tx=6e-3, k_tx=60.0, a_code=0.04, is_ref=1e-12, vn_ref=0.05)
    levels = list(bench.LEVELS_DBM)
    params["vlim_tx"] = model.fit_limit(params, levels, 5.0)
    model.write_params(tmp_path / bench.PARAMS_FILE, params, bench.MODEL_NAME)
    deck = bench.model_deck(tmp_path, 1.2, osdi)
    with bench.Ngspice(deck) as spice:
        spice.run("save v(ant) v(trx) v(src) v(dir) v(iref) i(vpant) i(vptrx) i(vvdd)")
        bench.simulate_compression(spice, "model", 1.2)
        bench.simulate_step(spice, "model", 1.2)

    readings = [bench.read_level(tmp_path / f"model_p1db_{k}.txt") for k in range(1, len(levels) + 1)]
    point = compression_point([r["input_dbm"] for r in readings], [r["output_dbm"] for r in readings])
    assert point.output_dbm == pytest.approx(5.0, abs=0.05)

    lag = model.lag_time(*model.read_step(tmp_path / "model_step.txt"), bench.EDGE_AT_S)
    assert lag == pytest.approx(params["tau_dir"] + bench.EDGE_S / 2, rel=0.03)
