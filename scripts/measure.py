#!/usr/bin/env python3
"""Figures of merit of the UWB LNA, taken from ngspice wrdata files."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy import ndimage
from scipy.interpolate import CubicSpline, PchipInterpolator

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

LNA_BAND = (3.1e9, 6.0e9)
STABILITY_BAND = (0.1e9, 20e9)
EDGE_TOLERANCE = 1e-3
MIN_BAND_POINTS = 5

# Magnitudes are floored here before taking dB, so a perfect match reads
# -300 dB instead of -inf.
MAGNITUDE_FLOOR = 1e-15

# header lines of the cells.spice that signoff writes into each run folder
EXTRACTED_MARK = "* lna_core, extracted by Magic"
SCHEMATIC_MARK = "* lna_core"

IIP3_WINDOW = 20e-9
IIP3_SAMPLE_RATE = 200e9
IIP3_FLOOR_BAND = 20e9
TONE_MARGIN_DB = 20.0
IM3_MARGIN_DB = 40.0
FUND_SLOPE_TOLERANCE = 0.2
IM3_SLOPE_TOLERANCE = 0.3

WAKE_SAMPLES_PER_CYCLE = 64
WAKE_FINAL_WINDOW = 5e-9
WAKE_MIN_SEGMENT = 20e-9
WAKE_TOLERANCE_DB = 1.0
WAKE_SETTLED_DB = 0.5

# The final window stops this long before EN falls, so the shutdown of the
# bias does not reach into it.
WAKE_EDGE_GUARD = 0.5e-9

# gain step: the settings' steps are read at 5 GHz and stated at the band edges.
# Pin edges closer than GAIN_CHANGE_MERGE are one change of setting.
GAIN_STEP_FREQUENCY = 5e9
GAIN_CHANGE_MERGE = 1e-9
# A logic pin that moves less than this (coupling, supply droop) holds its level.
LOGIC_SWING = 0.5

STEP_PEAK_WINDOW = 1e-9
STEP_RING_WINDOW = (3e-9, 5e-9)
STEP_CORNER = 1e9
STEP_SAMPLE_STEP = 1e-12
STEP_LEAD = 2e-9
STEP_TRAIL = 2e-9


class MeasureError(Exception):
    """Raised when an input cannot give a trustworthy figure."""


@dataclass
class Result:
    figures: dict
    notes: list = field(default_factory=list)


@dataclass
class Trace:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def vector(self, name):
        names = {key.lower(): key for key in self.vectors}
        key = name.lower()
        if key in names:
            return self.vectors[names[key]]

        # ngspice names a node voltage either v(out) or out, depending on how
        # the wrdata line was written
        node = re.fullmatch(r"v\(([^,()]+)\)", key)
        if node and node.group(1) in names:
            return self.vectors[names[node.group(1)]]

        have = ", ".join(self.vectors) or "none"
        raise MeasureError(f"{self.path}: no column '{name}' (columns: {have})")

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: '{name}' has real and imaginary columns, expected a real vector")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: '{name}' has one column, expected real and imaginary columns")
        return values


# wrdata files

def read_wrdata(path, scale_name=None):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale. A complex vector takes two adjacent
    columns of the same name (real, then imaginary).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: line 1 is blank, expected a header of vector names")
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (write it with wr_vecnames set)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: blank line {number} inside the data (more than one sweep?)")
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        rows.append(fields)

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            bad = [item for item in fields if not _is_number(item)]
            if bad:
                raise MeasureError(f"{path}: line {number} holds '{bad[0]}', not a number") from None
        data = np.array([[float(item) for item in fields] for fields in rows])

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: NaN or infinity in '{names[column]}' on line {row + 2}")

    scale_key = names[0].lower()
    if scale_name is not None and scale_key != scale_name.lower():
        raise MeasureError(f"{path}: scale is '{names[0]}', expected '{scale_name}'")
    if any(name.lower() == scale_key for name in names[1:]):
        raise MeasureError(f"{path}: scale '{names[0]}' repeats (write it with wr_singlescale set)")

    vectors = {}
    seen = set()
    column = 1
    while column < len(names):
        name = names[column]
        if name.lower() in seen:
            raise MeasureError(f"{path}: column '{name}' appears more than once")
        seen.add(name.lower())
        if column + 1 < len(names) and names[column + 1].lower() == name.lower():
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    scale = data[:, 0]
    steps = np.diff(scale)
    if scale_key == "frequency" and np.any(steps <= 0):
        raise MeasureError(f"{path}: frequency is not strictly increasing")
    if np.any(steps < 0):
        raise MeasureError(f"{path}: {names[0]} runs backwards")

    return Trace(str(path), names[0], scale, vectors)


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors in the layout ngspice wrdata uses, for tests and references."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# helpers

def _db20(values):
    return 20.0 * np.log10(np.maximum(np.abs(values), MAGNITUDE_FLOOR))


def _band_mask(trace, band):
    low, high = band
    freq = trace.scale
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"{trace.path}: covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
            f"needs {low:.4g} to {high:.4g} Hz")

    mask = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if mask.sum() < MIN_BAND_POINTS:
        raise MeasureError(
            f"{trace.path}: only {mask.sum()} points from {low:.4g} to {high:.4g} Hz, "
            f"needs {MIN_BAND_POINTS}")
    return mask


def _interpolant(trace, name, start=None, stop=None, shape_preserving=False):
    """Interpolant of a real transient vector, optionally over part of the file."""
    time = trace.scale
    values = trace.real(name)

    # ngspice can write a time point twice at a breakpoint; keep the last one
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]

    if start is not None or stop is not None:
        first = 0 if start is None else max(np.searchsorted(time, start) - 4, 0)
        last = len(time) if stop is None else min(np.searchsorted(time, stop) + 4, len(time))
        time, values = time[first:last], values[first:last]

    if len(time) < 4:
        raise MeasureError(f"{trace.path}: too few time points in '{name}'")
    if shape_preserving:
        return PchipInterpolator(time, values)
    return CubicSpline(time, values)


def _edges(time, values, threshold):
    above = values >= threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(crossing)
    return rising, falling


# gain and match

def _phasors(name, values, source_name, source):
    values, source = np.asarray(values), np.asarray(source)
    if values.size == 0 or source.size == 0:
        raise MeasureError(f"{name} or {source_name} holds no points")
    try:
        values, source = np.broadcast_arrays(values, source)
    except ValueError:
        raise MeasureError(
            f"{name} has shape {values.shape} and {source_name} {source.shape}, which do not match") from None
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(source))):
        raise MeasureError(f"{name} or {source_name} is not finite")
    if np.any(source == 0):
        raise MeasureError(f"{source_name} is zero at {np.count_nonzero(source == 0)} points")
    return values, source


def gain_db(out, source):
    """Gain from the available voltage of a matched source to out, 20 log10 |2 out / source|.

    source is the open-circuit voltage behind the source resistance.
    """
    out, source = _phasors("out", out, "source", source)
    return _db20(2 * out / source)


def s11_db(rfin, source):
    """Input reflection from the voltage at rfin behind a Z0 source, 20 log10 |2 rfin / source - 1|."""
    rfin, source = _phasors("rfin", rfin, "source", source)
    return _db20(2 * rfin / source - 1)


def impedance_s11_db(impedance, z0=Z0):
    """Reflection of an impedance against z0, in dB."""
    if not z0 > 0:
        raise MeasureError(f"reference impedance must be positive, got {z0}")
    impedance, reference = _phasors("the impedance", impedance, "the reference", z0)
    total = impedance + reference
    if np.any(total == 0):
        raise MeasureError(f"the impedance is -{z0:g} ohm, which reflects without bound")
    return _db20((impedance - reference) / total)


def netlist_kind(path):
    """extracted or schematic, from the cells.spice that signoff writes for one bench run."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    if EXTRACTED_MARK in lines:
        return "extracted"
    if SCHEMATIC_MARK in lines:
        return "schematic"
    raise MeasureError(f"{path}: no lna_core among the cells")


# small-signal figures

def measure_ac(trace, band=LNA_BAND):
    mask = _band_mask(trace, band)
    freq = trace.scale[mask]
    source = trace.complex("v(src)")[mask]
    rfin = trace.complex("v(rfin)")[mask]
    out = trace.complex("v(out)")[mask]
    if np.any(source == 0):
        raise MeasureError(f"{trace.path}: v(src) is zero in band")

    gain = gain_db(out, source)
    s11 = s11_db(rfin, source)
    least_gain = np.argmin(gain)
    most_gain = np.argmax(gain)
    worst_s11 = np.argmax(s11)
    return Result(
        {"gain_db": float(gain[least_gain]),
         "gain_ripple_db": float(gain[most_gain] - gain[least_gain]),
         "s11_db": float(s11[worst_s11])},
        [f"gain_db is least at {freq[least_gain] / 1e9:.4g} GHz",
         f"gain is greatest at {freq[most_gain] / 1e9:.4g} GHz ({gain[most_gain]:.4g} dB)",
         f"s11_db is greatest at {freq[worst_s11] / 1e9:.4g} GHz"])


def noise_factor(inoise, rs=Z0):
    """Noise factor from the input-referred noise voltage of a source with rs."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * rs)


def measure_noise(trace, rs=Z0, band=LNA_BAND):
    if not rs > 0:
        raise MeasureError(f"source resistance must be positive, got {rs}")
    mask = _band_mask(trace, band)
    freq = trace.scale[mask]
    inoise = trace.real("inoise_spectrum")[mask]

    nf = 10 * np.log10(noise_factor(inoise, rs))
    worst = np.argmax(nf)
    return Result(
        {"nf_db": float(nf[worst])},
        [f"nf_db is greatest at {freq[worst] / 1e9:.4g} GHz"])


def edwards_sinsky_mu(network):
    """Load-side stability factor mu; above 1 means unconditionally stable."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = numerator / denominator
    return np.where(denominator > 0, mu, np.copysign(np.inf, numerator))


def sparam_network(trace):
    s = np.empty((len(trace.scale), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = trace.complex(f"S_{row}_{column}")
    frequency = skrf.Frequency.from_f(trace.scale, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def measure_sparam(trace, band=STABILITY_BAND):
    mask = _band_mask(trace, band)
    network = sparam_network(trace)
    mu = edwards_sinsky_mu(network)[mask]
    k = network.stability[mask]
    freq = trace.scale[mask]
    worst = np.argmin(mu)
    return Result(
        {"mu_min": float(mu[worst])},
        [f"mu_min at {freq[worst] / 1e9:.4g} GHz",
         f"Rollet K is least at {freq[np.argmin(k)] / 1e9:.4g} GHz ({np.min(k):.4g})"])


def measure_sparam_settings(traces, band=STABILITY_BAND):
    """Least mu over several runs, one for each gain setting."""
    if not traces:
        raise MeasureError("no S-parameter file given")
    results = [measure_sparam(trace, band) for trace in traces]
    worst = int(np.argmin([result.figures["mu_min"] for result in results]))
    notes = [f"setting {number}: mu_min {result.figures['mu_min']:.4g}, {result.notes[0]}"
             for number, result in enumerate(results)]
    if len(results) > 1:
        notes.append(f"mu_min is least in setting {worst}")
    return Result({"mu_min": results[worst].figures["mu_min"]}, notes)


# gain step

def measure_gainstep(traces, band=LNA_BAND, frequency=GAIN_STEP_FREQUENCY, noise_traces=(), rs=Z0):
    """Step of each setting against the first (full) run, at frequency and at the band edges.

    Each trace is an .ac run in one setting with v(src), v(rfin) and v(out),
    all on the same frequency points. S11 is the greatest over the band and
    every setting. Noise runs, where given, are one for each setting in the
    same order, and give each setting's NF.
    """
    if noise_traces and len(noise_traces) != len(traces):
        raise MeasureError(f"{len(noise_traces)} noise runs for {len(traces)} settings")
    if len(traces) < 2:
        raise MeasureError(f"needs the full setting and at least one step, got {len(traces)} runs")
    low, high = band
    if not low <= frequency <= high:
        raise MeasureError(f"step frequency {frequency:.4g} Hz is outside the band")

    curves = []
    for trace in traces:
        mask = _band_mask(trace, band)
        freq = trace.scale[mask]
        source = trace.complex("v(src)")[mask]
        gain = gain_db(trace.complex("v(out)")[mask], source)
        s11 = s11_db(trace.complex("v(rfin)")[mask], source)
        curves.append((trace.path, freq, gain, s11))

    reference_freq = curves[0][1]
    for path, freq, _, _ in curves[1:]:
        if freq.shape != reference_freq.shape or not np.allclose(freq, reference_freq, rtol=1e-9):
            raise MeasureError(f"{path}: frequency points differ from those of {curves[0][0]}")

    def at(freq, values, point):
        return float(np.interp(point, freq, values))

    _, freq, full, _ = curves[0]
    figures = {}
    notes = [f"setting 0: gain {at(freq, full, frequency):.4g} dB at {frequency / 1e9:.4g} GHz"]
    for number, (_, freq, gain, _) in enumerate(curves[1:], start=1):
        step = gain - full
        figures[f"step{number}_db"] = at(freq, step, frequency)
        figures[f"step{number}_low_db"] = at(freq, step, freq[0])
        figures[f"step{number}_high_db"] = at(freq, step, freq[-1])

    worst_setting = int(np.argmax([np.max(curve[3]) for curve in curves]))
    _, freq, _, s11 = curves[worst_setting]
    worst_point = int(np.argmax(s11))
    figures["s11_db"] = float(s11[worst_point])
    notes.append(f"s11_db is greatest in setting {worst_setting}, at {freq[worst_point] / 1e9:.4g} GHz")
    for number, trace in enumerate(noise_traces):
        figures[f"nf{number}_db"] = measure_noise(trace, rs, band).figures["nf_db"]
    return Result(figures, notes)


# two-tone intermodulation

def available_power_dbm(amplitude, rs=Z0):
    """Available power of a tone whose open-circuit amplitude behind rs is given."""
    return 10 * np.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def tone_spectrum(trace, tones, window=IIP3_WINDOW, sample_rate=IIP3_SAMPLE_RATE):
    """Amplitudes of the given tones in the last window of v(out), and the noise floor."""
    time = trace.scale
    start = time[-1] - window
    if time[0] > start + 1e-15:
        raise MeasureError(
            f"{trace.path}: holds {(time[-1] - time[0]) * 1e9:.4g} ns, "
            f"needs the last {window * 1e9:.4g} ns")

    for tone in tones:
        cycles = tone * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(
                f"{tone:.6g} Hz does not fit a whole number of cycles "
                f"in {window * 1e9:.4g} ns")

    bins = np.array([int(round(tone * window)) for tone in tones])
    if np.any(np.diff(np.sort(bins)) < 2):
        raise MeasureError(f"tones closer than 2 / {window * 1e9:.4g} ns cannot be told apart")

    count = int(round(window * sample_rate))
    grid = start + np.arange(count) * (window / count)
    values = _interpolant(trace, "v(out)", start, time[-1])(grid)
    values = values - values.mean()

    # A Hann window keeps the leakage of the output's slow drift (the AC
    # couplings are still settling) out of the floor. Each tone then fills its
    # own bin and half of each neighbour.
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(values * hann)) * 2 / hann.sum()
    levels = spectrum[bins]

    top = min(int(IIP3_FLOOR_BAND * window), len(spectrum) - 1)
    others = np.setdiff1d(np.arange(2, top + 1), np.concatenate([bins - 1, bins, bins + 1]))
    floor = float(np.median(spectrum[others]))
    return levels, floor


def intercept_point(pins, fund_db, im3_db):
    """IIP3 in dBm from lines of slope 1 and 3 fitted through every level.

    The fund and im3 levels are in dB of any common unit.
    """
    pins, fund_db, im3_db = (np.asarray(values, dtype=float) for values in (pins, fund_db, im3_db))
    fund_offset = np.mean(fund_db - pins)
    im3_offset = np.mean(im3_db - 3 * pins)
    return float((fund_offset - im3_offset) / 2)


def measure_iip3(traces, pins, f1=5.15e9, f2=5.25e9):
    if len(traces) != len(pins):
        raise MeasureError(f"{len(traces)} files for {len(pins)} input levels")
    if len(pins) < 2:
        raise MeasureError(f"needs at least two input levels, got {len(pins)}")
    order = np.argsort(pins)
    pins = [float(pins[index]) for index in order]
    traces = [traces[index] for index in order]
    if np.any(np.diff(pins) <= 0):
        raise MeasureError(f"input levels repeat: {pins}")
    if not 0 < f1 < f2:
        raise MeasureError(f"tones must satisfy 0 < f1 < f2, got {f1} and {f2}")
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    if tones[2] <= 0:
        raise MeasureError(f"2*f1 - f2 is not a positive frequency for {f1} and {f2}")

    notes = []
    fund_db, im3_db = [], []
    for trace, pin in zip(traces, pins):
        levels, floor = tone_spectrum(trace, tones)
        floor_db = float(_db20(floor))
        level_db = _db20(levels)

        for tone, level in zip(tones[:2], level_db[:2]):
            if level < floor_db + TONE_MARGIN_DB:
                raise MeasureError(
                    f"{trace.path}: tone at {tone / 1e9:.4g} GHz is absent "
                    f"({level - floor_db:.1f} dB above the noise floor)")
        for tone, level in zip(tones[2:], level_db[2:]):
            if level < floor_db + IM3_MARGIN_DB:
                raise MeasureError(
                    f"{trace.path}: IM3 product at {tone / 1e9:.4g} GHz is too near the numerical floor "
                    f"({level - floor_db:.1f} dB above it, needs {IM3_MARGIN_DB:g} dB), "
                    f"tighten the simulator's tolerances")

        fund = float(np.mean(level_db[:2]))
        im3 = float(np.mean(level_db[2:]))
        fund_db.append(fund)
        im3_db.append(im3)
        notes.append(
            f"{trace.path}: pin {pin:.4g} dBm, fundamental {fund:.2f} dBV, IM3 {im3:.2f} dBV, "
            f"floor {floor_db:.1f} dBV, intercept {pin + (fund - im3) / 2:.3f} dBm")

    # slopes between neighbouring levels
    for index in range(len(pins) - 1):
        step = pins[index + 1] - pins[index]
        fund_slope = (fund_db[index + 1] - fund_db[index]) / step
        im3_slope = (im3_db[index + 1] - im3_db[index]) / step
        span = f"from {pins[index]:.4g} to {pins[index + 1]:.4g} dBm"
        notes.append(f"slopes {span}: fundamental {fund_slope:.3f} dB/dB, IM3 {im3_slope:.3f} dB/dB")
        if abs(fund_slope - 1) > FUND_SLOPE_TOLERANCE:
            raise MeasureError(
                f"the fundamental grows {fund_slope:.3f} dB/dB {span}, "
                f"needs 1 within {FUND_SLOPE_TOLERANCE:g}, so no IIP3 can be given")
        if abs(im3_slope - 3) > IM3_SLOPE_TOLERANCE:
            raise MeasureError(
                f"IM3 grows {im3_slope:.3f} dB/dB {span}, "
                f"needs 3 within {IM3_SLOPE_TOLERANCE:g}, so no IIP3 can be given")

    iip3 = intercept_point(pins, fund_db, im3_db)
    return Result({"iip3_dbm": iip3}, notes)


# wake-up from enable

def cycle_envelope(spline, start, stop, f0, samples=WAKE_SAMPLES_PER_CYCLE):
    """Amplitude of the f0 component over each whole period from start.

    Returns the end time of every cycle and its amplitude.
    """
    period = 1 / f0
    cycles = int(math.floor((stop - start) / period + 1e-9))
    offsets = np.arange(samples) * (period / samples)
    starts = start + np.arange(cycles) * period
    values = spline(starts[:, None] + offsets[None, :])
    phasor = np.exp(-2j * np.pi * np.arange(samples) / samples)
    return starts + period, np.abs(values @ phasor) * 2 / samples


def _segment_ready(spline, edge, stop, f0, number):
    """Time from edge until the f0 envelope stays within 1 dB of its final value.

    Returns the time and the notes of the segment. A segment whose last
    window still moves gives its whole length, marked as a lower bound.
    """
    if stop - edge < WAKE_MIN_SEGMENT:
        raise MeasureError(
            f"segment {number} lasts {(stop - edge) * 1e9:.4g} ns, "
            f"needs {WAKE_MIN_SEGMENT * 1e9:.4g} ns")

    ends, envelope = cycle_envelope(spline, edge, stop, f0)
    period = 1 / f0
    tail = ends - period >= stop - WAKE_FINAL_WINDOW - 1e-15
    final = float(np.mean(envelope[tail]))
    if final <= MAGNITUDE_FLOOR or final < 1e-6 * envelope.max():
        raise MeasureError(f"segment {number} ends with no signal at f0")

    # An envelope that still moves at the end has no final value, so the
    # segment's whole length stands for its settling time, as a lower bound.
    spread = float(_db20(envelope[tail].max()) - _db20(envelope[tail].min()))
    if spread > WAKE_SETTLED_DB:
        length = stop - edge
        return length, [
            f"segment {number}: edge at {edge * 1e9:.4g} ns, its last {WAKE_FINAL_WINDOW * 1e9:.4g} ns "
            f"vary by {spread:.2f} dB, not settled after {length * 1e9:.4g} ns",
            f"note: segment {number} ends unsettled, so its length ({length * 1e9:.4g} ns) "
            f"stands for its settling time as a lower bound"]

    error = np.abs(_db20(envelope) - _db20(final))
    outside = np.flatnonzero(error > WAKE_TOLERANCE_DB)
    settle = ends[outside[-1]] - edge if len(outside) else 0.0
    return settle, [
        f"segment {number}: edge at {edge * 1e9:.4g} ns, final envelope {final:.4g} V, "
        f"ready after {settle * 1e9:.4g} ns"]


def _switching(trace, name):
    """Edges of a logic vector at half its swing; refuses one that never switches."""
    values = trace.real(name)
    low, high = float(values.min()), float(values.max())
    if high - low <= 1e-6 * max(abs(high), abs(low), 1.0):
        raise MeasureError(f"{trace.path}: {name} never switches")
    return _edges(trace.scale, values, (low + high) / 2)


def _held(trace, name):
    """True for a logic vector whose swing stays under LOGIC_SWING."""
    values = trace.real(name)
    return float(values.max() - values.min()) < LOGIC_SWING


def _segments_ready(trace, edges, stops, f0):
    spline = _interpolant(trace, "v(out)")
    ready, notes = [], []
    for number, edge in enumerate(edges, start=1):
        stop = next((stop - WAKE_EDGE_GUARD for stop in stops if stop > edge), trace.scale[-1])
        try:
            time, segment_notes = _segment_ready(spline, edge, stop, f0, number)
        except MeasureError as exc:
            raise MeasureError(f"{trace.path}: {exc}") from None
        ready.append(time)
        notes.extend(segment_notes)
    return ready, notes


def measure_wake(trace, f0=5e9):
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    rising, falling = _switching(trace, "v(en)")
    if len(rising) != 2:
        raise MeasureError(f"{trace.path}: v(en) has {len(rising)} rising edges, expected 2")

    ready, notes = _segments_ready(trace, rising, falling, f0)
    return Result({"t_ready_ns": float(max(ready) * 1e9)}, notes)


def measure_gainchange(trace, f0=5e9, pins=("v(gs1)", "v(gs0)")):
    """Wake time and settling after each change of setting.

    v(en) either rises once and stays high, or is high throughout. A rising
    EN starts a wake segment that runs to the first change of setting or to
    the end, and gives t_ready_ns. Each change (an edge of any pin, edges
    within 1 ns counted as one) starts a segment that runs to the next
    change, and t_settle_ns is the slowest of them.
    """
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    if _held(trace, "v(en)"):
        if float(trace.real("v(en)").min()) < LOGIC_SWING:
            raise MeasureError(f"{trace.path}: v(en) stays low")
        rising = []
    else:
        rising, falling = _switching(trace, "v(en)")
        if len(rising) != 1 or len(falling):
            raise MeasureError(
                f"{trace.path}: v(en) must rise once and stay high, "
                f"it has {len(rising)} rising and {len(falling)} falling edges")

    changes = []
    for pin in pins:
        if _held(trace, pin):
            continue
        up, down = _switching(trace, pin)
        changes.extend(up)
        changes.extend(down)
    merged = []
    for change in sorted(changes):
        if not merged or change - merged[-1] > GAIN_CHANGE_MERGE:
            merged.append(change)
    if not rising and not merged:
        raise MeasureError(f"{trace.path}: neither EN nor the setting changes")
    if rising and merged and merged[0] <= rising[0]:
        raise MeasureError(f"{trace.path}: the setting changes before EN rises")

    figures, notes = {}, []
    if rising:
        wake, notes = _segments_ready(trace, rising, merged, f0)
        figures["t_ready_ns"] = float(wake[0] * 1e9)
    if merged:
        settle, settle_notes = _segments_ready(trace, merged, merged, f0)
        notes.extend(note.replace("segment ", "change ", 1) for note in settle_notes)
        figures["t_settle_ns"] = float(max(settle) * 1e9)
    return Result(figures, notes)


# step response

def high_pass(values, sample_step, corner):
    """Zero-phase high-pass with its -3 dB point at corner.

    We take a Gaussian low-pass away twice instead of running an IIR filter
    both ways. The response is (1 - G)^2, so a slow tail leaks in only through
    its fourth derivative. Each pass reaches 4 sigma (1.2 ns at 1 GHz) either
    way, so the step edge cannot leak into a window that starts 3 ns later,
    and an IIR filter's long start-up transient at the end of the file is
    avoided.
    """
    sigma = math.sqrt(-2 * math.log(1 - 2 ** -0.25)) / (2 * math.pi * corner)
    width = sigma / sample_step
    pad = int(math.ceil(4 * width)) + 1
    for _ in range(2):
        padded = np.pad(values, pad, mode="reflect", reflect_type="odd")
        values = values - ndimage.gaussian_filter1d(padded, width, truncate=4.0)[pad:-pad]
    return values


def measure_step(trace, t_step):
    time = trace.scale
    ring_start, ring_stop = t_step + STEP_RING_WINDOW[0], t_step + STEP_RING_WINDOW[1]
    if t_step < time[0] or t_step >= time[-1]:
        raise MeasureError(
            f"{trace.path}: step at {t_step * 1e9:.4g} ns is outside "
            f"{time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
    if time[-1] < ring_stop * (1 - 1e-9):
        raise MeasureError(
            f"{trace.path}: ends {(time[-1] - t_step) * 1e9:.4g} ns after the step, "
            f"needs {STEP_RING_WINDOW[1] * 1e9:.4g} ns")

    start = max(time[0], t_step - STEP_LEAD)
    stop = min(time[-1], ring_stop + STEP_TRAIL)
    # a cubic spline overshoots at the corners of the input edge, so the
    # reference level and the first peak use a shape-preserving one
    spline = _interpolant(trace, "v(out)", start, stop, shape_preserving=True)
    count = int(round((stop - start) / STEP_SAMPLE_STEP)) + 1
    grid = np.linspace(start, stop, count)
    response = spline(grid) - spline(t_step)

    after = (grid > t_step) & (grid <= t_step + STEP_PEAK_WINDOW)
    peak = float(np.max(np.abs(response[after])))
    if not peak > MAGNITUDE_FLOOR:
        raise MeasureError(f"{trace.path}: v(out) does not respond to the step")

    ringing = high_pass(response, (stop - start) / (count - 1), STEP_CORNER)

    window = (grid >= ring_start) & (grid <= ring_stop)
    ring = float(np.max(np.abs(ringing[window])))
    return Result(
        {"ringing_db": float(_db20(ring / peak))},
        [f"first peak {peak * 1e3:.4g} mV, ringing {ring * 1e3:.4g} mV"])


# command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def _build_parser():
    parser = _Parser(prog="measure.py", description="Figures of merit from ngspice wrdata files.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    ac = kinds.add_parser("ac", help="gain_db, gain_ripple_db and s11_db from .ac v(src) v(rfin) v(out)")
    ac.add_argument("file")
    ac.set_defaults(run=lambda args: measure_ac(read_wrdata(args.file, "frequency")))

    noise = kinds.add_parser("noise", help="nf_db from .noise inoise_spectrum")
    noise.add_argument("file")
    noise.add_argument("--rs", type=float, default=Z0, help="source resistance in ohm")
    noise.set_defaults(run=lambda args: measure_noise(read_wrdata(args.file, "frequency"), args.rs))

    sparam = kinds.add_parser("sparam", help="mu_min from .sp S_1_1 S_2_1 S_1_2 S_2_2, least over the files")
    sparam.add_argument("files", nargs="+", metavar="file")
    sparam.set_defaults(run=lambda args: measure_sparam_settings(
        [read_wrdata(path, "frequency") for path in args.files]))

    gainstep = kinds.add_parser(
        "gainstep", help="stepN_db at 5 GHz and the band edges, s11_db and nfN_db, from .ac runs, full setting first")
    gainstep.add_argument("files", nargs="+", metavar="file")
    gainstep.add_argument("--noise", nargs="+", default=[], metavar="file",
                          help=".noise inoise_spectrum of each setting, in the same order; prints nfN_db")
    gainstep.add_argument("--rs", type=float, default=Z0, help="source resistance in ohm")
    gainstep.set_defaults(run=lambda args: measure_gainstep(
        [read_wrdata(path, "frequency") for path in args.files],
        noise_traces=[read_wrdata(path, "frequency") for path in args.noise], rs=args.rs))

    iip3 = kinds.add_parser("iip3", help="iip3_dbm from transient runs at two or more input levels")
    iip3.add_argument("files", nargs="+", metavar="file")
    iip3.add_argument("--pin", type=float, nargs="+", required=True,
                      help="available power per tone of each file, dBm")
    iip3.add_argument("--f1", type=float, default=5.15e9)
    iip3.add_argument("--f2", type=float, default=5.25e9)
    iip3.set_defaults(run=lambda args: measure_iip3(
        [read_wrdata(path, "time") for path in args.files], args.pin, args.f1, args.f2))

    wake = kinds.add_parser("wake", help="t_ready_ns from a transient with v(out) and v(en)")
    wake.add_argument("file")
    wake.add_argument("--f0", type=float, default=5e9)
    wake.set_defaults(run=lambda args: measure_wake(read_wrdata(args.file, "time"), args.f0))

    gainchange = kinds.add_parser(
        "gainchange", help="t_ready_ns after EN rises and t_settle_ns after each change of setting, from a transient with v(out), v(en), v(gs1) and v(gs0)")
    gainchange.add_argument("file")
    gainchange.add_argument("--f0", type=float, default=5e9)
    gainchange.set_defaults(run=lambda args: measure_gainchange(read_wrdata(args.file, "time"), args.f0))

    step = kinds.add_parser("step", help="ringing_db from a transient step response")
    step.add_argument("file")
    step.add_argument("--t-step", type=float, required=True, help="step time in seconds")
    step.set_defaults(run=lambda args: measure_step(read_wrdata(args.file, "time"), args.t_step))

    return parser


def main(argv=None):
    args = _build_parser().parse_args(argv)
    try:
        result = args.run(args)
    except MeasureError as exc:
        print(f"measure.py {args.kind}: {exc}", file=sys.stderr)
        return 1

    for note in result.notes:
        print(note, file=sys.stderr)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
