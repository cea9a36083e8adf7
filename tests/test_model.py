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
    "gm_rx": 0.35, "f1_rx": 22.0e9, "q1_rx": 4.0, "f2_rx": 26.5e9, "q2_rx": 3.0, "phi_rx": 2.5,
    "gm_tx": 0.22, "f1_tx": 21.0e9, "q1_tx": 5.0, "f2_tx": 27.0e9, "q2_tx": 4.0, "phi_tx": -0.7,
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


# BAND AGREEMENT

BAND_SWEEP = np.linspace(1e9, 60e9, 237)      # the bench's sweep, 0.25 GHz apart


def s21_curves():
    """Two S21 levels in dB whose largest difference in 22 to 26 GHz is 0.8 dB at 23.25 GHz.

    Outside the band they differ by 3 dB at 20 GHz, which must not count."""
    f = BAND_SWEEP / 1e9
    reference = 22 - 0.5 * (f - 23.5) ** 2
    bump = 0.8 * np.exp(-(((f - 23.25) / 0.4) ** 2)) + 3.0 * np.exp(-(((f - 20.0) / 0.5) ** 2))
    return reference, reference - bump


@pytest.mark.parametrize("swap", [False, True])
def test_band_error_finds_the_largest_difference_and_where(swap):
    reference, other = s21_curves()
    if swap:
        reference, other = other, reference
    error = model.band_error(BAND_SWEEP, reference, other)
    assert error.error_db == pytest.approx(0.8, abs=1e-6)
    assert error.frequency == pytest.approx(23.25e9)


def test_band_error_of_complex_s21():
    reference, other = s21_curves()
    phase = np.exp(1j * np.linspace(0, 9, BAND_SWEEP.size))
    error = model.band_error(BAND_SWEEP, model.level_db(10 ** (reference / 20) * phase),
                             model.level_db(10 ** (other / 20)))
    assert error.error_db == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda f, a, b: (f[f < 25e9], a[f < 25e9], b[f < 25e9]), "no point at 26 GHz"),
    (lambda f, a, b: (f[f > 22.1e9], a[f > 22.1e9], b[f > 22.1e9]), "no point at 22 GHz"),
    (lambda f, a, b: (f + 0.1e9, a, b), "no point at 22 GHz"),
    (lambda f, a, b: (f, a[:-1], b), "same sweep points"),
    (lambda f, a, b: (f[::-1], a, b), "does not rise"),
    (lambda f, a, b: (f, np.where(np.isclose(f, 24e9), np.nan, a), b), "not finite"),
])
def test_band_error_fails_on_a_missing_or_garbled_sweep(edit, message):
    with pytest.raises(MeasurementError, match=message):
        model.band_error(*edit(BAND_SWEEP, *s21_curves()))


def test_band_error_needs_points_inside_the_band():
    with pytest.raises(MeasurementError, match="fewer than 5"):
        model.band_error(np.array([22e9, 26e9]), np.zeros(2), np.ones(2))


def test_network_errors_name_the_ports_in_both_modes():
    # A model whose transmit port 2 (TRX) alone differs shows in tx_s22 only
    other = dict(KNOWN, g_trx_tx=KNOWN["g_trx_tx"] * 1.5)
    errors = model.network_errors(network(KNOWN, "tx"), network(other, "tx"), "tx")
    assert errors["s22"].error_db > 0.5
    assert errors["s11"].error_db < errors["s22"].error_db
    same = model.network_errors(network(KNOWN, "rx"), network(other, "rx"), "rx")
    assert all(error.error_db < 1e-9 for error in same.values())


def test_network_errors_fail_on_different_sweeps():
    short = network(KNOWN, "rx")[f"1-50ghz"]
    with pytest.raises(MeasurementError, match="different points"):
        model.network_errors(network(KNOWN, "rx"), short, "rx")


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


BRANCHES = {"rs_ant_rx": 150.0, "ls_ant_rx": 1.2e-9, "cs_ant_rx": 40e-15,
            "rs_trx_rx": 300.0, "ls_trx_rx": 2.0e-9, "cs_trx_rx": 25e-15,
            "rs_ant_tx": 250.0, "ls_ant_tx": 1.5e-9, "cs_ant_tx": 30e-15,
            "rs_trx_tx": 120.0, "ls_trx_tx": 0.9e-9, "cs_trx_tx": 50e-15}


def fitted_network(params, mode):
    return network(model.fit_mode(network(params, mode), mode), mode)


@pytest.mark.parametrize("mode", model.MODES)
@pytest.mark.parametrize("known", [KNOWN, dict(KNOWN, **BRANCHES)], ids=["plain", "branches"])
def test_mode_fit_gives_back_a_known_model(mode, known):
    # The fit's own form, with and without port branches, comes back within
    # 0.05 dB on every S over the band, and its forward gain exactly at 24 GHz
    fitted = model.fit_mode(network(known, mode), mode)
    errors = model.network_errors(network(known, mode), network(fitted, mode), mode)
    for name, error in errors.items():
        assert error.error_db < 0.05, name
    assert model.forward_gain(fitted, mode) == pytest.approx(model.forward_gain(known, mode), rel=1e-6)
    for name in ("f1", "f2"):
        assert fitted[f"{name}_{mode}"] == pytest.approx(known[f"{name}_{mode}"], rel=0.05)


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


NOISE_SWEEP = np.linspace(22e9, 26e9, 17)


@pytest.mark.parametrize("mode", model.MODES)
def test_noise_fit_follows_a_rising_noise_figure(mode):
    known = {f"in2_{mode}": 4e-22, f"in2_peak_{mode}": 3e-22, f"fn_{mode}": 21e9, f"qn_{mode}": 5.0}
    nf = 10 * np.log10(model.noise_factor_of(known, mode, NOISE_SWEEP))
    assert nf[0] - nf[8] > 0.5          # the shape is there to be fitted
    fitted = model.fit_noise(NOISE_SWEEP, nf, mode)
    again = 10 * np.log10(model.noise_factor_of(fitted, mode, NOISE_SWEEP))
    assert model.band_error(NOISE_SWEEP, nf, again).error_db < 0.02


def test_noise_fit_of_a_flat_noise_figure():
    nf = np.full(NOISE_SWEEP.size, 10 * math.log10(2.0))
    fitted = model.fit_noise(NOISE_SWEEP, nf, "rx")
    again = 10 * np.log10(model.noise_factor_of(fitted, "rx", NOISE_SWEEP))
    assert again == pytest.approx(nf, abs=0.01)
    assert fitted["in2_rx"] + fitted["in2_peak_rx"] == pytest.approx(4 * Boltzmann * 290 / 50, rel=0.02)


def test_noise_fit_fails_on_a_garbled_sweep():
    with pytest.raises(MeasurementError):
        model.fit_noise(NOISE_SWEEP, np.full(NOISE_SWEEP.size, np.nan), "tx")
    with pytest.raises(MeasurementError, match="fewer than 5"):
        model.fit_noise(NOISE_SWEEP[:2], np.full(2, 3.0), "tx")


def test_limit_fit_gives_the_target_p1db():
    params = dict(KNOWN)
    levels = [-40, -20, -15, -10, -5]
    for target in (-4.0, 0.0):
        limit = model.fit_limit(params, levels, target)
        output = model.model_output_dbm(params, levels, limit)
        assert compression_point(levels, output).output_dbm == pytest.approx(target, abs=1e-4)
    assert model.fit_limit(params, levels, 0.0) > model.fit_limit(params, levels, -4.0)


def test_receive_limit_fit_gives_the_target_input_p1db():
    params = dict(KNOWN)
    levels = [-40, -30, -25, -20, -15]
    limits = []
    for target in (-26.0, -19.0):
        limit = model.fit_limit(params, levels, target, "rx", "input")
        output = model.model_output_dbm(params, levels, limit, "rx")
        assert compression_point(levels, output).input_dbm == pytest.approx(target, abs=1e-4)
        limits.append(limit)
    assert limits[1] > limits[0]

    # The receive limit is the receive path's own: transmit at the same limit compresses elsewhere
    transmit = model.model_output_dbm(params, levels, limits[0], "tx")
    receive = model.model_output_dbm(params, levels, limits[0], "rx")
    assert abs(transmit[0] - receive[0]) > 1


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


@pytest.mark.parametrize("order", [(0, 13, 31), (31, 0, 13)])
def test_supply_line_gives_back_its_law(order):
    i0, k, a = 6e-3, 80.0, 0.05
    reference = {0: 190e-6, 13: 191e-6, 31: 192e-6}
    readings = {code: i0 + k * reference[code] / (1 + a * code) for code in order}
    assert model.fit_supply_line(readings, reference, a) == pytest.approx((i0, k), rel=1e-6)

    # A wrong DAC law leaves a misfit at the codes
    fitted = model.fit_supply_line(readings, reference, 2 * a)
    worst = max(abs(fitted[0] + fitted[1] * reference[c] / (1 + 2 * a * c) - readings[c]) / readings[c]
                for c in order)
    assert worst > 0.01


def test_supply_line_fails_on_one_code_or_a_rising_current():
    with pytest.raises(MeasurementError, match="two codes"):
        model.fit_supply_line({13: 19e-3}, {13: 190e-6}, 0.05)
    with pytest.raises(MeasurementError, match="rises"):
        model.fit_supply_line({0: 10e-3, 31: 14e-3}, {0: 190e-6, 31: 190e-6}, 0.05)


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
         "giadu_op rx 31 1.2e-02 9.32e-01", "giadu_op tx 0 2.6e-02 9.3e-01", "giadu_op tx 31 1.4e-02 9.3e-01",
         "giadu_op tx 13 1.9e-02 9.3e-01"]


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

def report_inputs():
    low = {"rx_gain_db": 20.0, "tx_gain_db": 15.0, "rx_s11_db": -9.0, "rx_s22_db": -10.0, "tx_s11_db": -6.0,
           "tx_s22_db": -11.0, "nf_db": 3.0, "tx_nf_db": 8.0, "op1db_dbm": 4.0, "rx_ip1db_dbm": -21.0,
           "rx_current_ma": 12.0, "tx_current_0_ma": 30.0, "tx_current_13_ma": 20.0, "tx_current_31_ma": 14.0,
           "lag_ns": 3.0}
    high = {"rx_gain_db": 20.5, "tx_gain_db": 15.2, "rx_s11_db": -8.0, "rx_s22_db": -9.7, "tx_s11_db": -5.0,
            "tx_s22_db": -10.0, "nf_db": 3.3, "tx_nf_db": 8.6, "op1db_dbm": 4.4, "rx_ip1db_dbm": -20.2,
            "rx_current_ma": 12.6, "tx_current_0_ma": 30.3, "tx_current_13_ma": 20.0, "tx_current_31_ma": 14.7,
            "lag_ns": 3.5}
    return low, high


def test_report_errors_are_magnitudes_in_both_orders():
    bench = load_bench()
    low, high = report_inputs()
    errors = {stem: model.BandError(0.1 * k, (22 + 0.25 * k) * 1e9) for k, stem in enumerate(bench.BAND_FIGURES)}
    for fitted, transistors in ((low, high), (high, low)):
        figures = dict(line.split(" = ") for line in bench.report(fitted, transistors, errors).splitlines())
        assert float(figures["rx_gain_error_db"]) == pytest.approx(0.0)
        assert float(figures["rx_gain_worst_ghz"]) == pytest.approx(22.0)
        assert float(figures["tx_s22_error_db"]) == pytest.approx(0.5)
        assert float(figures["tx_s22_worst_ghz"]) == pytest.approx(23.25)
        assert float(figures["tx_nf_error_db"]) == pytest.approx(0.7)
        assert float(figures["rx_gain_error_24ghz_db"]) == pytest.approx(0.5)
        assert float(figures["op1db_error_dbm"]) == pytest.approx(0.4)
        assert float(figures["rx_ip1db_error_dbm"]) == pytest.approx(0.8)
        assert float(figures["rx_s11_error_24ghz_db"]) == pytest.approx(1.0)
        assert float(figures["tx_current_31_error_pct"]) == pytest.approx(
            100 * abs(fitted["tx_current_31_ma"] / transistors["tx_current_31_ma"] - 1))
        assert float(figures["tx_current_13_error_pct"]) == pytest.approx(0.0)
        assert float(figures["rx_gain_db"]) == fitted["rx_gain_db"]
        assert float(figures["transistor_rx_gain_db"]) == transistors["rx_gain_db"]


def test_band_errors_of_the_bench_compare_like_with_like():
    bench = load_bench()
    frequency = np.linspace(22e9, 26e9, 17)
    nf = 3 + 0.1 * np.arange(17)
    transistors = {"networks": {mode: network(KNOWN, mode) for mode in model.MODES},
                   "noise": {"rx": (frequency, nf), "tx": (frequency, nf + 5)}}
    other = dict(KNOWN, gm_rx=KNOWN["gm_rx"] * 10 ** (0.3 / 20))
    fitted = {"networks": {mode: network(other, mode) for mode in model.MODES},
              "noise": {"rx": (frequency, nf[::-1]), "tx": (frequency, nf + 5)}}
    errors = bench.band_errors(transistors, fitted)
    assert errors["rx_gain"].error_db == pytest.approx(0.3, abs=0.05)   # the loop adds a little
    assert errors["tx_gain"].error_db == pytest.approx(0.0, abs=1e-9)
    assert errors["nf"].error_db == pytest.approx(1.6)
    assert errors["nf"].frequency in (22e9, 26e9)
    assert errors["tx_nf"].error_db == pytest.approx(0.0)

    fitted["noise"]["tx"] = (frequency[:-1], nf[:-1] + 5)
    with pytest.raises(MeasurementError, match="different points"):
        bench.band_errors(transistors, fitted)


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


def noise_file(path, frequency, density):
    rows = [f"{f:.10e} {d:.10e} {5 * d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(["frequency inoise_spectrum onoise_spectrum"] + rows) + "\n")


def test_bench_reduces_its_sweeps(tmp_path):
    bench = load_bench()
    write_sweeps(tmp_path, "model", KNOWN)
    currents = model.parse_currents(LINES)
    with pytest.raises(MeasurementError, match="rx_noise.txt: cannot read"):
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
    (tmp_path / "model_rx_noise.txt").write_text("frequency inoise_spectrum onoise_spectrum\n2.4e+10 1.0e-09\n")
    with pytest.raises(MeasurementError, match="fields"):
        bench.reduce(tmp_path, "model", currents)

    # A noise sweep without 24 GHz fails, and so does a transmit one that is missing
    noise_file(tmp_path / "model_rx_noise.txt", np.linspace(22.1e9, 26.1e9, 17), np.full(17, 1e-9))
    with pytest.raises(MeasurementError, match="no single point at 24 GHz"):
        bench.reduce(tmp_path, "model", currents)
    noise_file(tmp_path / "model_rx_noise.txt", np.linspace(22e9, 26e9, 17), np.full(17, 1e-9))
    with pytest.raises(MeasurementError, match="tx_noise.txt: cannot read"):
        bench.reduce(tmp_path, "model", currents)
    noise_file(tmp_path / "model_tx_noise.txt", np.linspace(22e9, 26e9, 17), np.full(17, 2e-9))
    with pytest.raises(MeasurementError, match="p1db_1.txt: cannot read"):
        bench.reduce(tmp_path, "model", currents)


def receive_record(path, input_dbm, gain_db, columns=("v(srcant)", "v(trx)"), stop=3e-9):
    time = np.arange(0, stop + 0.1e-12, 0.5e-12)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    load = math.sqrt(2 * 50 * 1e-3 * 10 ** ((input_dbm + gain_db) / 10))
    tone = 2 * math.pi * 24e9 * time
    rows = [f"{t:.10e} {emf * math.sin(x):.10e} {load * math.sin(x - 1.1):.10e}" for t, x in zip(time, tone)]
    path.write_text("\n".join([" ".join(("time",) + tuple(columns))] + rows) + "\n")


def test_receive_level_reads_both_powers(tmp_path):
    receive_record(tmp_path / "level.txt", -25.0, 21.5)
    level = model.read_receive_level(tmp_path / "level.txt")
    assert level["input_dbm"] == pytest.approx(-25.0, abs=1e-3)
    assert level["output_dbm"] == pytest.approx(-3.5, abs=1e-3)


@pytest.mark.parametrize("columns, stop, message", [
    (("v(src)", "v(ant)"), 3e-9, "expected time v\\(srcant\\) v\\(trx\\)"),
    (("v(trx)", "v(srcant)"), 3e-9, "expected"),
    (("v(srcant)", "v(trx)"), 2.5e-9, "not 3 ns"),
])
def test_receive_level_fails_on_a_garbled_record(tmp_path, columns, stop, message):
    receive_record(tmp_path / "level.txt", -25.0, 21.5, columns, stop)
    with pytest.raises(MeasurementError, match=message):
        model.read_receive_level(tmp_path / "level.txt")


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
    params = dict(KNOWN, **BRANCHES, in2_rx=3e-23, in2_tx=1e-23, vlim_rx=0.4, vlim_tx=0.3, tau_dir=2e-9,
                  in2_peak_rx=2e-23, fn_rx=22.5e9, qn_rx=3.0, in2_peak_tx=5e-23, fn_tx=21e9, qn_tx=2.0,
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
        "ac lin 3 22e9 26e9",
        "wrdata ac.txt v(ant) v(trx)",
        "noise v(trx) vpant lin 3 22e9 26e9",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        ".endc",
        ".end"]) + "\n")
    log = run_ngspice(deck, tmp_path)

    supply, pin = model.parse_currents(log.splitlines(), [("rx", 13)])[("rx", 13)]
    iref = 1e-12 * math.expm1(pin / 0.05)
    assert iref == pytest.approx(190e-6, rel=1e-3)
    assert supply == pytest.approx(4e-3 + 45.0 * iref / (1 + 0.04 * 13) + 190e-6, rel=1e-4)

    # Port branches, both band-pass sections and the shaped noise, at the band's edges and centre
    data = np.loadtxt(tmp_path / "ac.txt", skiprows=1)
    for row in data:
        v_ant, v_trx = row[1] + 1j * row[2], row[3] + 1j * row[4]
        y = model.model_y(params, "rx", row[0])[0]
        expected = np.linalg.solve(y + np.eye(2) / 50, [1 / 50, 0])
        assert v_ant == pytest.approx(expected[0], rel=1e-3)
        assert v_trx == pytest.approx(expected[1], rel=1e-3)

    noise = np.loadtxt(tmp_path / "noise.txt", skiprows=1)
    expected = np.sqrt((model.noise_factor_of(params, "rx", noise[:, 0]) - 1) * 4 * Boltzmann * 290 * 50)
    assert noise[:, 1] == pytest.approx(expected, rel=1e-3)
    assert noise[0, 1] > 1.05 * noise[2, 1]


def test_compiled_model_compresses_and_lags_as_fitted(osdi, tmp_path):
    bench = load_bench()
    params = dict(KNOWN, **BRANCHES, in2_rx=3e-23, in2_tx=1e-23, tau_dir=4e-9,
                  i0_rx=4e-3, k_rx=45.0, i0_tx=6e-3, k_tx=60.0, a_code=0.04, is_ref=1e-12, vn_ref=0.05)
    levels = list(bench.LEVELS_DBM)
    params["vlim_tx"] = model.fit_limit(params, levels, -4.0)
    params["vlim_rx"] = model.fit_limit(params, list(bench.RX_LEVELS_DBM), -22.0, "rx", "input")
    model.write_params(tmp_path / bench.PARAMS_FILE, params, bench.MODEL_NAME)
    deck = bench.model_deck(tmp_path, 1.2, osdi)
    with bench.Ngspice(deck) as spice:
        spice.run("save v(ant) v(trx) v(src) v(dir) v(iref) i(vpant) i(vptrx) i(vvdd)")
        bench.simulate_compression(spice, "model", 1.2)
        assert bench.simulate_receive_compression(spice, tmp_path, "model") == list(bench.RX_LEVELS_DBM)
        bench.simulate_step(spice, "model", 1.2)

    readings = [bench.read_level(tmp_path / f"model_p1db_{k}.txt") for k in range(1, len(levels) + 1)]
    point = compression_point([r["input_dbm"] for r in readings], [r["output_dbm"] for r in readings])
    assert point.output_dbm == pytest.approx(-4.0, abs=0.05)
    readings = [model.read_receive_level(tmp_path / f"model_rx_p1db_{k}.txt")
                for k in range(1, len(bench.RX_LEVELS_DBM) + 1)]
    point = compression_point([r["input_dbm"] for r in readings], [r["output_dbm"] for r in readings])
    assert point.input_dbm == pytest.approx(-22.0, abs=0.25)     # the 2 ps step reads it high

    lag = model.lag_time(*model.read_step(tmp_path / "model_step.txt"), bench.EDGE_AT_S)
    assert lag == pytest.approx(params["tau_dir"] + bench.EDGE_S / 2, rel=0.03)


def test_receive_levels_extend_until_the_gain_drops_1_db(osdi, tmp_path):
    bench = load_bench()
    params = dict(KNOWN, in2_rx=3e-23, in2_tx=1e-23, tau_dir=4e-9, vlim_tx=1.0,
                  i0_rx=4e-3, k_rx=45.0, i0_tx=6e-3, k_tx=60.0, a_code=0.04, is_ref=1e-12, vn_ref=0.05)
    extended = list(bench.RX_LEVELS_DBM) + [-10.0]
    params["vlim_rx"] = model.fit_limit(params, extended, -12.0, "rx", "input")
    model.write_params(tmp_path / bench.PARAMS_FILE, params, bench.MODEL_NAME)
    deck = bench.model_deck(tmp_path, 1.2, osdi)
    with bench.Ngspice(deck) as spice:
        spice.run("save v(srcant) v(trx)")
        assert bench.simulate_receive_compression(spice, tmp_path, "model") == extended

        # A circuit that never compresses stops after the extra levels, and its reading fails
        params["vlim_rx"] = 100.0
        model.write_params(tmp_path / bench.PARAMS_FILE, params, bench.MODEL_NAME)
        spice.run("source model.sp")
        levels = bench.simulate_receive_compression(spice, tmp_path, "model")
    assert len(levels) == len(bench.RX_LEVELS_DBM) + bench.RX_EXTRA_LEVELS
    assert levels[-1] == pytest.approx(bench.RX_LEVELS_DBM[-1] + bench.RX_EXTRA_LEVELS * bench.RX_EXTRA_STEP_DB)
    readings = [model.read_receive_level(tmp_path / f"model_rx_p1db_{k}.txt") for k in range(1, len(levels) + 1)]
    with pytest.raises(MeasurementError, match="dropped by only"):
        compression_point([r["input_dbm"] for r in readings], [r["output_dbm"] for r in readings])
