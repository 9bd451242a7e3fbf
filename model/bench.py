#!/usr/bin/env python3
"""Fit lna_model to the transistors at one corner, then compare the two or run radar frames."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "lna_model.osdi"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RS = 50.0
CPAD = 80e-15
CLOAD = 150e-15
TONE = 6.325e-3
F_TONE = 5e9
NOTE_FREQUENCIES = (3.1e9, 5e9, 6e9)
COMPARE_WINDOW = (6e-9, 12e-9)
FRAME_PERIOD = 1e-6
FRAME_DUTIES = (0.01, 0.10, 0.50)

# gain settings in the order of the decks (gs1 gs0 = 00, 01, 10, 11)
SETTINGS = ("full", "step1", "step2", "step3")
SETTING_NAMES = fit.INPUT_NAMES + ("gm", "fp", "q", "fz", "fz2", "f_low") + fit.NOISE_NAMES
LEAST_STEP_DB = 1.0


class BenchError(Exception):
    """A simulation or a fit that failed."""


# run folder and ngspice

def stage(folder):
    """Link what the decks include into the run folder, beside signoff's header and cells."""
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing: run through signoff, which writes it")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: make builds it with OpenVAF")
    for source in (ROOT / "spice" / "lna_top.spice", ROOT / "spice" / "lna_coils.spice",
                   ROOT / "benches" / "fixture.spice", STDCELLS, OSDI):
        target = folder / source.name
        target.unlink(missing_ok=True)
        target.symlink_to(source)


def simulate(folder, deck):
    """Run one deck in the folder; any error line or a missing output fails."""
    shutil.copy(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
    log = folder / f"{deck}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "failed!" in line
           or "timestep too small" in line or "singular matrix" in line]
    if done.returncode or bad:
        raise BenchError(f"{deck}: ngspice {'exit ' + str(done.returncode) if done.returncode else bad[0]}; see {log}")
    return text


def measured(text, name, deck):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise BenchError(f"{deck}: no value of {name} in its log")


def run_all(folder, decks):
    """Two ngspice runs at a time, each on one thread."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(lambda deck: simulate(folder, deck), decks)))


# readings

def ac_response(path):
    trace = measure.read_wrdata(path)
    freq = trace.scale
    source, pin, out = (trace.complex(name) for name in ("v(src)", "v(rfin)", "v(out)"))
    s = 2j * np.pi * freq
    zin = 1 / ((source - pin) / RS / pin - s * CPAD)
    return freq, zin, out / source


def noise_factor(path):
    trace = measure.read_wrdata(path)
    return trace.scale, measure.noise_factor(trace.real("inoise_spectrum"), RS)


def s11_db(zin, freq):
    """S11 at rfin, where the pad capacitance stands in parallel with zin."""
    s = 2j * np.pi * freq
    pad = 1 / (1 / zin + s * CPAD)
    return measure.impedance_s11_db(pad, RS)


def wake_trace(path):
    """Time from the enable edge, the 5 GHz envelope over its final value, and the supply currents."""
    trace = measure.read_wrdata(path)
    time = trace.scale
    enable = trace.real("v(en)")
    rising, _ = measure._edges(time, enable, (enable.min() + enable.max()) / 2)
    if len(rising) != 1:
        raise BenchError(f"{path}: {len(rising)} rising edges of en, expected 1")
    edge = rising[0]
    ends, envelope = measure.cycle_envelope(measure._interpolant(trace, "v(out)"), edge, time[-1], F_TONE)
    final = float(np.mean(envelope[ends > time[-1] - 5e-9]))
    if not final > 0:
        raise BenchError(f"{path}: no 5 GHz output at the end")
    after = time >= edge
    supply = -trace.real("i(vddcore)")[after]
    reference = trace.real("i(vmeter)")[after]
    return ends - edge, envelope / final, time[after] - edge, supply - reference


def wake_charge(time, current, enabled):
    """Charge drawn from the edge to the end of the run, less the enabled current over that time."""
    return float(np.trapezoid(current - enabled, time))


def tone_gain_db(time, values, start, stop):
    """2 |V(5 GHz)| / source amplitude, averaged over the whole cycles of the window."""
    _, amplitude = measure.cycle_envelope(lambda at: np.interp(at, time, values), start, stop, F_TONE)
    return float(measure.gain_db(np.mean(amplitude), TONE))


# fit

def fit_setting(ac, noise, rout):
    """Input network, gain and noise of one gain setting, from its .ac and .noise readings."""
    freq, zin, gain = ac
    if not np.shape(freq) == np.shape(zin) == np.shape(gain):
        raise BenchError(f"{np.shape(freq)} frequencies for {np.shape(zin)} impedances and {np.shape(gain)} gains")
    params, input_error = fit.fit_input(freq, zin)

    s = 2j * np.pi * freq
    divider = fit.divider(fit.input_impedance(params, freq), freq, RS, CPAD)
    shape, gain_error = fit.fit_gain(freq, gain / divider * (1 + s * rout * CLOAD))
    params.update(gm=shape["k"] / rout, fp=shape["fp"], q=shape["q"], fz=shape["fz"], fz2=shape["fz2"])

    noise_freq, factor = noise
    densities, noise_error = fit.fit_noise(noise_freq, factor, fit.input_impedance(params, noise_freq), RS, CPAD)
    params.update(densities)
    figures = {"input_error": input_error, "gain_fit_error_db": gain_error, "delay_ps": shape["delay"] * 1e12,
               "noise_fit_error": noise_error}
    return params, figures


def setting_parameters(params, setting):
    """A step setting's parameters under the model's names, which carry the setting as a suffix."""
    missing = [name for name in SETTING_NAMES if name not in params]
    if setting not in SETTINGS or missing:
        raise BenchError(f"{setting}: no such setting, or no fitted {', '.join(missing)}")
    if setting == SETTINGS[0]:
        return dict(params)
    return {f"{name}_{setting}": params[name] for name in SETTING_NAMES}


def check_settings(gains_db):
    """The transistors' 5 GHz gain must fall by LEAST_STEP_DB from each setting to the next.

    A setting that does not take (a pin left open, a deck that does not switch)
    would otherwise be fitted and judged as if it were a step.
    """
    missing = [setting for setting in SETTINGS if setting not in gains_db]
    if missing:
        raise BenchError(f"no reading of the setting {', '.join(missing)}")
    for before, after in zip(SETTINGS, SETTINGS[1:]):
        fall = gains_db[before] - gains_db[after]
        if not fall >= LEAST_STEP_DB:
            raise BenchError(f"{after} reads {gains_db[after]:.2f} dB at 5 GHz against {gains_db[before]:.2f} dB in "
                             f"{before}, less than {LEAST_STEP_DB:g} dB under it: the setting did not take")


def gain_at(freq, gain, frequency=F_TONE):
    """Gain in dB (2 |v(out)| over the source) at the point of the .ac scale nearest the frequency."""
    at = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[at] - frequency) > 1e-3 * frequency:
        raise BenchError(f"no .ac point within 0.1 % of {frequency / 1e9:g} GHz")
    return float(measure.gain_db(gain[at], 1))


def fit_model(folder):
    """Transistor runs, then every parameter of lna_model.

    Returns the parameters, the fit's figures and the transistors' readings.
    """
    logs = run_all(folder, ["transistor_wake", "transistor_ac", "transistor_noise", "transistor_awake", "transistor_sleep"])
    zout = measure.read_wrdata(folder / "zout.dat")
    rout = fit.output_resistance(zout.scale, zout.complex("v(out)"), CLOAD)

    ac = {setting: ac_response(folder / f"gain_{setting}.dat") for setting in SETTINGS}
    noise = {setting: noise_factor(folder / f"noise_{setting}.dat") for setting in SETTINGS}
    check_settings({setting: gain_at(freq, gain) for setting, (freq, _, gain) in ac.items()})

    # the output resistance is the follower's and moves by about 2 % over the
    # settings, so the full setting's figure serves them all
    params = {"rout": rout}
    setting_figures = {}
    for setting in SETTINGS:
        fitted, setting_figures[setting] = fit_setting(ac[setting], noise[setting], rout)
        params.update(setting_parameters(fitted, setting))

    awake, sleep = logs["transistor_awake"], logs["transistor_sleep"]
    reference_on = measured(awake, "iref_pin", "transistor_awake")
    reference_pd = measured(sleep, "iref_pin", "transistor_sleep")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    params.update(
        idd_on=-measured(awake, "idd", "transistor_awake") - reference_on,
        idd_pd=max(-measured(sleep, "idd", "transistor_sleep") - reference_pd, 0.0),
        gref_on=reference_on / measured(awake, "vref_pin", "transistor_awake"),
        gref_pd=max(reference_pd, 0.0) / measured(sleep, "vref_pin", "transistor_sleep"),
        vout_dc=measured(awake, "vout", "transistor_awake"),
        ven_th=vdd / 2, vgs_th=vdd / 2)

    wake = wake_trace(folder / "wake.dat")
    ends, envelope, time, current = wake
    enable, ready, model_ready = fit.fit_wake(ends, envelope)
    params.update(enable)
    fraction = fit.awake_fraction(time, enable["tau_wake"], enable["tau_settle"], enable["threshold"])
    boost, charge = fit.fit_boost(time, current, fraction, params["idd_on"], params["idd_pd"])
    params.update(boost)

    figures = {**setting_figures["full"], "wake_ns": ready * 1e9, "fit_wake_ns": model_ready * 1e9,
               "boost_charge_pc": charge * 1e12, "settings": setting_figures}
    write_card(folder / "lna_model.card", params)
    readings = {"ac": ac, "noise": noise, "wake": wake}
    return params, figures, readings


def write_card(path, params):
    endless = sorted(name for name, value in params.items() if not math.isfinite(value))
    if endless:
        raise BenchError(f"model card: {', '.join(endless)} not finite")
    lines = [f"+ {name}={value:.8g}" for name, value in sorted(params.items())]
    path.write_text("* lna_model parameters fitted by model/bench.py\n.model lna_fitted lna_model\n" + "\n".join(lines) + "\n")


# comparison with the transistors

def compare_settings(readings, model_ac, model_noise, transient_error):
    """Each setting's 5 GHz gain, its error and its worst NF error, model against transistors.

    The full setting's gain error is the transient's, the steps' are from the
    .ac runs, because the transistors' transient costs about 50 s of CPU a setting.
    """
    rows = {}
    for setting in SETTINGS:
        freq, _, gain = readings["ac"][setting]
        model_freq, _, gain_model = model_ac[setting]
        noise_freq, factor = readings["noise"][setting]
        _, factor_model = model_noise[setting]
        if len(model_freq) != len(freq) or len(factor_model) != len(factor):
            raise BenchError(f"{setting}: the model's runs have another scale than the transistors'")
        transistor_db, model_db = gain_at(freq, gain), gain_at(model_freq, gain_model)
        ac_error = fit.gain_error_db(model_db, transistor_db)
        rows[setting] = {
            "gain_transistor_db": transistor_db, "gain_model_db": model_db, "ac_error_db": ac_error,
            "gain_error_db": transient_error if setting == SETTINGS[0] else ac_error,
            "nf_error_db": float(np.max(np.abs(fit.noise_figure(factor_model) - fit.noise_figure(factor))))}
    return rows


def check(folder):
    params, figures, readings = fit_model(folder)
    run_all(folder, ["compare", "model_ac", "model_noise", "model_wake"])

    trace = measure.read_wrdata(folder / "compare.dat")
    core = tone_gain_db(trace.scale, trace.real("v(out_core)"), *COMPARE_WINDOW)
    model = tone_gain_db(trace.scale, trace.real("v(out_model)"), *COMPARE_WINDOW)
    error = fit.gain_error_db(model, core)

    model_ac = {setting: ac_response(folder / f"model_gain_{setting}.dat") for setting in SETTINGS}
    model_noise = {setting: noise_factor(folder / f"model_noise_{setting}.dat") for setting in SETTINGS}
    settings = compare_settings(readings, model_ac, model_noise, error)
    step_error = max(row["gain_error_db"] for row in settings.values())

    freq, zin, gain = readings["ac"]["full"]
    _, zin_model, gain_model = model_ac["full"]
    noise_freq, factor = readings["noise"]["full"]
    _, factor_model = model_noise["full"]
    nf, nf_model = fit.noise_figure(factor), fit.noise_figure(factor_model)
    nf_error = settings["full"]["nf_error_db"]

    points = []
    for frequency in NOTE_FREQUENCIES:
        at = int(np.argmin(np.abs(freq - frequency)))
        near = int(np.argmin(np.abs(noise_freq - frequency)))
        points.append({
            "freq_ghz": frequency / 1e9,
            "gain_model_db": float(measure.gain_db(gain_model[at], 1)),
            "gain_transistor_db": float(measure.gain_db(gain[at], 1)),
            "s11_model_db": float(s11_db(zin_model[at], freq[at])),
            "s11_transistor_db": float(s11_db(zin[at], freq[at])),
            "nf_model_db": float(nf_model[near]), "nf_transistor_db": float(nf[near])})

    _, _, time, current = readings["wake"]
    model_ends, model_envelope, model_time, model_current = wake_trace(folder / "model_wake.dat")
    figures["model_wake_ns"] = fit.ready_time(model_ends, model_envelope) * 1e9
    figures["wake_charge_pc"] = wake_charge(time, current, params["idd_on"]) * 1e12
    figures["model_wake_charge_pc"] = wake_charge(model_time, model_current, params["idd_on"]) * 1e12

    corner = os.environ.get("SIGNOFF_CORNER", "")
    summary = {"corner": corner, "netlist": netlist_kind(folder), "gain_error_db": error, "nf_error_db": nf_error,
               "gain_error_step_db": step_error, "gain_model_db": model, "gain_transistor_db": core, "points": points,
               "settings": settings, "fit": figures, "parameters": params}
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"note: {summary['netlist']} core; 5 GHz gain from the transient {model:.3f} dB (model) and {core:.3f} dB (transistors)")
    for point in points:
        print(f"note: {point['freq_ghz']:g} GHz: S11 {point['s11_model_db']:.2f} / {point['s11_transistor_db']:.2f} dB, "
              f"NF {point['nf_model_db']:.2f} / {point['nf_transistor_db']:.2f} dB, "
              f"gain {point['gain_model_db']:.2f} / {point['gain_transistor_db']:.2f} dB (model / transistors, .ac and .noise)")
    print(f"note: the model leads the transistors by about {figures['delay_ps']:.0f} ps, a delay that it leaves out")
    print(f"note: wake from a long sleep {figures['model_wake_ns']:.1f} / {figures['wake_ns']:.1f} ns, charge drawn past "
          f"the enabled current {figures['model_wake_charge_pc']:.1f} / {figures['wake_charge_pc']:.1f} pC "
          f"(model / transistors, transients)")
    full = settings["full"]
    for setting in SETTINGS[1:]:
        row = settings[setting]
        print(f"note: {setting}: 5 GHz gain {row['gain_model_db']:.2f} / {row['gain_transistor_db']:.2f} dB, step "
              f"{row['gain_model_db'] - full['gain_model_db']:.2f} / {row['gain_transistor_db'] - full['gain_transistor_db']:.2f} dB, "
              f"worst NF error {row['nf_error_db']:.3f} dB (model / transistors, .ac and .noise)")
    print(f"note: full setting's gain error from .ac {full['ac_error_db']:.3f} dB against {error:.3f} dB from the transient")
    print(f"gain_error_db = {error:.4f}")
    print(f"nf_error_db = {nf_error:.4f}")
    print(f"gain_error_step_db = {step_error:.4f}")


# radar frames

def frame_power(path, vdd, period, enabled, wake):
    """Average power over the second frame, the sleep floor, and the energy of the wake above that floor."""
    trace = measure.read_wrdata(path)
    time, power = trace.scale, -trace.real("i(vddcore)") * vdd
    if time[-1] < 2 * period * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {time[-1] * 1e9:.4g} ns, before the second frame does")
    rise = 2 * period - enabled
    second = time >= period
    average = float(np.trapezoid(power[second], time[second])) / (time[-1] - period)
    asleep = (time > period + 0.2 * (rise - period)) & (time < rise - 5e-9)
    if np.count_nonzero(asleep) < 3:
        raise BenchError(f"{path}: no sleep between the frames")
    floor = float(np.mean(power[asleep]))
    waking = (time >= rise) & (time <= rise + wake)
    energy = float(np.trapezoid(power[waking] - floor, time[waking]))
    late = time >= 2 * period - min(0.2 * enabled, 100e-9)
    return average, floor, energy, float(np.mean(power[late]))


def frame(folder, output):
    params, figures, _ = fit_model(folder)
    simulate(folder, "model_noise")
    noise_freq, factor = noise_factor(folder / "model_noise_full.dat")
    worst = float(np.max(factor))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wake = figures["wake_ns"] * 1e-9

    runs = []
    for duty in FRAME_DUTIES:
        window = duty * FRAME_PERIOD
        enabled = wake + window
        (folder / "frame.param").write_text(f".param t_period={FRAME_PERIOD:.6g} t_enabled={enabled:.6g}\n")
        simulate(folder, "frame")
        path = folder / f"frame_{duty * 100:g}.dat"
        (folder / "frame.dat").rename(path)
        average, floor, energy, late = frame_power(path, vdd, FRAME_PERIOD, enabled, wake)
        # devices are silent in transient, so the window's noise is the settled
        # .noise figure with the input-referred excess scaled by the gain fraction
        time = wake + np.linspace(0, window, 101)
        fraction = fit.awake_fraction(time, params["tau_wake"], params["tau_settle"], params["threshold"])
        window_factor = float(np.mean(1 + (worst - 1) / np.maximum(fraction, 1e-3)))
        runs.append({"duty_pct": duty * 100, "window_ns": window * 1e9, "enable_ns": enabled * 1e9,
                     "p_avg_uw": average * 1e6, "e_wake_pj": energy * 1e12, "p_late_mw": late * 1e3,
                     "nf_db": 10 * math.log10(window_factor), "p_pd_uw": floor * 1e6})

    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "netlist": "model",
               "fitted_on": netlist_kind(folder), "period_ns": FRAME_PERIOD * 1e9, "wake_ns": wake * 1e9,
               "p_enabled_mw": runs[-1]["p_late_mw"], "p_pd_uw": runs[-1]["p_pd_uw"],
               "nf_settled_db": 10 * math.log10(worst), "runs": runs,
               "note": "power from the model's transient over the second of two frames; noise from the model's .noise, "
                       "worst over 3.1 to 6 GHz, with its excess over 1 scaled by the gain fraction in the window "
                       "(an estimate, since devices are silent in transient)"}
    (folder / "frame.json").write_text(json.dumps(summary, indent=1) + "\n")
    if output:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / "frame.json", output)
    print(f"note: fitted on the {summary['fitted_on']} core; frame {FRAME_PERIOD * 1e9:g} ns, EN up {wake * 1e9:.1f} ns "
          f"before each listening window; enabled {summary['p_enabled_mw']:.3f} mW, asleep {summary['p_pd_uw']:.3f} uW")
    for run in runs:
        label = f"{run['duty_pct']:g}pct"
        print(f"note: duty {run['duty_pct']:g} %: window {run['window_ns']:g} ns, wake energy {run['e_wake_pj']:.1f} pJ")
        print(f"p_avg_{label}_uw = {run['p_avg_uw']:.4f}")
        print(f"nf_{label}_db = {run['nf_db']:.4f}")


def netlist_kind(folder):
    return measure.netlist_kind(folder / "cells.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["check", "fit", "frame"])
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--output", help="frame: where to copy frame.json")
    args = parser.parse_args(argv)
    if args.folder is None:
        parser.error("no run folder: give --folder or run through signoff")
    try:
        stage(args.folder)
        if args.action == "check":
            check(args.folder)
        elif args.action == "frame":
            frame(args.folder, args.output)
        else:
            params, figures, _ = fit_model(args.folder)
            print(json.dumps({"parameters": params, "fit": figures}, indent=1))
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
