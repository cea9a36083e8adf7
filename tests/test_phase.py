import shutil

import numpy as np
import pytest

from conftest import CASES, assert_failed, parse_figures, run_module, run_ngspice
from giadu.phase import (SPLIT_DB, STEP_DEG, MeasurementError, element_figures, gain_errors, phase_errors, rms,
                         spread, states_figures, worst, wrap)


def ideal(states=32, step=STEP_DEG, gain=0.5):
    codes = np.arange(states)
    return gain * np.exp(-1j * np.deg2rad(step * codes))


def with_errors(errors, gain=0.5):
    errors = np.asarray(errors, float)
    return ideal(len(errors), gain=gain) * np.exp(1j * np.deg2rad(errors))


# ERRORS

def test_wrap():
    np.testing.assert_allclose(wrap([190, -190, 540, -180, 180, 0.5, -359]), [-170, 170, 180, 180, 180, 0.5, 1])


def test_ideal_states_have_no_error():
    errors = phase_errors(ideal() * np.exp(1j * 2.0))
    np.testing.assert_allclose(errors, 0, atol=1e-9)


def test_one_state_off_by_a_known_angle():
    # Only the common offset, the circular mean of 5 degrees over 32 states, is removed
    deviation = np.zeros(32)
    deviation[3] = 5.0
    errors = phase_errors(with_errors(deviation))
    offset = np.rad2deg(np.angle(np.mean(np.exp(1j * np.deg2rad(deviation)))))
    assert offset == pytest.approx(5 / 32, rel=3e-3)
    assert errors[3] == pytest.approx(5 - offset, abs=1e-9)
    np.testing.assert_allclose(np.delete(errors, 3), -offset, atol=1e-9)


def test_lead_and_lag_are_told_apart():
    # States that lead by k steps are 2k steps from their ideal
    leading = np.exp(1j * np.deg2rad(STEP_DEG * np.arange(4)))
    errors = phase_errors(leading)
    assert np.ptp(errors) == pytest.approx(6 * STEP_DEG, abs=1e-9)


def test_twice_the_step_is_an_error():
    errors = phase_errors(ideal(step=2 * STEP_DEG))
    assert worst(errors)[0] > 100


def test_error_across_the_wrap():
    # State 31 lags by 348.75 degrees, the same as leading by 11.25
    transmission = ideal()
    transmission[31] = 0.5 * np.exp(1j * np.deg2rad(11.25 + 1.5))
    errors = phase_errors(transmission)
    assert errors[31] - np.mean(np.delete(errors, 31)) == pytest.approx(1.5, abs=1e-6)


def test_swapped_states():
    transmission = ideal()
    transmission[[8, 16]] = transmission[[16, 8]]
    largest, state = worst(phase_errors(transmission))
    assert largest == pytest.approx(90, abs=0.1)
    assert state in (8, 16)


def test_errors_along_frequency():
    transmission = np.stack([ideal(), with_errors(np.linspace(-4, 4, 32))], axis=1)
    errors = phase_errors(transmission)
    assert errors.shape == (32, 2)
    assert rms(errors)[0] == pytest.approx(0, abs=1e-9)
    assert rms(errors)[1] == pytest.approx(rms(np.linspace(-4, 4, 32)), abs=1e-6)


def test_worst_in_both_orders():
    errors = np.zeros(32)
    errors[2], errors[29] = -3.0, 2.0
    assert worst(errors) == (3.0, 2)
    errors[2], errors[29] = 2.0, -3.0
    assert worst(errors) == (3.0, 29)


def test_gain_errors_and_spread():
    transmission = ideal(4) * np.array([1.0, 1.0, 10 ** (-1 / 20), 10 ** (-3 / 20)])
    errors = gain_errors(transmission)
    np.testing.assert_allclose(errors, [1, 1, 0, -2], atol=1e-9)
    assert spread(20 * np.log10(np.abs(transmission))) == pytest.approx(3, abs=1e-9)
    assert spread([-3.0, 0.0]) == spread([0.0, -3.0]) == 3.0


def test_degenerate_inputs_fail():
    with pytest.raises(MeasurementError):
        phase_errors([0.5])
    with pytest.raises(MeasurementError):
        phase_errors([0.5, 0.0])


def test_figures_of_a_lossy_reflecting_set():
    frequency = np.array([22e9, 24e9, 26e9])
    transmission = np.repeat(ideal(gain=10 ** (-8 / 20))[:, None], 3, axis=1)
    transmission[7] *= 10 ** (-1.5 / 20)
    s = np.zeros((32, 3, 2, 2), complex)
    s[:, :, 1, 0] = s[:, :, 0, 1] = transmission
    s[:, :, 0, 0] = 0.1
    s[12, :, 1, 1] = -0.25
    figures = states_figures(frequency, s)
    assert figures["loss_max_db"] == pytest.approx(9.5, abs=1e-9)
    assert figures["loss_min_db"] == pytest.approx(8.0, abs=1e-9)
    assert figures["loss_mean_db"] == pytest.approx(8 + 1.5 / 32, abs=1e-9)
    assert figures["state_spread_db"] == pytest.approx(1.5, abs=1e-9)
    assert figures["return_loss_min_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["phase_error_max_deg"] == pytest.approx(0, abs=1e-9)


def test_figures_need_the_report_frequency():
    s = np.zeros((32, 2, 2, 2), complex)
    s[:, :, 1, 0] = ideal()[:, None]
    with pytest.raises(MeasurementError):
        states_figures(np.array([23e9, 25e9]), s)


# BENCH FILES

@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_lines")
    shutil.copy(CASES / "phase_states_lines.sp", folder)
    run_ngspice(folder / "phase_states_lines.sp", folder)
    return folder


def test_cli_on_known_lines(lines):
    result = run_module("giadu.phase", "states", lines)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["loss_min_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["loss_max_db"] == pytest.approx(2.0, abs=1e-3)
    assert figures["loss_mean_db"] == pytest.approx(1 + 1 / 32, abs=1e-3)
    assert figures["phase_error_state"] == 5
    assert figures["phase_error_max_deg"] == pytest.approx(3 - 3 / 32, abs=0.01)
    rms_24 = np.sqrt(((3 - 3 / 32) ** 2 + 31 * (3 / 32) ** 2) / 32)
    assert figures["rms_phase_error_deg"] == pytest.approx(rms_24, abs=0.01)
    # True delay drifts from the phase steps away from 24 GHz, most at 26 GHz
    assert figures["rms_phase_error_band_deg"] > 5 * rms_24
    assert figures["return_loss_min_db"] > 40


def test_missing_state_fails(lines, tmp_path):
    for path in lines.glob("phase_*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "phase_out_17.txt").unlink()
    assert_failed(run_module("giadu.phase", "states", tmp_path))


def test_garbled_sweep_fails(lines, tmp_path):
    for path in lines.glob("phase_*.txt"):
        shutil.copy(path, tmp_path)
    target = tmp_path / "phase_in_09.txt"
    rows = target.read_text().splitlines(keepends=True)
    rows[4] = rows[4].replace("e+10", "e+1", 1)
    target.write_text("".join(rows))
    assert_failed(run_module("giadu.phase", "states", tmp_path))


def test_swapped_columns_fail(lines, tmp_path):
    for path in lines.glob("phase_*.txt"):
        shutil.copy(path, tmp_path)
    target = tmp_path / "phase_in_00.txt"
    text = target.read_text()
    header, rest = text.split("\n", 1)
    target.write_text(header.replace("v(in)", "v(xx)").replace("v(out)", "v(in)").replace("v(xx)", "v(out)") + "\n" + rest)
    assert_failed(run_module("giadu.phase", "states", tmp_path))


# ELEMENT

def element_set(rx_errors, tx_errors, rx_gain=None, tx_gain=None):
    frequency = np.array([22e9, 24e9, 26e9])
    transmission = {}
    for mode, errors, gains in (("rx", rx_errors, rx_gain), ("tx", tx_errors, tx_gain)):
        response = with_errors(errors, gain=1.0)
        if gains is not None:
            response = response * 10 ** (np.asarray(gains) / 20)
        transmission[mode] = np.repeat(response[:, None], 3, axis=1)
    # 4 k T0 R (10^0.3 - 1) gives a 3 dB noise figure at 290 K from 50 ohm
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50 * (10 ** 0.3 - 1))
    noise = np.full((32, 3), density)
    noise[9, 1] *= 1.1
    return frequency, transmission, frequency, noise


def test_element_worst_of_either_mode():
    rx, tx = np.zeros(32), np.zeros(32)
    rx[4], tx[30] = 1.5, -2.5
    figures = element_figures(*element_set(rx, tx))
    assert figures["rx_phase_error_state"] == 4 and figures["tx_phase_error_state"] == 30
    assert figures["phase_error_max_deg"] == pytest.approx(figures["tx_phase_error_max_deg"])
    assert figures["phase_error_max_deg"] > 2.3

    figures = element_figures(*element_set(tx, rx))
    assert figures["rx_phase_error_state"] == 30 and figures["tx_phase_error_state"] == 4
    assert figures["phase_error_max_deg"] == pytest.approx(figures["rx_phase_error_max_deg"])


def test_element_gain_is_referred_by_the_split():
    gains = np.full(32, -10.0)
    gains[17] = -11.0
    figures = element_figures(*element_set(np.zeros(32), np.zeros(32), gains, gains[::-1]))
    assert figures["rx_gain_min_db"] == pytest.approx(-11 + SPLIT_DB, abs=1e-9)
    assert figures["rx_gain_state"] == 17 and figures["tx_gain_state"] == 14
    assert figures["rx_gain_max_db"] == pytest.approx(-10 + SPLIT_DB, abs=1e-9)
    assert SPLIT_DB == pytest.approx(6.0206, abs=1e-4)


def test_element_noise_figure():
    figures = element_figures(*element_set(np.zeros(32), np.zeros(32)))
    assert figures["nf_min_db"] == pytest.approx(10 * np.log10(10 ** 0.3), abs=1e-9)
    assert figures["nf_state"] == 9
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + 1.21 * (10 ** 0.3 - 1)), abs=1e-9)


@pytest.fixture(scope="module")
def element_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("element_lines")
    shutil.copy(CASES / "element_lines.sp", folder)
    run_ngspice(folder / "element_lines.sp", folder)
    return folder


def test_element_cli_on_known_lines(element_lines):
    result = run_module("giadu.phase", "element", element_lines)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["rx_gain_max_db"] == pytest.approx(-10 + SPLIT_DB, abs=1e-3)
    assert figures["rx_gain_min_db"] == pytest.approx(-12 + SPLIT_DB, abs=1e-3)
    assert figures["tx_gain_min_db"] == pytest.approx(-13 + SPLIT_DB, abs=1e-3)
    assert (figures["rx_gain_state"], figures["tx_gain_state"]) == (12, 27)
    assert figures["rx_phase_error_state"] == figures["tx_phase_error_state"] == 5
    assert figures["phase_error_max_deg"] == pytest.approx(3 - 3 / 32, abs=0.01)
    assert figures["nf_min_db"] == pytest.approx(10, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(12, abs=0.01)
    assert figures["nf_state"] == 12


def copy_files(source, target):
    for path in source.glob("*.txt"):
        shutil.copy(path, target)


def test_element_missing_noise_fails(element_lines, tmp_path):
    copy_files(element_lines, tmp_path)
    (tmp_path / "noise_31.txt").unlink()
    assert_failed(run_module("giadu.phase", "element", tmp_path))


def test_element_wrong_port_driven_fails(element_lines, tmp_path):
    copy_files(element_lines, tmp_path)
    shutil.copy(tmp_path / "element_tx_03.txt", tmp_path / "element_rx_03.txt")
    result = run_module("giadu.phase", "element", tmp_path)
    assert_failed(result)
    assert "COM port is driven" in result.stderr


def test_element_garbled_noise_fails(element_lines, tmp_path):
    copy_files(element_lines, tmp_path)
    target = tmp_path / "noise_08.txt"
    target.write_text(target.read_text().replace("inoise_spectrum", "onoise_spectrum", 1))
    assert_failed(run_module("giadu.phase", "element", tmp_path))
