"""Parameter fits of lna_model to transistor runs."""

import itertools
import math

import numpy as np
from scipy.optimize import least_squares, nnls

BOLTZMANN = 1.380649e-23
T0 = 290.0
F0 = 5e9
MIN_POINTS = 8

# Largest fit residuals that still give a usable model
INPUT_TOLERANCE = 0.08
GAIN_TOLERANCE_DB = 1.0
NOISE_TOLERANCE = 0.25


class FitError(Exception):
    """Raised when data can't give a trustworthy fit."""


def _check(freq, values, name, start=0.0):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise FitError(f"{name}: {freq.shape} frequencies for {values.shape} values")
    if len(freq) < MIN_POINTS:
        raise FitError(f"{name}: {len(freq)} points, needs {MIN_POINTS}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: holds values that are not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] < start:
        raise FitError(f"{name}: the scale must rise from {start:g} or above")
    return freq, values


# input impedance

INPUT_NAMES = ("rs_in", "ls_in", "l_in", "rl_in", "c_in", "rc_in", "g_in")
INPUT_SCALE = np.array([10, 1e-9, 1e-9, 1, 1e-12, 10, 1e-3])


def input_impedance(params, freq):
    """Series lead, then primary (l_in with rl_in), c_in with rc_in and g_in in parallel."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    p = params
    shunt = p["g_in"] + 1 / (p["rl_in"] + s * p["l_in"]) + s * p["c_in"] / (1 + s * p["c_in"] * p["rc_in"])
    return p["rs_in"] + s * p["ls_in"] + 1 / shunt


def fit_input(freq, zin):
    """Least-squares fit of the input network to Zin, relative error, from a grid of starts."""
    freq, zin = _check(freq, zin, "input impedance", 1.0)
    if np.any(zin.real <= 0):
        raise FitError("input impedance: the real part is not positive everywhere")

    def residual(scaled):
        params = dict(zip(INPUT_NAMES, scaled * INPUT_SCALE))
        error = (input_impedance(params, freq) - zin) / np.abs(zin)
        return np.concatenate([error.real, error.imag])

    lower = np.array([0, 1e-4, 1e-3, 1e-3, 1e-3, 1e-3, -50])
    upper = np.array([1e3, 1e2, 1e2, 1e3, 1e2, 1e3, 50])
    best = None
    for lead, primary, capacitance in itertools.product((0.5, 2), (0.5, 2, 5), (0.3, 1, 3)):
        start = np.array([lead, 0.3, primary, 1, capacitance, 0.5, 5])
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    params = dict(zip(INPUT_NAMES, best.x * INPUT_SCALE))
    error = float(np.max(np.abs(input_impedance(params, freq) - zin) / np.abs(zin)))
    if error > INPUT_TOLERANCE:
        raise FitError(f"input impedance: the fit is off by {error:.1%}, more than {INPUT_TOLERANCE:.0%}")
    return params, error


def divider(zin, freq, rs=50.0, cpad=80e-15):
    """Voltage at the input pin over the source voltage, pad included."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    pin = 1 / (1 / zin + s * cpad)
    return pin / (rs + pin)


# gain

def gain_response(params, freq):
    """k (1 + s / wz + s^2 / (wz2 |wz2|)) / (1 + s / (q wp) + (s / wp)^2), times a pure delay that the model leaves out.

    fz and fz2 carry their sign, and either may be infinite (no such term).
    """
    s = 1j * np.asarray(freq, dtype=float)
    p = params
    fz2 = p.get("fz2", math.inf)
    shape = (1 + s / p["fz"] + s * s / (fz2 * abs(fz2))) / (1 + s / (p["q"] * p["fp"]) + (s / p["fp"]) ** 2)
    return p["k"] * shape * np.exp(-2j * np.pi * np.asarray(freq) * p["delay"])


def fit_gain(freq, response, phase_weight=0.3):
    """Two poles over two zeros, with a free delay, fitted to a complex voltage response.

    The gain of the drawn core dips in mid-band and rises towards 6 GHz, which
    two poles over one zero follow only within about 1 dB; the second-order
    numerator follows it within about 0.3 dB. The delay takes up the phase
    that the fitted response can't follow, and the model runs without it, so
    the model leads the transistors by that much.
    """
    freq, response = _check(freq, response, "gain", 1.0)
    if np.any(response == 0):
        raise FitError("gain: the response is zero somewhere")

    def unpack(vector):
        k, fp, q, iz, c2, delay = vector
        return {"k": k, "fp": fp * F0, "q": q, "fz": F0 / iz if iz else math.inf,
                "fz2": math.copysign(F0 / math.sqrt(abs(c2)), c2) if c2 else math.inf,
                "delay": delay / (2 * np.pi * F0)}

    def residual(vector):
        ratio = gain_response(unpack(vector), freq) / response
        return np.concatenate([20 * np.log10(np.abs(ratio)), phase_weight * np.degrees(np.angle(ratio)) / 6.6])

    level = float(np.median(np.abs(response)))
    lower, upper = [-1e4, 0.05, 0.05, -20, -20, -5], [1e4, 20, 50, 20, 20, 20]
    best = None
    for sign, fp, q, iz, c2 in itertools.product((1, -1), (0.7, 1.4), (1, 2), (-1, 1), (-1, 1)):
        result = least_squares(residual, [sign * level, fp, q, iz, c2, 0], bounds=(lower, upper), max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result
    best = least_squares(residual, best.x, bounds=(lower, upper), max_nfev=4000)
    params = unpack(best.x)
    if abs(best.x[3]) < 1e-6 and abs(best.x[4]) < 1e-6:
        raise FitError("gain: the fit put both zeros at infinity")
    error = float(np.max(np.abs(20 * np.log10(np.abs(gain_response(params, freq) / response)))))
    if error > GAIN_TOLERANCE_DB:
        raise FitError(f"gain: the fit is off by {error:.2f} dB, more than {GAIN_TOLERANCE_DB} dB")
    return params, error


def output_resistance(freq, zout, cload=150e-15):
    """Mean real part of the output impedance with the load taken off."""
    freq, zout = _check(freq, zout, "output impedance", 1.0)
    s = 2j * np.pi * freq
    own = 1 / (1 / zout - s * cload)
    rout = float(np.mean(own.real))
    if not rout > 0:
        raise FitError(f"output impedance: mean real part {rout:.4g} ohm")
    return rout


# noise

NOISE_NAMES = ("sv", "sv_rate", "sv_low", "si", "si_rate", "si_low")
NOISE_CORNERS = (0.5e9, 1e9, 2e9, 3e9, 4e9)


def noise_columns(freq, zin, f_low, rs=50.0, cpad=80e-15):
    """F - 1 for a unit density of each noise source of the model."""
    freq = np.asarray(freq, dtype=float)
    x = freq / F0
    low = 1 / (1 + (freq / f_low) ** 2)
    voltage = 1 / np.abs(divider(zin, freq, rs, cpad)) ** 2
    current = np.full_like(x, rs ** 2)
    columns = [voltage, x ** 2 * voltage, low * voltage, current, x ** 2 * current, low * current]
    return np.stack(columns, axis=1) / (4 * BOLTZMANN * T0 * rs)


def fit_noise(freq, factor, zin, rs=50.0, cpad=80e-15):
    """Non-negative densities that fit F - 1 over the whole band, relative error.

    The corner of the low-pass sources is taken from a short list, the one that
    fits best.
    """
    freq, factor = _check(freq, factor, "noise", 1.0)
    factor = factor.real
    if np.any(factor <= 1):
        raise FitError("noise: a noise factor at or below 1")
    excess = factor - 1
    weight = 1 / excess
    best = None
    for f_low in NOISE_CORNERS:
        columns = noise_columns(freq, zin, f_low, rs, cpad)
        norms = np.linalg.norm(columns * weight[:, None], axis=0)
        solution, _ = nnls(columns * weight[:, None] / norms, excess * weight)
        densities = solution / norms
        error = float(np.max(np.abs(columns @ densities - excess) / excess))
        if best is None or error < best[0]:
            best = (error, f_low, densities)
    error, f_low, densities = best
    if error > NOISE_TOLERANCE:
        raise FitError(f"noise: F - 1 is off by {error:.1%}, more than {NOISE_TOLERANCE:.0%}")
    return {"f_low": f_low, **dict(zip(NOISE_NAMES, densities))}, error


def model_noise_factor(params, freq, zin, rs=50.0, cpad=80e-15):
    densities = np.array([params[name] for name in NOISE_NAMES])
    return 1 + noise_columns(freq, zin, params["f_low"], rs, cpad) @ densities


def noise_figure(factor):
    return 10 * np.log10(np.asarray(factor, dtype=float))


# enable

def awake_fraction(time, tau_wake, tau_settle, threshold):
    """Gain fraction after a rising edge at time 0: two lags, then the threshold."""
    t = np.maximum(np.asarray(time, dtype=float), 0)
    if abs(tau_wake - tau_settle) < 1e-6 * tau_wake:
        tau_settle = tau_wake * (1 + 1e-6)
    lag = 1 - (tau_wake * np.exp(-t / tau_wake) - tau_settle * np.exp(-t / tau_settle)) / (tau_wake - tau_settle)
    return smooth_threshold(lag, threshold)


def smooth_threshold(value, threshold, width=1e-4):
    """0 at 0 and 1 at 1, rising from the threshold with a rounded knee, as in the model."""
    def knee(over):
        return over + np.sqrt(over * over + width)

    return (knee(value - threshold) - knee(-threshold)) / (knee(1 - threshold) - knee(-threshold))


def ready_time(time, fraction, tolerance_db=1.0):
    """Time after which the fraction stays within tolerance_db of 1."""
    outside = np.flatnonzero(np.abs(20 * np.log10(np.maximum(fraction, 1e-12))) > tolerance_db)
    if len(outside) == len(fraction):
        raise FitError("enable: the gain never comes within 1 dB of its final value")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def fit_wake(time, envelope):
    """Lags and threshold of the enable state, fitted to the gain envelope after the edge at 0.

    The envelope is normalised to its final value. The fit weighs the shape and
    the time to come within 1 dB, which is the figure the wake row judges.
    """
    time, envelope = _check(time, envelope, "wake envelope")
    envelope = envelope.real
    if time[-1] < 10e-9:
        raise FitError("wake envelope: shorter than 10 ns")
    ready = ready_time(time, envelope)
    if ready > 0.8 * time[-1]:
        raise FitError(f"wake envelope: ready at {ready * 1e9:.3g} ns, too near the end of the run")
    best = None
    for threshold in np.linspace(0, 0.8, 17):
        for tau_wake in np.geomspace(0.5e-9, 40e-9, 40):
            for tau_settle in np.geomspace(0.5e-9, 40e-9, 40):
                fraction = awake_fraction(time, tau_wake, tau_settle, threshold)
                shape = float(np.mean((fraction - envelope) ** 2))
                late = (ready_time(time, fraction) - ready) / 1e-9 if fraction[-1] > 0.9 else 1e3
                cost = shape + 0.01 * late ** 2
                if best is None or cost < best[0]:
                    best = (cost, tau_wake, tau_settle, threshold)
    _, tau_wake, tau_settle, threshold = best
    model_ready = ready_time(time, awake_fraction(time, tau_wake, tau_settle, threshold))
    return {"tau_wake": tau_wake, "tau_settle": tau_settle, "threshold": float(threshold)}, ready, model_ready


def fit_boost(time, current, fraction, idd_on, idd_pd):
    """Amplitude and length of the boost pulse from the charge that the supply draws past the gain fraction.

    A rectangle from the edge at 0 has its centroid at half its length, so the
    length is twice the centroid of the excess current.
    """
    time, current = _check(time, current, "wake current")
    excess = current.real - (idd_pd + (idd_on - idd_pd) * np.asarray(fraction))
    charge = float(np.trapezoid(excess, time))
    if not charge > 0:
        raise FitError(f"wake current: the excess charge is {charge:.3g} C, not positive")
    centroid = float(np.trapezoid(excess * time, time)) / charge
    length = 2 * centroid
    if not 0 < length < time[-1]:
        raise FitError(f"wake current: a pulse of {length * 1e9:.3g} ns does not fit the run")
    return {"iboost": charge / length, "t_boost": length}, charge


# comparison

def gain_error_db(model_db, transistor_db):
    model_db, transistor_db = float(model_db), float(transistor_db)
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise FitError(f"gain error: {model_db} and {transistor_db} dB are not both finite")
    return abs(model_db - transistor_db)
