import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

BAND = np.linspace(3.1e9, 6e9, 40)


def impedance(**values):
    params = dict(rs_in=0.0, ls_in=1e-4 * 1e-9, l_in=3e-9, rl_in=2.0, c_in=0.5e-12, rc_in=1e-3 * 10, g_in=20e-3)
    params.update(values)
    return params, fit.input_impedance(params, BAND)


# input network

def test_known_rlc_input_is_recovered():
    truth, zin = impedance()
    params, error = fit.fit_input(BAND, zin)
    assert error < 0.01
    for name in ("l_in", "rl_in", "c_in", "g_in"):
        assert params[name] == pytest.approx(truth[name], rel=0.01)


def test_input_with_a_series_lead_is_followed():
    # a series lead and a lossy capacitance have more than one exact match in
    # band, so the impedance is held and not the element values
    _, zin = impedance(rs_in=8.0, ls_in=0.4e-9, l_in=2.5e-9, rl_in=1.5, c_in=0.9e-12, rc_in=6.0, g_in=8e-3)
    params, error = fit.fit_input(BAND, zin)
    assert error < 0.01
    assert np.max(np.abs(fit.input_impedance(params, BAND) / zin - 1)) < 0.01


def test_input_fit_refuses_garbled_data():
    _, zin = impedance()
    garbled = zin.copy()
    garbled[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND, garbled)
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND[:4], zin[:4])
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND[::-1], zin)
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND, -zin)


def test_input_fit_refuses_what_it_cant_follow():
    _, zin = impedance()
    rippled = zin * (1 + 0.3 * np.sin(BAND / 1e8))
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND, rippled)


# gain

def test_known_two_pole_gain_is_recovered():
    truth = {"k": -6.0, "fp": 3.9e9, "q": 1.4, "fz": 1.2e9, "delay": 0.0}
    response = fit.gain_response(truth, BAND)
    params, error = fit.fit_gain(BAND, response)
    assert error < 0.01
    for name in ("k", "fp", "q", "fz"):
        assert params[name] == pytest.approx(truth[name], rel=0.01)
    assert abs(params["fz2"]) > 100 * truth["fp"]
    assert abs(params["delay"]) < 1e-12


def test_known_gain_with_a_dip_in_band_is_recovered():
    # the shape of the drawn core's gain: a pair of zeros near 5.6 GHz, poles at 8.5 GHz
    truth = {"k": 2.0, "fp": 8.5e9, "q": 1.25, "fz": -7.5e9, "fz2": 5.6e9, "delay": 15e-12}
    response = fit.gain_response(truth, BAND)
    params, error = fit.fit_gain(BAND, response)
    assert error < 0.01
    for name in ("k", "fp", "q", "fz", "fz2", "delay"):
        assert params[name] == pytest.approx(truth[name], rel=0.02)


def test_second_zero_pair_carries_its_sign():
    flat = {"k": 1.0, "fp": 1e15, "q": 1.0, "fz": float("inf"), "delay": 0.0}
    at = np.array([5e9])
    assert abs(fit.gain_response({**flat, "fz2": 5e9}, at)[0]) == pytest.approx(0.0, abs=1e-6)
    assert abs(fit.gain_response({**flat, "fz2": -5e9}, at)[0]) == pytest.approx(2.0, rel=1e-6)


def test_gain_fit_takes_a_pure_delay_apart():
    truth = {"k": 4.0, "fp": 4.2e9, "q": 1.0, "fz": 2e9, "delay": 40e-12}
    params, _ = fit.fit_gain(BAND, fit.gain_response(truth, BAND))
    assert params["delay"] == pytest.approx(40e-12, rel=0.01)
    assert params["k"] == pytest.approx(4.0, rel=0.01)


def test_gain_fit_refuses_missing_or_flat_data():
    response = fit.gain_response({"k": 3.0, "fp": 4e9, "q": 1.0, "fz": 1e9, "delay": 0.0}, BAND)
    with pytest.raises(fit.FitError):
        fit.fit_gain(BAND[:3], response[:3])
    with pytest.raises(fit.FitError):
        fit.fit_gain(BAND, np.zeros_like(response))
    with pytest.raises(fit.FitError):
        fit.fit_gain(BAND, response[:-1])


def test_output_resistance_takes_the_load_off():
    s = 2j * np.pi * BAND
    loaded = 1 / (1 / 40.0 + s * 150e-15)
    assert fit.output_resistance(BAND, loaded) == pytest.approx(40.0, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.output_resistance(BAND, -loaded)


# noise

def test_known_noise_densities_are_recovered():
    _, zin = impedance(rs_in=10.0, c_in=0.8e-12)
    truth = {"f_low": 1e9, "sv": 2e-19, "sv_rate": 0.0, "sv_low": 6e-19, "si": 0.0, "si_rate": 3e-23, "si_low": 0.0}
    factor = fit.model_noise_factor(truth, BAND, zin)
    params, error = fit.fit_noise(BAND, factor, zin)
    assert error < 0.01
    assert params["f_low"] == 1e9
    for name in ("sv", "sv_low", "si_rate"):
        assert params[name] == pytest.approx(truth[name], rel=0.01)


def test_noise_fit_refuses_a_factor_below_one():
    _, zin = impedance()
    with pytest.raises(fit.FitError):
        fit.fit_noise(BAND, np.full(len(BAND), 0.9), zin)
    with pytest.raises(fit.FitError):
        fit.fit_noise(BAND, np.full(len(BAND) - 1, 2.0), zin)


def test_white_source_noise_reads_its_own_figure():
    # a source current of 4 k T0 / Rs doubles the source's noise: F = 2
    _, zin = impedance()
    density = 4 * fit.BOLTZMANN * fit.T0 / 50.0
    params = {"f_low": 1e9, "sv": 0.0, "sv_rate": 0.0, "sv_low": 0.0, "si": density, "si_rate": 0.0, "si_low": 0.0}
    factor = fit.model_noise_factor(params, BAND, zin)
    assert np.allclose(factor, 2.0, rtol=1e-9)


# enable

TIME = np.arange(0, 60e-9, 0.2e-9)


def test_known_wake_is_recovered():
    envelope = fit.awake_fraction(TIME, 4e-9, 9e-9, 0.3)
    enable, ready, model_ready = fit.fit_wake(TIME, envelope)
    assert model_ready == pytest.approx(ready, abs=0.5e-9)
    fitted = fit.awake_fraction(TIME, enable["tau_wake"], enable["tau_settle"], enable["threshold"])
    assert np.max(np.abs(fitted - envelope)) < 0.05


def test_ready_time_is_where_the_gain_stays_within_one_db():
    fraction = 1 - np.exp(-TIME / 5e-9)
    # 1 dB under final is 0.891, reached at 5 ns * ln(1 / 0.109)
    assert fit.ready_time(TIME, fraction) == pytest.approx(5e-9 * np.log(1 / (1 - 10 ** (-1 / 20))), abs=0.2e-9)


def test_wake_fit_refuses_an_envelope_that_never_settles():
    with pytest.raises(fit.FitError):
        fit.fit_wake(TIME, np.full(len(TIME), 0.5))
    with pytest.raises(fit.FitError):
        fit.fit_wake(TIME[:20], fit.awake_fraction(TIME[:20], 1e-9, 1e-9, 0.0))


def test_boost_pulse_charge_and_length():
    fraction = fit.awake_fraction(TIME, 3e-9, 3e-9, 0.0)
    base = 1e-6 + (4e-3 - 1e-6) * fraction
    pulse = np.where(TIME < 14e-9, 3e-3, 0.0)
    boost, charge = fit.fit_boost(TIME, base + pulse, fraction, 4e-3, 1e-6)
    assert charge == pytest.approx(42e-12, rel=0.02)
    assert boost["t_boost"] == pytest.approx(14e-9, rel=0.03)
    assert boost["iboost"] == pytest.approx(3e-3, rel=0.03)
    with pytest.raises(fit.FitError):
        fit.fit_boost(TIME, base - pulse, fraction, 4e-3, 1e-6)


# error figure

def test_gain_error_is_the_magnitude_in_either_order():
    assert fit.gain_error_db(12.5, 13.25) == pytest.approx(0.75)
    assert fit.gain_error_db(13.25, 12.5) == pytest.approx(0.75)
    assert fit.gain_error_db(-3.0, 3.0) == pytest.approx(6.0)
    with pytest.raises(fit.FitError):
        fit.gain_error_db(float("nan"), 12.0)
