import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import brentq, least_squares

from giadu.compress import STOP_S, available_dbm, compression_point, fundamental, load_dbm, source_tone
from giadu.noise import SOURCE_OHMS, T0, noise_factor
from giadu.sparam import FREQUENCY_TOLERANCE, REPORT_HZ, at_frequency
from giadu.wrdata import MeasurementError, read_wrdata

Z0 = 50.0
PORT_BAND_HZ = (22e9, 26e9)       # port admittances are fitted here
# A port node without capacitance stalls the model's transient when DIR
# changes (timestep too small in the direction record), so every port keeps
# at least this much, well under a pad's.
PORT_C_MIN = 10e-15
FORWARD_BAND_HZ = (12e9, 40e9)    # the band-pass to the forward Y here
SHAPE_BAND_HZ = (21e9, 27e9)      # and then to the forward S here
AGREEMENT_BAND_HZ = (22e9, 26e9)  # model against transistors
Q_RANGE = (0.2, 10.0)             # of each band-pass section
MODES = ("rx", "tx")
PORT_NAMES = ("ant", "trx")

# Port indices of each mode's input and output
FORWARD = {"rx": (1, 0), "tx": (0, 1)}   # (row, column) of the forward Y
REVERSE = {"rx": (0, 1), "tx": (1, 0)}
INPUT = {"rx": 0, "tx": 1}

# Currents that the supply fit needs, as (mode, code)
CURRENT_POINTS = (("rx", 0), ("rx", 13), ("rx", 31), ("tx", 0), ("tx", 13), ("tx", 31))
REPORT_CODE = 13
IREF_VN = 0.05                    # V, slope of the IREF pin's diode-like load

# A step reading: the level before the edge is the mean over BEFORE_S ending at
# the edge, the final level the mean over FINAL_S at the end of the record, and
# the record is settled when the mean SETTLE_LAG_S earlier is within
# SETTLE_SHARE of the step.
BEFORE_S = 0.5e-9
FINAL_S = 2e-9
SETTLE_LAG_S = 10e-9
SETTLE_SHARE = 0.02
LEAST_STEP_SHARE = 0.05           # of the final level


@dataclass
class Admittance:
    g: float
    c: float
    gamma: float                  # 1/L

    def __call__(self, frequency):
        w = 2 * np.pi * np.asarray(frequency, float)
        return self.g + 1j * w * self.c + self.gamma / (1j * w)


@dataclass
class BandPass:
    gain: float                   # signed, at f0
    f0: float
    q: float

    def __call__(self, frequency):
        return self.gain * band_pass(frequency, self.f0, self.q)


# RESPONSES

def band_pass(frequency, f0, q):
    """Second-order band-pass of a parallel resonator, unity at f0."""
    ratio = np.asarray(frequency, float) / f0
    return 1 / (1 + 1j * q * (ratio - 1 / ratio))


def rotation(frequency, f0, phi):
    """Factor that the quadrature tap gives the forward transfer, cos(phi) - j sin(phi) f0 / f, so exp(-j phi) at f0."""
    return math.cos(phi) - 1j * math.sin(phi) * f0 / np.asarray(frequency, float)


def phase_for(angle, frequency, f0):
    """The phi whose rotation at the frequency has the given angle."""
    return math.atan2(-math.sin(angle) * frequency / f0, math.cos(angle))


def y_to_s(y, z0=Z0):
    y = np.asarray(y, complex)
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def describing_gain(amplitude):
    """Fundamental gain of x -> tanh(x) for a sine of the given peak amplitude, 1 for small signals."""
    if amplitude < 1e-6:
        return 1.0
    phase = (np.arange(512) + 0.5) * 2 * np.pi / 512
    fundamental = 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase))
    return float(fundamental / amplitude)


# AGREEMENT

@dataclass
class BandError:
    error_db: float               # largest magnitude of the difference
    frequency: float              # where it is, Hz


def band_error(frequency, reference_db, other_db, band=AGREEMENT_BAND_HZ):
    """Largest |difference| of two levels in dB over the band, on the sweep's own points.

    The sweep must hold a point at each band edge, so that a short sweep fails
    instead of judging part of the band."""
    frequency = np.asarray(frequency, float)
    reference_db = np.asarray(reference_db, float)
    other_db = np.asarray(other_db, float)
    if frequency.ndim != 1 or reference_db.shape != frequency.shape or other_db.shape != frequency.shape:
        raise MeasurementError("a band comparison needs two levels at the same sweep points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep's frequency does not rise")
    for edge in band:
        if not np.any(np.isclose(frequency, edge, rtol=FREQUENCY_TOLERANCE, atol=0)):
            raise MeasurementError(f"the sweep has no point at {edge / 1e9:g} GHz, the edge of the band")
    mask = band_mask(frequency, band)
    difference = np.abs(other_db[mask] - reference_db[mask])
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("a level in the band is not finite")
    worst = int(np.argmax(difference))
    return BandError(float(difference[worst]), float(frequency[mask][worst]))


def level_db(values):
    magnitude = np.abs(np.asarray(values, complex))
    if np.any(magnitude == 0):
        raise MeasurementError("a zero response has no level in dB")
    return 20 * np.log10(magnitude)


def network_errors(transistors, fitted, mode, band=AGREEMENT_BAND_HZ):
    """Band errors of one mode's forward S, S11 and S22 (port 1 ANT, port 2 TRX), model against transistors."""
    if transistors.f.shape != fitted.f.shape or not np.allclose(transistors.f, fitted.f, rtol=FREQUENCY_TOLERANCE,
                                                                 atol=0):
        raise MeasurementError(f"{mode}: the model and the transistors were swept at different points")
    result = {}
    for name, (row, column) in (("gain", FORWARD[mode]), ("s11", (0, 0)), ("s22", (1, 1))):
        result[name] = band_error(transistors.f, level_db(transistors.s[:, row, column]),
                                  level_db(fitted.s[:, row, column]), band)
    return result


# FITS

def band_mask(frequency, band):
    frequency = np.asarray(frequency, float)
    mask = (frequency >= band[0] * (1 - 1e-7)) & (frequency <= band[1] * (1 + 1e-7))
    if np.count_nonzero(mask) < 5:
        raise MeasurementError(f"fewer than 5 sweep points from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return mask


def fit_admittance(frequency, y, band=PORT_BAND_HZ, anchor=REPORT_HZ, c_min=PORT_C_MIN):
    """Parallel G, C and 1/L to ground, exact at the anchor frequency, with C of at least c_min.

    G is the real part at the anchor. C and gamma give the anchor's susceptance
    B0 exactly (w0 C - gamma / w0 = B0), and the one freedom left, gamma, is
    fitted to the susceptance over the band by least squares."""
    mask = band_mask(frequency, band)
    f = np.asarray(frequency, float)[mask]
    y = np.asarray(y, complex)[mask]
    if not np.all(np.isfinite(y)):
        raise MeasurementError("a port admittance is not finite")
    hits = np.flatnonzero(np.isclose(f, anchor, rtol=1e-7, atol=0))
    if hits.size != 1:
        raise MeasurementError(f"no single sweep point at {anchor / 1e9:g} GHz")
    y0 = y[hits[0]]
    if y0.real < 0:
        raise MeasurementError(f"the port conductance at {anchor / 1e9:g} GHz is negative ({y0.real:.3g} S)")

    # With C = (B0 + gamma / w0) / w0 the susceptance is b + gamma a
    w0 = 2 * np.pi * anchor
    w = 2 * np.pi * f
    a = w / w0 ** 2 - 1 / w
    b = w * y0.imag / w0
    gamma = float(np.dot(a, y.imag - b) / np.dot(a, a))
    gamma = max(gamma, 0.0, (c_min * w0 - y0.imag) * w0)
    return Admittance(float(y0.real), (y0.imag + gamma / w0) / w0, gamma)


def fit_band_pass(frequency, y, band=FORWARD_BAND_HZ):
    """Gain, centre and Q of a band-pass fitted to |y| in dB; the sign of the gain follows the phase at its peak."""
    mask = band_mask(frequency, band)
    f = np.asarray(frequency, float)[mask]
    y = np.asarray(y, complex)[mask]
    if not np.all(np.isfinite(y)) or np.any(y == 0):
        raise MeasurementError("the forward transfer is zero or not finite")
    level = 20 * np.log10(np.abs(y))
    peak = int(np.argmax(level))

    def residual(x):
        gain, f0, q = math.exp(x[0]), x[1] * 1e9, x[2]
        return 20 * np.log10(gain * np.abs(band_pass(f, f0, q))) - level

    start = (math.log(abs(y[peak])), f[peak] / 1e9, 2.0)
    result = least_squares(residual, start, bounds=([-np.inf, f[0] / 2e9, 0.2], [np.inf, f[-1] * 2 / 1e9, 50]))
    if not result.success:
        raise MeasurementError(f"the band-pass fit failed ({result.message})")
    gain, f0, q = math.exp(result.x[0]), result.x[1] * 1e9, float(result.x[2])

    sign = 1.0 if (y[peak] * np.conj(band_pass(f[peak], f0, q))).real >= 0 else -1.0
    return BandPass(sign * gain, f0, q)


def model_y(params, mode, frequency):
    """Y matrix of the model in one mode at the given frequencies, shape (n, 2, 2)."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    w = 2 * np.pi * frequency
    y = np.zeros((frequency.size, 2, 2), complex)
    for k, port in enumerate(PORT_NAMES):
        y[:, k, k] = Admittance(params[f"g_{port}_{mode}"], params[f"c_{port}_{mode}"],
                                params[f"gamma_{port}_{mode}"])(frequency)
        y[:, k, k] += series_branch(params, port, mode, frequency)
    y[(slice(None), *FORWARD[mode])] = params[f"gm_{mode}"] * resonator_response(params, mode, frequency)
    y[(slice(None), *REVERSE[mode])] = params[f"gr_{mode}"] + 1j * w * params[f"cr_{mode}"]
    return y


def series_branch(params, port, mode, frequency):
    """Admittance of a port's series R, L and C to ground; none when the port has no branch."""
    key = f"{port}_{mode}"
    if f"rs_{key}" not in params:
        return np.zeros(np.size(frequency), complex)
    w = 2 * np.pi * np.atleast_1d(np.asarray(frequency, float))
    return 1 / (params[f"rs_{key}"] + 1j * w * params[f"ls_{key}"] + 1 / (1j * w * params[f"cs_{key}"]))


def resonator_response(params, mode, frequency):
    """Drive of one mode's tanh per volt at its input port: two band-passes in cascade and the quadrature tap."""
    f2 = params[f"f2_{mode}"]
    return (band_pass(frequency, params[f"f1_{mode}"], params[f"q1_{mode}"])
            * band_pass(frequency, f2, params[f"q2_{mode}"])
            * rotation(frequency, f2, params[f"phi_{mode}"]))


def forward_gain(params, mode, frequency=REPORT_HZ):
    s = y_to_s(model_y(params, mode, frequency)[0])
    return abs(s[FORWARD[mode]])


def fit_mode(network, mode, frequency=REPORT_HZ):
    """Port admittances, forward band-pass and reverse transfer of one mode from its two-port sweep.

    The forward gain is then scaled so that the model's forward S at the report
    frequency has exactly the transistors' magnitude."""
    if mode not in MODES:
        raise MeasurementError(f"unknown mode {mode}")
    f = network.f
    y = network.y
    report = at_frequency(network, frequency)
    forward = abs(report[FORWARD[mode]])
    reverse = abs(report[REVERSE[mode]])
    if not forward > reverse:
        raise MeasurementError(f"{mode}: forward |S| {forward:.3g} against reverse {reverse:.3g} at "
                               f"{frequency / 1e9:g} GHz, not an amplifier in this direction (ports swapped?)")

    params = {}
    for k, port in enumerate(PORT_NAMES):
        admittance = fit_admittance(f, y[:, k, k])
        params.update({f"g_{port}_{mode}": admittance.g, f"c_{port}_{mode}": admittance.c,
                       f"gamma_{port}_{mode}": admittance.gamma})

    hit = int(np.flatnonzero(np.isclose(f, frequency, rtol=1e-7, atol=0))[0])
    w = 2 * np.pi * frequency
    reverse_y = y[(hit, *REVERSE[mode])]
    params.update({f"gr_{mode}": float(reverse_y.real), f"cr_{mode}": float(reverse_y.imag / w)})

    # The phase of the forward Y at the report frequency is kept exactly, since
    # it sets S11 and S22 through the round trip.
    angle = float(np.angle(y[(hit, *FORWARD[mode])]))

    def transfer(gain, f1, q1, f2, q2):
        shape = band_pass(frequency, f1, q1) * band_pass(frequency, f2, q2)
        phi = phase_for(angle - float(np.angle(shape)), frequency, f2)
        return {f"gm_{mode}": gain, f"f1_{mode}": f1, f"q1_{mode}": q1, f"f2_{mode}": f2, f"q2_{mode}": q2,
                f"phi_{mode}": phi}

    # The short-circuit transfer peaks more sharply than the gain between 50 ohm
    # ports, so the single band-pass fitted to it only starts the fit of the
    # cascade to the forward S with the ports in place.
    response = fit_band_pass(f, y[(slice(None), *FORWARD[mode])])
    shape = band_mask(f, SHAPE_BAND_HZ)
    target = 20 * np.log10(np.maximum(np.abs(network.s[(shape, *FORWARD[mode])]), 1e-12))

    def misfit(x):
        trial = dict(params, **transfer(math.exp(x[0]), x[1] * 1e9, x[2], x[3] * 1e9, x[4]))
        s = y_to_s(model_y(trial, mode, f[shape]))
        return 20 * np.log10(np.maximum(np.abs(s[(slice(None), *FORWARD[mode])]), 1e-12)) - target

    low_f, high_f = SHAPE_BAND_HZ[0] / 2e9, SHAPE_BAND_HZ[1] * 2 / 1e9
    lower = np.array([-np.inf, low_f, Q_RANGE[0], low_f, Q_RANGE[0]])
    upper = np.array([np.inf, high_f, Q_RANGE[1], high_f, Q_RANGE[1]])
    gain, f0, q = math.log(abs(response.gain)), response.f0 / 1e9, response.q
    best = None
    # A start with a nearly flat second section, and one with the two sections split about f0
    for start in ([gain, f0, q, f0, 2 * Q_RANGE[0]], [gain, 0.95 * f0, q, 1.05 * f0, q]):
        result = least_squares(misfit, np.clip(start, lower + 1e-6, upper - 1e-6), bounds=(lower, upper))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError(f"{mode}: the band-pass fit to the forward S failed")
    x = best.x
    params.update(transfer(math.exp(x[0]), x[1] * 1e9, float(x[2]), x[3] * 1e9, float(x[4])))

    params = refine_mode(network, mode, params)

    def error(log_scale):
        trial = dict(params)
        trial[f"gm_{mode}"] = params[f"gm_{mode}"] * math.exp(log_scale)
        return math.log(forward_gain(trial, mode, frequency) / forward)

    try:
        log_scale = brentq(error, -3.0, 3.0, xtol=1e-9)
    except ValueError:
        raise MeasurementError(f"{mode}: no gain scale within a factor of 20 matches the forward S") from None
    params[f"gm_{mode}"] *= math.exp(log_scale)
    return params


# Unknowns of the joint fit: name stem, and whether it is fitted as a logarithm
PORT_UNKNOWNS = (("g", True), ("c", True), ("gamma", True), ("rs", True), ("ls", True), ("cs", True))
PATH_UNKNOWNS = (("gm", True), ("f1", True), ("q1", True), ("f2", True), ("q2", True), ("phi", False),
                 ("gr", False), ("cr", False))
GAMMA_FLOOR = 1e6                 # 1/H, an inductance of 1 uH, negligible at 24 GHz
LOG_BOUNDS = {"g": (1e-6, 1.0), "c": (PORT_C_MIN, 10e-12), "gamma": (GAMMA_FLOOR, 1e14),
              "rs": (1.0, 1e6), "ls": (1e-13, 1e-7), "cs": (1e-16, 1e-11), "gm": (1e-4, 1e2),
              "f1": (SHAPE_BAND_HZ[0] / 2, SHAPE_BAND_HZ[1] * 2), "f2": (SHAPE_BAND_HZ[0] / 2, SHAPE_BAND_HZ[1] * 2),
              "q1": Q_RANGE, "q2": Q_RANGE}
# Weights of the dB errors in the joint fit, against 1 for S11 and S22: the
# forward S carries the model's gain row and the reverse S matters only in the loop
FORWARD_WEIGHT = 3.0
REVERSE_WEIGHT = 0.3
# Left free outside the fit band, the sections and port branches put a 27 dB
# receive peak near 18 GHz at ss_hot, so points every GHz out to the guard band
# hold the model near the transistors there at a lower weight.
GUARD_BAND_HZ = (15e9, 35e9)
GUARD_WEIGHT = 0.3
FIT_EVALUATIONS = 1000            # steps of each start, enough to settle at every corner


def guard_mask(frequency):
    """Sweep points on whole GHz outside the fit band and inside GUARD_BAND_HZ."""
    frequency = np.asarray(frequency, float)
    whole = np.isclose(frequency / 1e9, np.round(frequency / 1e9), rtol=0, atol=1e-6)
    inside = (frequency >= GUARD_BAND_HZ[0]) & (frequency <= GUARD_BAND_HZ[1])
    return whole & inside & ~band_mask(frequency, SHAPE_BAND_HZ)


def refine_mode(network, mode, start):
    """Every small-signal parameter of one mode refitted together to the dB levels of all four S over 21 to 27 GHz,
    with the guard points beside.

    The port admittances fitted alone are exact only at 24 GHz, and the
    transistors' port conductance changes by up to a factor of 5 across the band,
    so each port also gets a series R, L and C to ground, started from two
    resonances at the band's edges."""
    f = network.f
    shape = band_mask(f, SHAPE_BAND_HZ) | guard_mask(f)
    target = level_db(network.s[shape].reshape(-1, 4)).reshape(-1, 2, 2)
    weight = np.ones((2, 2))
    weight[REVERSE[mode]] = REVERSE_WEIGHT
    weight[FORWARD[mode]] = FORWARD_WEIGHT
    weight = weight * np.where(band_mask(f, SHAPE_BAND_HZ)[shape], 1.0, GUARD_WEIGHT)[:, None, None]
    names = [(f"{stem}_{port}_{mode}", log) for port in PORT_NAMES for stem, log in PORT_UNKNOWNS]
    names += [(f"{stem}_{mode}", log) for stem, log in PATH_UNKNOWNS]
    scale = {f"gr_{mode}": 1e-3, f"cr_{mode}": 1e-15, f"phi_{mode}": 1.0}

    def unpack(x):
        trial = dict(start)
        for (name, log), value in zip(names, x):
            trial[name] = math.exp(value) if log else value * scale[name]
        trial[f"gm_{mode}"] *= math.copysign(1.0, start[f"gm_{mode}"])
        return trial

    def misfit(x):
        trial = unpack(x)
        s = y_to_s(model_y(trial, mode, f[shape]))
        return ((20 * np.log10(np.maximum(np.abs(s), 1e-12)) - target) * weight).ravel()

    best = None
    for edge in SHAPE_BAND_HZ:
        seed = dict(start)
        seed[f"gm_{mode}"] = abs(seed[f"gm_{mode}"])
        w = 2 * np.pi * edge
        for port in PORT_NAMES:
            key = f"{port}_{mode}"
            seed[f"gamma_{key}"] = max(seed[f"gamma_{key}"], GAMMA_FLOOR)
            seed[f"c_{key}"] = max(seed[f"c_{key}"], PORT_C_MIN)
            seed[f"g_{key}"] = max(seed[f"g_{key}"], 1e-5)
            seed.update({f"rs_{key}": 200.0, f"ls_{key}": 3 * 200.0 / w, f"cs_{key}": 1 / (3 * 200.0 * w)})
        x0 = np.array([math.log(seed[name]) if log else seed[name] / scale[name] for name, log in names])
        lower = np.array([math.log(LOG_BOUNDS[name.split("_")[0]][0]) if log else -np.inf for name, log in names])
        upper = np.array([math.log(LOG_BOUNDS[name.split("_")[0]][1]) if log else np.inf for name, log in names])
        x0 = np.clip(x0, lower + 1e-9, upper - 1e-9)
        result = least_squares(misfit, x0, bounds=(lower, upper), x_scale="jac", ftol=1e-6, xtol=1e-6,
                               max_nfev=FIT_EVALUATIONS)
        # Status 0 is the step limit, whose result still stands
        if result.status >= 0 and np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError(f"{mode}: the joint fit of the S-parameters failed")
    return unpack(best.x)


def input_noise_current(input_noise, source_ohms=SOURCE_OHMS):
    """Shunt noise current at the input, in A^2/Hz, that gives the noise factor of an input-referred density.

    A shunt current at the input node meets the same transfer as the source's own
    noise, so F = 1 + in2 Rs / (4 k T0), whatever the input admittance."""
    factor = noise_factor(input_noise, source_ohms)
    return (factor - 1) * 4 * Boltzmann * T0 / source_ohms


def noise_factor_of(params, mode, frequency, source_ohms=SOURCE_OHMS):
    """Noise factor of the model's input noise current, white plus its band-pass part, at each frequency."""
    shaped = np.abs(band_pass(frequency, params[f"fn_{mode}"], params[f"qn_{mode}"])) ** 2
    density = params[f"in2_{mode}"] + params[f"in2_peak_{mode}"] * shaped
    return 1 + density * source_ohms / (4 * Boltzmann * T0)


def fit_noise(frequency, nf, mode, band=AGREEMENT_BAND_HZ, source_ohms=SOURCE_OHMS):
    """White and band-pass parts of one mode's input noise current from its NF in dB over the band.

    Both parts are kept positive, so a flat NF leaves the band-pass part near zero."""
    mask = band_mask(frequency, band)
    f = np.asarray(frequency, float)[mask]
    nf = np.asarray(nf, float)[mask]
    if not np.all(np.isfinite(nf)) or np.any(nf <= 0):
        raise MeasurementError(f"{mode}: a noise figure in the band is not positive and finite")
    scale = 4 * Boltzmann * T0 / source_ohms
    least = (10 ** (np.min(nf) / 10) - 1) * scale

    def unpack(x):
        return {f"in2_{mode}": least * math.exp(x[0]), f"in2_peak_{mode}": least * math.exp(x[1]),
                f"fn_{mode}": x[2] * 1e9, f"qn_{mode}": x[3]}

    def misfit(x):
        return 10 * np.log10(noise_factor_of(unpack(x), mode, f, source_ohms)) - nf

    lower = [math.log(1e-3), math.log(1e-6), band[0] / 2e9, Q_RANGE[0]]
    upper = [math.log(10.0), math.log(1e3), band[1] * 2 / 1e9, 20.0]
    best = None
    for start in ([math.log(0.9), math.log(0.3), 0.9 * band[0] / 1e9, 2.0],
                  [math.log(0.9), math.log(0.3), 1.1 * band[1] / 1e9, 2.0]):
        result = least_squares(misfit, start, bounds=(lower, upper))
        if result.status >= 0 and np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError(f"{mode}: the noise fit failed")
    return unpack(best.x)


def model_output_dbm(params, input_dbm, limit, mode="tx", frequency=REPORT_HZ):
    """Output power of the model in one mode at each available input power, with the tanh's describing function.

    The two ports are solved with the forward transfer scaled by the describing
    function at the resonator's amplitude, until that amplitude stops moving."""
    if mode not in MODES:
        raise MeasurementError(f"unknown mode {mode}")
    y = model_y(params, mode, frequency)[0]
    response = resonator_response(params, mode, frequency)
    source = INPUT[mode]
    forward = FORWARD[mode]
    output = []
    for level in np.asarray(input_dbm, float):
        emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (level / 10))
        drive = np.zeros(2, complex)
        drive[source] = emf / Z0
        scale = 1.0
        for _ in range(200):
            matrix = y + np.eye(2) / Z0
            matrix[forward] = y[forward] * scale
            voltage = np.linalg.solve(matrix, drive)
            updated = describing_gain(abs(voltage[source] * response) / limit)
            if abs(updated - scale) < 1e-10:
                break
            scale = 0.5 * (scale + updated)
        else:
            raise MeasurementError(f"the describing function does not settle at {level:.1f} dBm")
        output.append(10 * math.log10(abs(voltage[1 - source]) ** 2 / (2 * Z0) / 1e-3))
    return np.array(output)


def fit_limit(params, input_dbm, p1db_dbm, mode="tx", side="output", frequency=REPORT_HZ):
    """Resonator voltage limit of one mode's tanh that gives the model the transistors' P1dB.

    side says whether p1db_dbm is the input or the output P1dB. The model's
    levels are reduced by the same interpolation as the transient's."""
    if side not in ("input", "output"):
        raise MeasurementError(f"unknown side {side}")
    input_dbm = np.asarray(input_dbm, float)

    def error(log_limit):
        output = model_output_dbm(params, input_dbm, math.exp(log_limit), mode, frequency)
        try:
            point = compression_point(input_dbm, output)
        except MeasurementError:
            return 50.0                 # no compression within the levels: the limit is too high
        return (point.output_dbm if side == "output" else point.input_dbm) - p1db_dbm

    low, high = math.log(1e-4), math.log(1e2)
    if not error(low) < 0 < error(high):
        raise MeasurementError(f"{mode}: no tanh limit from 0.1 mV to 100 V gives an {side} P1dB of "
                               f"{p1db_dbm:.2f} dBm")
    limit = brentq(error, low, high, xtol=1e-9)

    # The misfit jumps where the compression leaves the highest level, and brentq stops there too
    if abs(error(limit)) > 1e-3:
        raise MeasurementError(f"{mode}: no tanh limit gives an {side} P1dB of {p1db_dbm:.2f} dBm "
                               f"within the drive levels")
    return math.exp(limit)


def fit_supply(readings, reference):
    """i0, k and a of I = i0 + k QREF, QREF = IREF / (1 + a code), from the receive currents at three codes.

    readings maps code to supply current and reference maps code to the IREF
    pin's current, both in A."""
    codes = sorted(readings)
    if len(codes) != 3:
        raise MeasurementError(f"the supply fit needs three codes, got {codes}")
    current = np.array([readings[code] for code in codes])
    iref = np.array([reference[code] for code in codes])
    if np.any(current <= 0) or np.any(iref <= 0):
        raise MeasurementError("a supply or reference current is not positive")
    code = np.array(codes, float)

    def reference_charge(a):
        return iref / (1 + a * code)

    def bend(log_a):
        # Misfit of the middle code on the line through the end codes
        q = reference_charge(math.exp(log_a))
        return current[0] + (current[2] - current[0]) * (q[1] - q[0]) / (q[2] - q[0]) - current[1]

    grid = np.linspace(math.log(1e-4), math.log(1e2), 241)
    values = [bend(x) for x in grid]
    for left, right, low, high in zip(grid, grid[1:], values, values[1:]):
        if low * high <= 0:
            a = math.exp(brentq(bend, left, right, xtol=1e-12))
            q = reference_charge(a)
            k = (current[0] - current[2]) / (q[0] - q[2])
            i0 = current[0] - k * q[0]
            if k > 0:
                return float(i0), float(k), float(a)
    raise MeasurementError("no law I = i0 + k IREF / (1 + a code) with a, k > 0 fits the supply currents "
                           + ", ".join(f"{c}: {i * 1e3:.4f} mA" for c, i in zip(codes, current)))


def fit_supply_line(readings, reference, a):
    """i0 and k of I = i0 + k IREF / (1 + a code) by least squares, with the DAC's a given.

    readings and reference map code to supply and IREF pin current, in A."""
    codes = sorted(readings)
    if len(codes) < 2 or any(code not in reference for code in codes):
        raise MeasurementError(f"the supply line needs two codes or more with their reference, got {codes}")
    current = np.array([readings[code] for code in codes])
    charge = np.array([reference[code] / (1 + a * code) for code in codes])
    if np.any(current <= 0) or np.any(charge <= 0):
        raise MeasurementError("a supply or reference current is not positive")
    if np.ptp(charge) < 1e-3 * np.max(charge):
        raise MeasurementError("the codes give the same reference charge, so the supply line is undefined")
    k, i0 = np.polyfit(charge, current, 1)
    if not k > 0:
        raise MeasurementError("the supply current rises with code in transmit " +
                               ", ".join(f"{c}: {i * 1e3:.4f} mA" for c, i in zip(codes, current)))
    return float(i0), float(k)


def lag_time(time, values, edge):
    """Time from the edge until the record first passes 1 - 1/e of its step, as a first-order lag does at its time constant.

    The level before the edge is the mean over BEFORE_S, the final level the mean
    over the last FINAL_S, and the record must have settled by then."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 10:
        raise MeasurementError("a step record needs matching time and value vectors")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("the step record is garbled")
    end = time[-1]
    if time[0] > edge - BEFORE_S or end - edge < SETTLE_LAG_S + FINAL_S:
        raise MeasurementError(f"a step record from {time[0] * 1e9:.2f} to {end * 1e9:.2f} ns is too short "
                               f"around an edge at {edge * 1e9:.2f} ns")

    def mean(start, stop):
        grid = np.linspace(start, stop, 101)
        return float(np.mean(np.interp(grid, time, values)))

    before = mean(edge - BEFORE_S, edge)
    final = mean(end - FINAL_S, end)
    earlier = mean(end - SETTLE_LAG_S - FINAL_S, end - SETTLE_LAG_S)
    step = final - before
    if abs(step) < LEAST_STEP_SHARE * max(abs(final), abs(before)):
        raise MeasurementError(f"the step from {before:.4g} to {final:.4g} is too small to time")
    if abs(earlier - final) > SETTLE_SHARE * abs(step):
        raise MeasurementError(f"the step has not settled: {earlier:.5g} {SETTLE_LAG_S * 1e9:.0f} ns before "
                               f"the end against {final:.5g}")

    after = time >= edge
    t_after = np.concatenate(([edge], time[after]))
    progress = (np.interp(t_after, time, values) - before) / step
    level = 1 - math.exp(-1)
    crossed = np.flatnonzero(progress >= level)
    if crossed.size == 0 or crossed[0] == 0:
        raise MeasurementError("the step record does not cross its 1 - 1/e level after the edge")
    k = crossed[0]
    share = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
    return float(t_after[k - 1] + share * (t_after[k] - t_after[k - 1]) - edge)


# READINGS

CURRENT_LINE = re.compile(r"^giadu_op\s+(rx|tx)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_currents(lines, points=CURRENT_POINTS):
    """Supply current and IREF pin voltage of each (mode, code) from the bench's echo lines.

    A line reads 'giadu_op MODE CODE SUPPLY_A IREF_V'; every point must be there exactly once."""
    found = {}
    for line in lines:
        match = CURRENT_LINE.match(line.strip())
        if match is None:
            if line.strip().startswith("giadu_op"):
                raise MeasurementError(f"garbled current reading '{line.strip()}'")
            continue
        key = (match.group(1), int(match.group(2)))
        try:
            supply, pin = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise MeasurementError(f"garbled current reading '{line.strip()}'") from None
        if not (math.isfinite(supply) and math.isfinite(pin)) or supply <= 0:
            raise MeasurementError(f"current reading '{line.strip()}' is not a positive finite current")
        if key in found:
            raise MeasurementError(f"two readings for {key[0]} code {key[1]}")
        found[key] = (supply, pin)
    missing = [point for point in points if point not in found]
    if missing:
        raise MeasurementError("no current reading for " + ", ".join(f"{m} code {c}" for m, c in missing))
    return found


RECEIVE_LEVEL_COLUMNS = ["time", "v(srcant)", "v(trx)"]


def read_receive_level(path, stop=STOP_S):
    """Available power of the ANT source and the power into TRX's 50 ohm load, of one receive drive level."""
    names, data = read_wrdata(path)
    if names != RECEIVE_LEVEL_COLUMNS:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(RECEIVE_LEVEL_COLUMNS)}")
    time = data[:, 0]
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasurementError(f"{path}: record ends at {time[-1] * 1e9:.4f} ns, not {stop * 1e9:g} ns")
    try:
        return {"input_dbm": available_dbm(source_tone(time, data[:, 1])),
                "output_dbm": load_dbm(fundamental(time, data[:, 2]))}
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_step(path):
    """Time and supply current (positive into VDD) of the DIR step record."""
    names, data = read_wrdata(path)
    if names[:2] != ["time", "i(vvdd)"]:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected time i(vvdd) first")
    return data[:, 0], -data[:, 1]


# ALL PARAMETERS

def fit_parameters(networks, noise, currents, levels, step, vdd, iref, iref_ohms, edge, edge_s):
    """Every model parameter from the transistors' readings.

    networks maps mode to its skrf two-port, noise maps mode to its
    (frequency, NF in dB) sweep, levels maps mode to its (input, output) level dicts, step
    is (time, supply current) of the DIR step, currents come from
    parse_currents, and the IREF pin's current is iref + (vdd - V(IREF)) / iref_ohms."""
    params = {}
    for mode in MODES:
        params.update(fit_mode(networks[mode], mode))
        params.update(fit_noise(*noise[mode], mode))

    # Compression: transmit to its output P1dB, receive to its input P1dB
    points = {}
    for mode, side in (("tx", "output"), ("rx", "input")):
        input_dbm = [level["input_dbm"] for level in levels[mode]]
        points[mode] = compression_point(input_dbm, [level["output_dbm"] for level in levels[mode]])
        target = points[mode].output_dbm if side == "output" else points[mode].input_dbm
        params[f"vlim_{mode}"] = fit_limit(params, input_dbm, target, mode, side)

    # Supply: the DAC's a from the three receive codes, and each mode's line through it
    pin_current = {key: iref + (vdd - pin) / iref_ohms for key, (_, pin) in currents.items()}
    readings = {mode: {code: supply for (m, code), (supply, _) in currents.items() if m == mode} for mode in MODES}
    reference = {mode: {code: pin_current[(mode, code)] for code in readings[mode]} for mode in MODES}
    i0, k, a = fit_supply(readings["rx"], reference["rx"])
    params.update(i0_rx=i0, k_rx=k, a_code=a)
    params["i0_tx"], params["k_tx"] = fit_supply_line(readings["tx"], reference["tx"], a)
    pin_v = currents[("rx", REPORT_CODE)][1]
    params["vn_ref"] = IREF_VN
    params["is_ref"] = pin_current[("rx", REPORT_CODE)] / math.expm1(pin_v / IREF_VN)

    # Direction: the selector turns at the middle of DIR's edge
    lag = lag_time(*step, edge)
    params["tau_dir"] = lag - edge_s / 2
    if not params["tau_dir"] > 0:
        raise MeasurementError(f"a supply step of {lag * 1e9:.3f} ns is shorter than the DIR edge")
    return params, {"op1db_dbm": points["tx"].output_dbm, "rx_ip1db_dbm": points["rx"].input_dbm,
                    "lag_ns": lag * 1e9}


def write_params(path, params, name="giadu_fit"):
    lines = [f".model {name} giadu"]
    lines += [f"+ {key}={value:.9e}" for key, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            params[match.group(1)] = float(match.group(2))
    if not params:
        raise MeasurementError(f"{path}: no model parameters")
    return params
