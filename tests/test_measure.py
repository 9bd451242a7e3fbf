"""Tests of scripts/measure.py on signals and networks with known answers."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
sys.modules["measure"] = measure
_spec.loader.exec_module(measure)

BAND_LOW, BAND_HIGH = measure.LNA_BAND
K = measure.BOLTZMANN
T0 = 290.0


def run_cli(*args):
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True, text=True, env=env, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write(path, scale_name, scale, vectors):
    measure.write_wrdata(path, scale_name, scale, vectors)
    return path


def jittered_time(stop, step, seed=1, breakpoints=()):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])

    # like ngspice, put a time point on every source corner
    time = np.union1d(time[time < stop - 0.1 * step], [*breakpoints, stop])
    return time


def ramp(time, start, edge):
    return np.clip((time - start) / edge, 0.0, 1.0)


# reader

def test_reader_pairs_complex_columns_of_ngspice_output():
    trace = measure.read_wrdata(CASES / "attenuator_ac.txt", "frequency")

    assert trace.scale_name == "frequency"
    assert list(trace.vectors) == ["v(src)", "v(rfin)", "v(out)"]
    assert trace.scale[0] == pytest.approx(3.0e9)
    assert np.all(trace.complex("V(SRC)") == 1.0)
    rfin = trace.complex("v(rfin)")
    assert rfin[0].real == pytest.approx(0.4995, abs=1e-3)
    assert rfin[0].imag < 0


def test_writer_reproduces_ngspice_layout(tmp_path):
    for name in ("attenuator_ac.txt", "attenuator_noise.txt", "attenuator_sp.txt"):
        trace = measure.read_wrdata(CASES / name)
        copy = tmp_path / name
        measure.write_wrdata(copy, trace.scale_name, trace.scale, trace.vectors)
        assert copy.read_text() == (CASES / name).read_text()


def test_reader_finds_bare_node_names(tmp_path):
    path = write(tmp_path / "t.txt", "time", [0.0, 1e-9], {"OUT": [1.0, 2.0]})
    trace = measure.read_wrdata(path, "time")
    assert list(trace.real("v(out)")) == [1.0, 2.0]


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" frequency v(out)\n", "no data"),
    (" 1.0 2.0\n 2.0 3.0\n", "no header"),
    (" frequency v(out)\n 1e9 0.5\n 2e9 0.5 0.1\n", "3 fields"),
    (" frequency v(out)\n 1e9 0.5\n 2e9 0.5x\n", "line 3"),
    (" frequency v(out)\n 1e9 0.5\n 2e9 nan\n", "NaN"),
    (" frequency v(out)\n 1e9 0.5\n\n 2e9 0.5\n", "blank line"),
    (" frequency v(out) v(out) frequency v(in) v(in)\n 1e9 1 0 1e9 1 0\n", "wr_singlescale"),
    (" frequency v(out)\n 2e9 0.5\n 1e9 0.5\n", "increasing"),
])
def test_reader_rejects_bad_files(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.read_wrdata(path)


def test_reader_checks_the_scale(tmp_path):
    path = write(tmp_path / "t.txt", "time", [0.0, 1e-9], {"v(out)": [1.0, 2.0]})
    with pytest.raises(measure.MeasureError, match="expected 'frequency'"):
        measure.read_wrdata(path, "frequency")


# gain and match

def test_gain_of_known_dividers():
    source = 2.0 * np.exp(0.3j)
    # a matched through gives half the open-circuit voltage, which is 0 dB
    assert measure.gain_db(source / 2, source) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_db(source * np.exp(-2j), source) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.gain_db(source / 20, source) == pytest.approx(-20.0, abs=1e-9)
    gains = measure.gain_db(np.array([1.0, 5.0]), np.array([2.0, 1.0]))
    assert gains == pytest.approx([0.0, 20.0], abs=1e-9)


@pytest.mark.parametrize("load, expected", [
    (200.0, 20 * math.log10(0.6)),
    (50.0 / 3, 20 * math.log10(0.5)),
    (50j, 0.0),
])
def test_s11_of_known_loads(load, expected):
    source = 2.0 * np.exp(-0.7j)
    rfin = source * load / (load + 50)
    assert measure.s11_db(rfin, source) == pytest.approx(expected, abs=1e-9)
    assert measure.impedance_s11_db(load) == pytest.approx(expected, abs=1e-9)


def test_s11_of_a_match_is_floored():
    assert measure.s11_db(1.0, 2.0) == pytest.approx(-300.0)
    assert measure.impedance_s11_db(75.0, 75.0) == pytest.approx(-300.0)
    assert measure.impedance_s11_db(150.0, 75.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


@pytest.mark.parametrize("function, args, reason", [
    (measure.gain_db, (1.0, 0.0), "source is zero"),
    (measure.gain_db, ([1.0, 2.0], [1.0, 0.0]), "source is zero at 1 points"),
    (measure.gain_db, ([1.0, np.nan], 1.0), "not finite"),
    (measure.gain_db, ([1.0, 2.0], [1.0, 2.0, 3.0]), "do not match"),
    (measure.gain_db, ([], 1.0), "no points"),
    (measure.s11_db, (0.5, 0.0), "source is zero"),
    (measure.s11_db, (np.inf, 1.0), "not finite"),
    (measure.impedance_s11_db, (-50.0,), "without bound"),
    (measure.impedance_s11_db, (50.0, 0.0), "must be positive"),
    (measure.impedance_s11_db, (complex(np.nan, 1),), "not finite"),
])
def test_gain_and_match_refuse_bad_input(function, args, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        function(*args)


# run folders

@pytest.mark.parametrize("name, kind", [
    ("cells_extracted.spice", "extracted"),
    ("cells_schematic.spice", "schematic"),
])
def test_netlist_kind_of_signoff_cell_lists(name, kind):
    assert measure.netlist_kind(CASES / name) == kind


@pytest.mark.parametrize("name, reason", [
    ("missing.spice", "no such file"),
    ("cells_truncated.spice", "no lna_core among the cells"),
    ("cells_binary.spice", "cannot read"),
    ("attenuator.cir", "no lna_core among the cells"),
])
def test_netlist_kind_refuses(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.netlist_kind(CASES / name)


# ac

def ac_file(path, freq, gain_db, gamma):
    source = 2.0 * np.exp(0.3j) * np.ones_like(freq)
    rfin = source * (1 + gamma) / 2
    out = source / 2 * 10 ** (gain_db / 20) * np.exp(-1.1j * freq / 1e9)
    return write(path, "frequency", freq, {"v(src)": source, "v(rfin)": rfin, "v(out)": out})


def test_ac_gain_of_two_and_resistive_loads(tmp_path):
    freq = np.linspace(3e9, 6.5e9, 36)
    gain_db = np.full_like(freq, 20 * math.log10(2))

    for load in (100.0, 25.0):
        gamma = np.full(freq.shape, (load - 50) / (load + 50), dtype=complex)
        result = measure.measure_ac(measure.read_wrdata(ac_file(tmp_path / "ac.txt", freq, gain_db, gamma)))
        assert result.figures["gain_db"] == pytest.approx(6.0206, abs=1e-4)
        assert result.figures["s11_db"] == pytest.approx(-9.5424, abs=1e-4)


def band_sweep(worst_at_low_edge):
    """Sweep from 2 to 7 GHz and the position in band, 0 where the worst point is."""
    freq = np.linspace(2e9, 7e9, 51)
    position = (freq - BAND_LOW) / (BAND_HIGH - BAND_LOW)
    if not worst_at_low_edge:
        position = 1 - position
    return freq, position


@pytest.mark.parametrize("worst_at_low_edge", [True, False])
def test_ac_picks_the_worst_point_in_band(tmp_path, worst_at_low_edge):
    freq, position = band_sweep(worst_at_low_edge)
    in_band = (position >= 0) & (position <= 1)

    # out of band both figures are worse than anywhere in band
    gain_db = np.where(in_band, 10 + 8 * position, 0.0)
    s11_db = np.where(in_band, -8 - 10 * position, -1.0)
    gamma = 10 ** (s11_db / 20) * np.exp(1j * position)

    result = measure.measure_ac(measure.read_wrdata(ac_file(tmp_path / "ac.txt", freq, gain_db, gamma)))
    assert result.figures["gain_db"] == pytest.approx(10.0, abs=1e-6)
    assert result.figures["s11_db"] == pytest.approx(-8.0, abs=1e-6)


@pytest.mark.parametrize("shape, ripple", [
    ("flat", 0.0),
    ("rising", 3.0),
    ("falling", 3.0),
    ("peaked", 2.5),
])
def test_ac_gain_ripple(tmp_path, shape, ripple):
    freq, position = band_sweep(True)
    in_band = (position >= 0) & (position <= 1)
    in_band_gain = {
        "flat": np.full_like(position, 12.0),
        "rising": 10 + 3 * position,
        "falling": 13 - 3 * position,
        "peaked": 13.5 - 2.5 * np.abs(freq - 5e9) / (5e9 - BAND_LOW),
    }[shape]

    # out of band the gain lies both above and below every in-band value
    gain_db = np.where(in_band, in_band_gain, np.where(freq < BAND_LOW, 20.0, 0.0))
    gamma = np.full(freq.shape, 0.1 + 0j)

    result = measure.measure_ac(measure.read_wrdata(ac_file(tmp_path / "ac.txt", freq, gain_db, gamma)))
    assert result.figures["gain_ripple_db"] == pytest.approx(ripple, abs=1e-6)
    assert result.figures["gain_db"] == pytest.approx(in_band_gain[in_band].min(), abs=1e-6)


def test_ac_of_ngspice_attenuator_with_pad():
    trace = measure.read_wrdata(CASES / "attenuator_ac.txt")
    freq = trace.scale[(trace.scale >= BAND_LOW) & (trace.scale <= BAND_HIGH)]
    pad = 2j * np.pi * freq * 80e-15
    zin = 1 / (pad + 1 / 50)
    gain_db = 20 * np.log10(2 * np.abs(zin / (zin + 50)) / math.sqrt(2))
    s11_db = 20 * np.log10(np.abs((zin - 50) / (zin + 50)))

    result = measure.measure_ac(trace)
    assert result.figures["gain_db"] == pytest.approx(gain_db.min(), abs=1e-5)
    assert result.figures["gain_ripple_db"] == pytest.approx(gain_db.max() - gain_db.min(), abs=1e-5)
    assert result.figures["s11_db"] == pytest.approx(s11_db.max(), abs=1e-4)


@pytest.mark.parametrize("start, stop, points, reason", [
    (3.2e9, 6.5e9, 30, "needs"),
    (3.0e9, 5.9e9, 30, "needs"),
    (3.0e9, 6.5e9, 4, "only"),
])
def test_ac_band_not_covered(tmp_path, start, stop, points, reason):
    freq = np.linspace(start, stop, points)
    path = ac_file(tmp_path / "ac.txt", freq, np.zeros(points), np.zeros(points, dtype=complex))
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_ac(measure.read_wrdata(path))


def test_ac_band_edges_have_tolerance(tmp_path):
    freq = np.linspace(3.102e9, 5.995e9, 20)
    path = ac_file(tmp_path / "ac.txt", freq, np.zeros(20), np.zeros(20, dtype=complex))
    assert measure.measure_ac(measure.read_wrdata(path)).figures["gain_db"] == pytest.approx(0.0, abs=1e-6)


# noise

def attenuator_inoise(loss_db, rs=50.0):
    """Source-referred noise voltage of a matched T attenuator by nodal analysis."""
    voltage_ratio = 10 ** (loss_db / 20)
    series = rs * (voltage_ratio - 1) / (voltage_ratio + 1)
    shunt = 2 * rs * voltage_ratio / (voltage_ratio ** 2 - 1)

    # nodes: input, middle, output; source and load are noiseless
    g = np.zeros((3, 3))
    for a, b, r in ((0, 1, series), (1, 2, series), (1, None, shunt), (0, None, rs), (2, None, rs)):
        g[a, a] += 1 / r
        if b is not None:
            g[b, b] += 1 / r
            g[a, b] -= 1 / r
            g[b, a] -= 1 / r
    z = np.linalg.inv(g)

    gain = z[2, 0] / rs
    output = 0.0
    for a, b, r in ((0, 1, series), (1, 2, series), (1, None, shunt)):
        transfer = z[2, a] - (z[2, b] if b is not None else 0.0)
        output += transfer ** 2 * 4 * K * T0 / r
    return math.sqrt(output) / gain


def test_noise_of_matched_3db_attenuator(tmp_path):
    freq = np.linspace(3e9, 6.5e9, 20)
    inoise = np.full_like(freq, attenuator_inoise(10 * math.log10(2)))
    path = write(tmp_path / "noise.txt", "frequency", freq, {"inoise_spectrum": inoise})

    assert measure.measure_noise(measure.read_wrdata(path)).figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert measure.measure_noise(measure.read_wrdata(CASES / "attenuator_noise.txt")).figures["nf_db"] == \
        pytest.approx(3.0103, abs=1e-4)


def test_noise_follows_source_resistance(tmp_path):
    freq = np.linspace(3e9, 6.5e9, 20)
    inoise = np.full_like(freq, math.sqrt(4 * K * T0 * 100))
    path = write(tmp_path / "noise.txt", "frequency", freq, {"inoise_spectrum": inoise})

    assert measure.measure_noise(measure.read_wrdata(path), rs=100).figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert measure.measure_noise(measure.read_wrdata(path), rs=50).figures["nf_db"] == pytest.approx(4.7712, abs=1e-4)


@pytest.mark.parametrize("worst_at_low_edge", [True, False])
def test_noise_picks_the_worst_point_in_band(tmp_path, worst_at_low_edge):
    freq, position = band_sweep(worst_at_low_edge)
    nf_db = np.where((position >= 0) & (position <= 1), 4 - 2 * position, 10.0)
    inoise = np.sqrt((10 ** (nf_db / 10) - 1) * 4 * K * T0 * 50)
    path = write(tmp_path / "noise.txt", "frequency", freq, {"inoise_spectrum": inoise})

    assert measure.measure_noise(measure.read_wrdata(path)).figures["nf_db"] == pytest.approx(4.0, abs=1e-6)


# stability

def sparam_file(path, freq, s11, s21, s12, s22):
    shape = np.ones_like(freq, dtype=complex)
    vectors = {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}
    return write(path, "frequency", freq, {name: value * shape for name, value in vectors.items()})


def test_mu_of_passive_and_active_networks(tmp_path):
    freq = np.linspace(0.1e9, 20e9, 12)

    attenuator = sparam_file(tmp_path / "a.txt", freq, 0, 1 / math.sqrt(2), 1 / math.sqrt(2), 0)
    assert measure.measure_sparam(measure.read_wrdata(attenuator)).figures["mu_min"] == pytest.approx(2.0)

    # unilateral: mu = 1 / |S22|
    unilateral = sparam_file(tmp_path / "u.txt", freq, 0.5j, 4.0, 0.0, -0.4)
    assert measure.measure_sparam(measure.read_wrdata(unilateral)).figures["mu_min"] == pytest.approx(2.5)

    reflective = sparam_file(tmp_path / "r.txt", freq, 1.2, 5.0, 0.01, 0.1)
    assert measure.measure_sparam(measure.read_wrdata(reflective)).figures["mu_min"] < 1


def test_mu_of_ngspice_attenuator():
    result = measure.measure_sparam(measure.read_wrdata(CASES / "attenuator_sp.txt"))
    assert result.figures["mu_min"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("worst_at_low_edge", [True, False])
def test_mu_picks_the_worst_point_in_band(tmp_path, worst_at_low_edge):
    low, high = measure.STABILITY_BAND
    freq = np.linspace(0.05e9, 21e9, 80)
    freq = np.sort(np.concatenate([freq, [low, high]]))
    position = (freq - low) / (high - low)
    if not worst_at_low_edge:
        position = 1 - position
    loss_db = np.where((position >= 0) & (position <= 1), 1 + 5 * position, 0.1)
    s21 = 10 ** (-loss_db / 20)
    path = sparam_file(tmp_path / "s.txt", freq, 0, s21, s21, 0)

    assert measure.measure_sparam(measure.read_wrdata(path)).figures["mu_min"] == pytest.approx(10 ** 0.1)


def test_mu_band_not_covered(tmp_path):
    freq = np.linspace(1e9, 20e9, 20)
    path = sparam_file(tmp_path / "s.txt", freq, 0, 0.5, 0.5, 0)
    with pytest.raises(measure.MeasureError, match="needs"):
        measure.measure_sparam(measure.read_wrdata(path))


# intermodulation

F1, F2 = 5.15e9, 5.25e9
A1 = 10.0
A_IP3 = 0.2
A3 = -4 * A1 / (3 * A_IP3 ** 2)
LEVELS = (-45, -40, -35)


def input_amplitude(pin_dbm):
    # per-tone amplitude at a matched input, half the open-circuit source amplitude
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_file(path, pin_dbm, a3=A3, stop=30e-9, seed=1):
    """A memoryless y = a1 x + a3 x^3 on a 1 ps grid, written as the iip3 bench writes it."""
    amplitude = input_amplitude(pin_dbm)
    time = jittered_time(stop, 1e-12, seed)
    x = amplitude * (np.cos(2 * np.pi * F1 * time + 0.4) + np.cos(2 * np.pi * F2 * time - 1.0))
    return write(path, "time", time, {"out": 0.3 + A1 * x + a3 * x ** 3})


def tones_file(path, fund, im3, stop=30e-9, seed=1, noise=0.0):
    """Both tones at the amplitude fund and both IM3 products at im3, in volts."""
    time = jittered_time(stop, 1e-12, seed)
    out = 0.3 + fund * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 1.0))
    out += im3 * (np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.3) + np.cos(2 * np.pi * (2 * F2 - F1) * time))
    out += noise * np.random.default_rng(seed).standard_normal(len(time))
    return write(path, "time", time, {"out": out})


def cubic_intercept(pin_dbm, a3=A3):
    amplitude = input_amplitude(pin_dbm)
    fund = abs(A1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    im3 = 3 / 4 * abs(a3) * amplitude ** 3
    return pin_dbm + 10 * math.log10(fund / im3)


def iip3_of(paths, pins):
    return measure.measure_iip3([measure.read_wrdata(path) for path in paths], list(pins))


@pytest.mark.parametrize("sign", [1, -1], ids=["compressive", "expansive"])
@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1], LEVELS[1:]], ids=["rising", "falling", "two"])
def test_iip3_of_cubic(tmp_path, sign, levels):
    paths = [cubic_file(tmp_path / f"{index}.txt", pin, sign * A3, seed=index + 1)
             for index, pin in enumerate(levels)]
    result = iip3_of(paths, levels)

    # small-signal intercept of the cubic: A^2 = 4/3 |a1/a3| per tone at the input
    ideal = 10 * math.log10(A_IP3 ** 2 / (2 * 50) / 1e-3)
    expected = np.mean([cubic_intercept(pin, sign * A3) for pin in levels])
    assert ideal == pytest.approx(-3.979, abs=1e-3)
    assert result.figures["iip3_dbm"] == pytest.approx(expected, abs=1e-3)
    assert result.figures["iip3_dbm"] == pytest.approx(ideal, abs=0.02)
    assert "IM3 3.000 dB/dB" in "\n".join(result.notes)


def test_available_power_convention():
    assert measure.available_power_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def level_files(tmp_path, fund_slopes, im3_slopes, pins=LEVELS):
    """Files whose fundamental and IM3 grow with the given slopes between neighbouring levels."""
    fund_db, im3_db = [-40.0], [-100.0]
    for step, fund_slope, im3_slope in zip(np.diff(pins), fund_slopes, im3_slopes):
        fund_db.append(fund_db[-1] + fund_slope * step)
        im3_db.append(im3_db[-1] + im3_slope * step)
    return [tones_file(tmp_path / f"{index}.txt", 10 ** (fund / 20), 10 ** (im3 / 20), seed=index + 1)
            for index, (fund, im3) in enumerate(zip(fund_db, im3_db))]


@pytest.mark.parametrize("fund_slopes, im3_slopes", [
    ((0.85, 1.15), (2.75, 3.25)),
    ((1.15, 0.85), (3.25, 2.75)),
])
def test_iip3_slopes_within_tolerance(tmp_path, fund_slopes, im3_slopes):
    result = iip3_of(level_files(tmp_path, fund_slopes, im3_slopes), LEVELS)

    # lines of slope 1 and 3 through the mean of the levels
    fund_db = np.array([-40.0, -40 + 5 * fund_slopes[0], -40 + 5 * sum(fund_slopes)])
    im3_db = np.array([-100.0, -100 + 5 * im3_slopes[0], -100 + 5 * sum(im3_slopes)])
    pins = np.array(LEVELS, dtype=float)
    expected = np.mean(pins + (fund_db - im3_db) / 2)
    assert result.figures["iip3_dbm"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("fund_slopes, im3_slopes, reason", [
    ((1.0, 1.0), (3.0, 2.6), "IM3 grows 2.600 dB/dB from -40 to -35 dBm"),
    ((1.0, 1.0), (2.6, 3.0), "IM3 grows 2.600 dB/dB from -45 to -40 dBm"),
    ((1.0, 1.0), (3.4, 3.0), "IM3 grows 3.400 dB/dB from -45 to -40 dBm"),
    ((1.0, 0.75), (3.0, 3.0), "fundamental grows 0.750 dB/dB from -40 to -35 dBm"),
    ((0.75, 1.0), (3.0, 3.0), "fundamental grows 0.750 dB/dB from -45 to -40 dBm"),
    ((1.25, 1.0), (3.0, 3.0), "fundamental grows 1.250 dB/dB from -45 to -40 dBm"),
])
def test_iip3_fails_where_a_slope_does_not_hold(tmp_path, fund_slopes, im3_slopes, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        iip3_of(level_files(tmp_path, fund_slopes, im3_slopes), LEVELS)


def test_iip3_fails_where_the_cubic_compresses(tmp_path):
    # at -14 dBm the cubic has lost 3 dB of gain, so the fundamental grows
    # about 0.6 dB/dB from -20 dBm
    paths = [cubic_file(tmp_path / f"{pin}.txt", pin) for pin in (-20, -14)]
    with pytest.raises(measure.MeasureError, match="fundamental grows 0.599"):
        iip3_of(paths, (-20, -14))


def test_iip3_fails_on_levels_that_compress(tmp_path):
    # -35 and -25 dBm on the first-cut schematic at tt, where the fundamental
    # grows 9.1 dB and IM3 24.1 dB
    fund = (10 ** (-28.87 / 20), 10 ** (-19.75 / 20))
    im3 = (10 ** (-70.33 / 20), 10 ** (-46.24 / 20))
    paths = [tones_file(tmp_path / f"{index}.txt", fund[index], im3[index]) for index in range(2)]
    with pytest.raises(measure.MeasureError, match="IM3 grows 2.409 dB/dB"):
        iip3_of(paths, (-35, -25))


def test_iip3_fails_at_numerical_floor(tmp_path):
    paths = [cubic_file(tmp_path / f"{pin}.txt", pin, a3=0.0) for pin in LEVELS]
    with pytest.raises(measure.MeasureError, match="numerical floor"):
        iip3_of(paths, LEVELS)


@pytest.mark.parametrize("noise, fails", [(1e-6, False), (1e-5, True)])
def test_iip3_needs_40db_over_the_floor(tmp_path, noise, fails):
    # IM3 is 10 uV at the lowest level. White noise of 1 uV on the 1 ps grid
    # puts the floor 50 dB under it, and of 10 uV 30 dB under it.
    paths = [tones_file(tmp_path / f"{index}.txt", 1e-2 * 10 ** (index * 5 / 20), 1e-5 * 10 ** (index * 15 / 20),
                        seed=index + 1, noise=noise)
             for index in range(3)]
    if fails:
        with pytest.raises(measure.MeasureError, match="needs 40 dB"):
            iip3_of(paths, LEVELS)
    else:
        assert iip3_of(paths, LEVELS).figures["iip3_dbm"] == pytest.approx(-15.0, abs=0.05)


def test_iip3_fails_without_a_tone(tmp_path):
    time = jittered_time(30e-9, 1e-12)
    one_tone = 0.1 * np.cos(2 * np.pi * F1 * time) + 1e-3 * np.cos(2 * np.pi * 5.05e9 * time)
    paths = [cubic_file(tmp_path / "low.txt", -45), write(tmp_path / "high.txt", "time", time, {"out": one_tone})]
    with pytest.raises(measure.MeasureError, match="5.25 GHz is absent"):
        iip3_of(paths, (-45, -40))


def test_iip3_needs_20ns(tmp_path):
    paths = [cubic_file(tmp_path / "low.txt", -45), cubic_file(tmp_path / "high.txt", -40, stop=19e-9)]
    with pytest.raises(measure.MeasureError, match="needs the last 20 ns"):
        iip3_of(paths, (-45, -40))


@pytest.mark.parametrize("pins, reason", [
    ((-45,), "2 files for 1 input levels"),
    ((-45, -45), "input levels repeat"),
])
def test_iip3_levels_must_match_the_files(tmp_path, pins, reason):
    paths = [cubic_file(tmp_path / f"{index}.txt", -45 + 5 * index) for index in range(2)]
    with pytest.raises(measure.MeasureError, match=reason):
        iip3_of(paths, pins)


def test_iip3_tones_must_be_two_bins_apart(tmp_path):
    paths = [cubic_file(tmp_path / f"{index}.txt", -45 + 5 * index) for index in range(2)]
    traces = [measure.read_wrdata(path) for path in paths]
    with pytest.raises(measure.MeasureError, match="cannot be told apart"):
        measure.measure_iip3(traces, [-45, -40], F1, F1 + 50e6)


def test_iip3_needs_two_levels(tmp_path):
    with pytest.raises(measure.MeasureError, match="at least two input levels"):
        iip3_of([cubic_file(tmp_path / "only.txt", -45)], (-45,))


# wake-up

F0 = 5e9
SETTLE_TO_1DB = math.log(1 / (1 - 10 ** (-1 / 20)))


def wake_file(path, envelopes, segments=((5e-9, 35e-9), (45e-9, 80e-9)), stop=80e-9, drift=0.0):
    time = jittered_time(stop, 2e-12)
    enable = np.zeros_like(time)
    out = 0.3 + drift * (1 - np.exp(-time / 15e-9))
    for (start, end), envelope in zip(segments, envelopes):
        enable += ramp(time, start - 25e-12, 50e-12) - ramp(time, end - 25e-12, 50e-12)
        inside = (time >= start) & (time < end)
        out += np.where(inside, envelope(np.maximum(time - start, 0)), 0) * np.sin(2 * np.pi * F0 * time + 0.5)
    return write(path, "time", time, {"v(out)": out, "v(en)": 1.2 * enable})


def rising(tau, amplitude=0.1):
    return lambda t: amplitude * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("first_tau, second_tau", [(1.5e-9, 0.7e-9), (0.7e-9, 1.5e-9)])
def test_wake_reports_the_slower_segment(tmp_path, first_tau, second_tau):
    path = wake_file(tmp_path / "wake.txt", [rising(first_tau), rising(second_tau)])
    result = measure.measure_wake(measure.read_wrdata(path), F0)

    # a cycle reads the envelope near its middle, so allow most of a period
    assert result.figures["t_ready_ns"] == pytest.approx(1.5 * SETTLE_TO_1DB, abs=0.15)


def test_wake_of_overshooting_envelope_and_drift(tmp_path):
    overshoot = lambda t: 0.05 * (1 + np.exp(-t / 1e-9))
    path = wake_file(tmp_path / "wake.txt", [overshoot, rising(0.5e-9)], drift=0.2)
    result = measure.measure_wake(measure.read_wrdata(path), F0)

    expected = math.log(1 / (10 ** (1 / 20) - 1))
    assert result.figures["t_ready_ns"] == pytest.approx(expected, abs=0.15)


def test_wake_of_slow_recharge_in_the_bench_timing(tmp_path):
    # vb2 recharging with 42 ns and no boost, EN as in benches/wake.sp
    path = wake_file(tmp_path / "wake.txt", [rising(42e-9), rising(1e-9)],
                     segments=((5e-9, 125e-9), (135e-9, 200e-9)), stop=200e-9)
    result = measure.measure_wake(measure.read_wrdata(path), F0)

    tail = np.linspace(114.5e-9, 119.5e-9, 1001)
    final = np.mean(1 - np.exp(-tail / 42e-9))
    expected = -42 * math.log(1 - 10 ** (-1 / 20) * final)
    assert expected == pytest.approx(75.9, abs=0.1)
    assert result.figures["t_ready_ns"] == pytest.approx(expected, abs=0.3)
    assert not any(note.startswith("note:") for note in result.notes)


def ramping(t):
    return 0.1 * t / 30e-9


@pytest.mark.parametrize("envelopes, unsettled", [
    ([rising(40e-9), rising(1e-9)], 1),
    ([rising(1e-9), rising(40e-9)], 2),
    ([ramping, rising(1e-9)], 1),
    ([rising(1e-9), ramping], 2),
])
def test_wake_of_an_envelope_that_never_settles(tmp_path, envelopes, unsettled):
    path = wake_file(tmp_path / "wake.txt", envelopes)
    result = measure.measure_wake(measure.read_wrdata(path), F0)

    # the first ends half a ns before EN falls, the second with the file
    length = {1: 30 - measure.WAKE_EDGE_GUARD * 1e9, 2: 35.0}[unsettled]
    assert result.figures["t_ready_ns"] == pytest.approx(length, abs=0.02)
    notes = [note for note in result.notes if note.startswith("note:")]
    assert len(notes) == 1
    assert f"segment {unsettled} ends unsettled" in notes[0] and "lower bound" in notes[0]


def test_cli_wake_marks_a_lower_bound(tmp_path):
    path = wake_file(tmp_path / "wake.txt", [rising(1e-9), ramping])
    done = run_cli("wake", path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_ready_ns"] == pytest.approx(35.0, abs=0.02)
    assert "lower bound" in done.stderr


@pytest.mark.parametrize("segments, envelopes, reason", [
    (((5e-9, 80e-9),), [rising(1e-9)], "1 rising edges"),
    (((5e-9, 35e-9), (65e-9, 80e-9)), [rising(1e-9), rising(1e-9)], "lasts 15 ns"),
    (((5e-9, 35e-9), (45e-9, 80e-9)), [rising(1e-9), lambda t: 0 * t], "no signal"),
])
def test_wake_failures(tmp_path, segments, envelopes, reason):
    path = wake_file(tmp_path / "wake.txt", envelopes, segments)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_wake(measure.read_wrdata(path), F0)


# step response

T_STEP = 2e-9


def step_response(time, ring, tail=5e-9):
    after = np.maximum(time - T_STEP, 0)
    return 0.2 + ramp(time, T_STEP, 20e-12) * (0.05 * np.exp(-after / tail) + ring(after))


def step_file(path, ring, stop=10e-9):
    time = jittered_time(stop, 1e-12, breakpoints=(T_STEP, T_STEP + 20e-12))
    return write(path, "time", time, {"v(out)": step_response(time, ring)})


def expected_ringing(ring):
    first = np.linspace(T_STEP, T_STEP + 1e-9, 100001)
    peak = np.max(np.abs(step_response(first, ring) - step_response(np.array([T_STEP]), ring)))
    window = np.linspace(3e-9, 5e-9, 100001)
    return 20 * math.log10(np.max(np.abs(ring(window))) / peak)


@pytest.mark.parametrize("stop", [10e-9, 7e-9])
def test_step_tail_is_not_ringing(tmp_path, stop):
    path = step_file(tmp_path / "step.txt", lambda t: 0 * t, stop)
    assert measure.measure_step(measure.read_wrdata(path), T_STEP).figures["ringing_db"] < -60


@pytest.mark.parametrize("stop", [10e-9, 7e-9])
@pytest.mark.parametrize("ring", [
    lambda t: 5e-3 * np.sin(2 * np.pi * 5e9 * t),
    lambda t: 20e-3 * np.exp(-t / 2e-9) * np.sin(2 * np.pi * 5e9 * t),
], ids=["sustained", "decaying"])
def test_step_ringing(tmp_path, ring, stop):
    path = step_file(tmp_path / "step.txt", ring, stop)
    result = measure.measure_step(measure.read_wrdata(path), T_STEP)
    assert result.figures["ringing_db"] == pytest.approx(expected_ringing(ring), abs=0.05)


def test_step_needs_5ns_after_the_step(tmp_path):
    step_file(tmp_path / "step.txt", lambda t: 0 * t, stop=6e-9)
    with pytest.raises(measure.MeasureError, match="needs 5 ns"):
        measure.measure_step(measure.read_wrdata(tmp_path / "step.txt"), T_STEP)


# command line

def test_cli_prints_only_figures():
    done = run_cli("ac", CASES / "attenuator_ac.txt")
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == ["gain_db", "gain_ripple_db", "s11_db"]


def test_cli_iip3_reports_slopes_on_stderr(tmp_path, capsys):
    paths = [str(cubic_file(tmp_path / f"{pin}.txt", pin)) for pin in LEVELS]
    status = measure.main(["iip3", *paths, "--pin", *map(str, LEVELS)])
    captured = capsys.readouterr()
    assert status == 0
    assert list(figures(captured.out)) == ["iip3_dbm"]
    assert "slopes from -45 to -40 dBm" in captured.err


def test_cli_iip3_fails_on_a_slope(tmp_path):
    paths = level_files(tmp_path, (1.0, 1.0), (3.0, 2.0))
    done = run_cli("iip3", *paths, "--pin", *LEVELS)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "IM3 grows 2.000 dB/dB" in done.stderr


def bad_inputs(tmp_path):
    freq = np.linspace(3e9, 6.5e9, 30)
    good = ac_file(tmp_path / "good.txt", freq, np.zeros(30), np.zeros(30, dtype=complex))
    lines = good.read_text().splitlines()

    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + [lines[5][:20]] + lines[6:]) + "\n")
    write(tmp_path / "column.txt", "frequency", freq, {"v(src)": freq + 0j, "v(out)": freq + 0j})
    short = freq[freq < 5e9]
    ac_file(tmp_path / "band.txt", short, np.zeros(len(short)), np.zeros(len(short), dtype=complex))
    step_file(tmp_path / "short.txt", lambda t: 0 * t, stop=5e-9)


@pytest.mark.parametrize("args, reason", [
    (["ac", "missing.txt"], "no such file"),
    (["ac", "empty.txt"], "empty file"),
    (["ac", "garbled.txt"], "line 6"),
    (["ac", "column.txt"], "no column 'v(rfin)'"),
    (["ac", "band.txt"], "needs 3.1e+09 to 6e+09 Hz"),
    (["step", "short.txt", "--t-step", "2e-9"], "needs 5 ns"),
])
def test_cli_fails_on_bad_input(tmp_path, args, reason):
    bad_inputs(tmp_path)
    done = run_cli(*[tmp_path / arg if arg.endswith(".txt") else arg for arg in args])
    assert done.returncode != 0
    assert done.stdout == ""
    assert reason in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


# gain step

STEP_GRID = np.linspace(3.1e9, 6e9, 59)


def setting_file(path, freq, gain_db, s11_db=-12.0):
    gamma = np.broadcast_to(10 ** (np.asarray(s11_db) / 20), freq.shape) * np.exp(0.3j)
    return ac_file(path, freq, np.broadcast_to(gain_db, freq.shape), gamma)


def step_files(tmp_path, freq, steps, s11=(-12.0, -12.0, -12.0, -12.0)):
    full = 15 + 2 * (freq - 5e9) / 1e9
    return [setting_file(tmp_path / f"gainstep{number}.txt", freq, full + step, s11[number])
            for number, step in enumerate([0 * freq, *steps])]


def sloped(nominal, slope_per_ghz):
    return lambda freq: nominal + slope_per_ghz * (freq - 5e9) / 1e9


@pytest.mark.parametrize("freq", [STEP_GRID, np.linspace(3.0e9, 6.2e9, 47)])
def test_gainstep_reads_each_step_at_5ghz_and_the_band_edges(tmp_path, freq):
    shapes = [sloped(-6.0, 1.5), sloped(-12.3, 2.0), sloped(-17.4, -0.5)]
    paths = step_files(tmp_path, freq, [shape(freq) for shape in shapes])
    result = measure.measure_gainstep([measure.read_wrdata(path) for path in paths])

    for number, shape in enumerate(shapes, start=1):
        assert result.figures[f"step{number}_db"] == pytest.approx(shape(5e9), abs=1e-6)
        assert result.figures[f"step{number}_low_db"] == pytest.approx(shape(3.1e9), abs=0.1)
        assert result.figures[f"step{number}_high_db"] == pytest.approx(shape(6e9), abs=0.1)
    assert result.figures["step3_low_db"] > result.figures["step3_high_db"]


def test_gainstep_of_a_gain_that_rises(tmp_path):
    # a setting with more gain than full reads a positive step
    paths = step_files(tmp_path, STEP_GRID, [np.full_like(STEP_GRID, 2.0)])
    result = measure.measure_gainstep([measure.read_wrdata(path) for path in paths])
    assert result.figures["step1_db"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("worst", [1, 3])
def test_gainstep_s11_is_the_worst_of_every_setting(tmp_path, worst):
    s11 = [-11.0, -10.0, -10.0, -10.0]
    s11[worst] = -7.5
    steps = [np.full_like(STEP_GRID, value) for value in (-6.0, -12.0, -18.0)]
    paths = step_files(tmp_path, STEP_GRID, steps, s11)
    result = measure.measure_gainstep([measure.read_wrdata(path) for path in paths])
    assert result.figures["s11_db"] == pytest.approx(-7.5, abs=1e-6)
    assert f"setting {worst}" in result.notes[-1]


def test_gainstep_failures(tmp_path):
    steps = [np.full_like(STEP_GRID, value) for value in (-6.0, -12.0)]
    paths = step_files(tmp_path, STEP_GRID, steps)
    traces = [measure.read_wrdata(path) for path in paths]
    with pytest.raises(measure.MeasureError, match="at least one step"):
        measure.measure_gainstep(traces[:1])

    other = setting_file(tmp_path / "other.txt", np.linspace(3.1e9, 6e9, 30), 3.0)
    with pytest.raises(measure.MeasureError, match="frequency points differ"):
        measure.measure_gainstep([traces[0], measure.read_wrdata(other)])

    narrow = setting_file(tmp_path / "narrow.txt", np.linspace(3.1e9, 5.5e9, 59), 3.0)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.measure_gainstep([traces[0], measure.read_wrdata(narrow)])

    bare = tmp_path / "bare.txt"
    write(bare, "frequency", STEP_GRID, {"v(src)": np.ones(59, complex), "v(out)": np.ones(59, complex)})
    with pytest.raises(measure.MeasureError, match="rfin"):
        measure.measure_gainstep([traces[0], measure.read_wrdata(bare)])


def test_cli_gainstep(tmp_path):
    steps = [np.full_like(STEP_GRID, value) for value in (-5.5, -11.0, -16.5)]
    done = run_cli("gainstep", *step_files(tmp_path, STEP_GRID, steps))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["step1_db"] == pytest.approx(-5.5, abs=1e-4)
    assert values["step3_db"] == pytest.approx(-16.5, abs=1e-4)
    assert set(values) == {f"step{n}{part}_db" for n in (1, 2, 3) for part in ("", "_low", "_high")} | {"s11_db"}

    assert run_cli("gainstep", tmp_path / "gainstep0.txt").returncode == 1


def white_noise_file(path, factor_db):
    """inoise of a flat noise figure behind 50 ohm."""
    freq = np.linspace(3e9, 6.5e9, 20)
    inoise = np.full_like(freq, math.sqrt((10 ** (factor_db / 10) - 1) * 4 * K * T0 * 50))
    return write(path, "frequency", freq, {"inoise_spectrum": inoise})


def test_gainstep_gives_the_nf_of_each_setting_in_order(tmp_path):
    steps = [np.full_like(STEP_GRID, value) for value in (-6.0, -12.0, -18.0)]
    paths = step_files(tmp_path, STEP_GRID, steps)
    factors = (3.0, 9.5, 14.0, 18.5)
    noise = [white_noise_file(tmp_path / f"noise{n}.txt", factor) for n, factor in enumerate(factors)]

    done = run_cli("gainstep", *paths, "--noise", *noise)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    for number, factor in enumerate(factors):
        assert values[f"nf{number}_db"] == pytest.approx(factor, abs=1e-4)

    # a noise run missing for one setting
    done = run_cli("gainstep", *paths, "--noise", *noise[:3])
    assert done.returncode == 1 and "3 noise runs for 4 settings" in done.stderr


def flat_sparam_file(path, s21):
    freq = np.linspace(0.1e9, 20e9, 200)
    zeros = np.zeros(freq.shape, complex)
    vectors = {"S_1_1": zeros + 0.2, "S_2_1": zeros + s21, "S_1_2": zeros + 0.05, "S_2_2": zeros + 0.3}
    return write(path, "frequency", freq, vectors)


@pytest.mark.parametrize("order", [(1.0, 8.0), (8.0, 1.0)])
def test_sparam_takes_the_least_mu_of_the_settings(tmp_path, order):
    paths = [flat_sparam_file(tmp_path / f"sp{number}.txt", s21) for number, s21 in enumerate(order)]
    single = [measure.measure_sparam(measure.read_wrdata(path)).figures["mu_min"] for path in paths]
    assert single[0] != pytest.approx(single[1], rel=1e-3)

    done = run_cli("sparam", *paths)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["mu_min"] == pytest.approx(min(single), rel=1e-6)
    assert f"least in setting {int(np.argmin(single))}" in done.stderr


# setting changes while enabled

CHANGES = (75e-9, 145e-9)


def down_up_envelope(high, low, wake_tau, down_tau, up_tau):
    def envelope(time):
        wake = high * (1 - np.exp(-np.maximum(time - 5e-9, 0) / wake_tau))
        after_down = np.maximum(time - CHANGES[0], 0)
        down = low + (high - low) * np.exp(-after_down / down_tau)
        after_up = np.maximum(time - CHANGES[1], 0)
        up = high - (high - low) * np.exp(-after_up / up_tau)
        return np.where(time < CHANGES[0], wake, np.where(time < CHANGES[1], down, up))
    return envelope


def gainchange_file(path, envelope, stop=215e-9, enable=((5e-9, None),), pins=("v(gs1)", "v(gs0)"),
                    changes=CHANGES, en_level=0.0):
    time = jittered_time(stop, 4e-12)
    en = np.full_like(time, en_level)
    for rise, fall in enable:
        en += ramp(time, rise, 50e-12) - (0 if fall is None else ramp(time, fall, 50e-12))
    setting = np.ones_like(time)
    for number, change in enumerate(changes):
        setting += (-1 if number % 2 == 0 else 1) * ramp(time, change, 50e-12)
    vectors = {"v(out)": 0.3 + envelope(time) * np.sin(2 * np.pi * F0 * time + 0.2), "v(en)": 1.2 * en}
    for pin in pins:
        vectors[pin] = 1.2 * setting
    return write(path, "time", time, vectors)


def settle_down(ratio, tau):
    return tau * math.log((ratio - 1) / (10 ** (1 / 20) - 1))


def settle_up(ratio, tau):
    return tau * math.log((1 - 1 / ratio) / (1 - 10 ** (-1 / 20)))


@pytest.mark.parametrize("down_tau, up_tau", [(4e-9, 1e-9), (1e-9, 4e-9)])
def test_gainchange_reports_wake_and_the_slower_change(tmp_path, down_tau, up_tau):
    path = gainchange_file(tmp_path / "change.txt", down_up_envelope(0.08, 0.01, 2e-9, down_tau, up_tau))
    result = measure.measure_gainchange(measure.read_wrdata(path))

    expected = max(settle_down(8, down_tau), settle_up(8, up_tau)) * 1e9
    assert expected > 8
    assert result.figures["t_settle_ns"] == pytest.approx(expected, abs=0.25)
    assert result.figures["t_ready_ns"] == pytest.approx(2 * SETTLE_TO_1DB, abs=0.25)


def test_gainchange_of_a_change_that_never_settles(tmp_path):
    settled = down_up_envelope(0.08, 0.01, 1e-9, 1e-9, 1e-9)

    # after the second change the envelope still climbs 0.6 dB in the last 5 ns
    def envelope(time):
        climbing = 0.005 + 1.2e6 * np.maximum(time - CHANGES[1], 0)
        return np.where(time < CHANGES[1], settled(time), climbing)

    result = measure.measure_gainchange(measure.read_wrdata(gainchange_file(tmp_path / "c.txt", envelope)))
    # the change is read at the middle of its 50 ps edge
    assert result.figures["t_settle_ns"] == pytest.approx(69.975, abs=0.005)
    assert any(note.startswith("note: change 2 ends unsettled") for note in result.notes)


@pytest.mark.parametrize("enable, pins, reason", [
    (((5e-9, 40e-9), (50e-9, None)), ("v(gs1)", "v(gs0)"), "rise once"),
    (((80e-9, None),), ("v(gs1)", "v(gs0)"), "before EN rises"),
    (((5e-9, None),), ("v(gs1)",), "gs0"),
])
def test_gainchange_failures(tmp_path, enable, pins, reason):
    envelope = down_up_envelope(0.08, 0.01, 1e-9, 1e-9, 1e-9)
    path = gainchange_file(tmp_path / "c.txt", envelope, enable=enable, pins=pins)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_gainchange(measure.read_wrdata(path))


def test_gainchange_of_a_wake_alone(tmp_path):
    envelope = down_up_envelope(0.01, 0.01, 3e-9, 1e-9, 1e-9)
    path = gainchange_file(tmp_path / "w.txt", envelope, stop=75e-9, changes=())
    result = measure.measure_gainchange(measure.read_wrdata(path))
    assert set(result.figures) == {"t_ready_ns"}
    assert result.figures["t_ready_ns"] == pytest.approx(3 * SETTLE_TO_1DB, abs=0.25)


@pytest.mark.parametrize("down_tau, up_tau", [(4e-9, 1e-9), (1e-9, 4e-9)])
def test_gainchange_while_enabled_throughout(tmp_path, down_tau, up_tau):
    settled = down_up_envelope(0.08, 0.01, 1e-9, down_tau, up_tau)

    def envelope(time):
        return np.where(time < CHANGES[0], 0.08, settled(time))

    path = gainchange_file(tmp_path / "c.txt", envelope, enable=(), en_level=1.2)
    result = measure.measure_gainchange(measure.read_wrdata(path))
    assert set(result.figures) == {"t_settle_ns"}
    expected = max(settle_down(8, down_tau), settle_up(8, up_tau)) * 1e9
    assert result.figures["t_settle_ns"] == pytest.approx(expected, abs=0.25)


def test_gainchange_reads_small_ripple_on_a_held_pin_as_held(tmp_path):
    settled = down_up_envelope(0.08, 0.01, 1e-9, 2e-9, 1e-9)
    path = gainchange_file(tmp_path / "c.txt", lambda time: np.where(time < CHANGES[0], 0.08, settled(time)),
                           enable=(), en_level=1.2)
    trace = measure.read_wrdata(path)
    ripple = 0.05 * np.sin(2 * np.pi * 1e8 * trace.scale)
    vectors = {name: trace.real(name) for name in ("v(out)", "v(gs1)", "v(gs0)")}
    vectors["v(en)"] = trace.real("v(en)") + 2 * ripple
    path = write(tmp_path / "ripple.txt", "time", trace.scale, vectors)
    result = measure.measure_gainchange(measure.read_wrdata(path))
    assert set(result.figures) == {"t_settle_ns"}
    assert result.figures["t_settle_ns"] == pytest.approx(settle_down(8, 2e-9) * 1e9, abs=0.25)


@pytest.mark.parametrize("en_level, changes, reason", [
    (0.0, CHANGES, "stays low"),
    (1.2, (), "neither EN nor the setting"),
])
def test_gainchange_with_nothing_to_time_fails(tmp_path, en_level, changes, reason):
    envelope = down_up_envelope(0.08, 0.08, 1e-9, 1e-9, 1e-9)
    path = gainchange_file(tmp_path / "c.txt", envelope, enable=(), en_level=en_level, changes=changes)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_gainchange(measure.read_wrdata(path))


def test_cli_gainchange(tmp_path):
    path = gainchange_file(tmp_path / "c.txt", down_up_envelope(0.08, 0.01, 2e-9, 3e-9, 1e-9))
    done = run_cli("gainchange", path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["t_settle_ns"] == pytest.approx(settle_down(8, 3e-9) * 1e9, abs=0.25)
    assert run_cli("gainchange", tmp_path / "missing.txt").returncode == 1
