#!/usr/bin/env python3
"""Datasheet of the UWB LNA, written from a sign-off run, the model runs and the frame run."""

import argparse
import csv
import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAKE_TONE = 5e9
DPI = 100
PNG_LIMIT = 150_000
LAYOUT_PNG = ROOT / "doc" / "lna_core_layout.png"
MODEL_POINT_KEYS = ("freq_ghz", "gain_model_db", "gain_transistor_db", "s11_model_db", "s11_transistor_db",
                    "nf_model_db", "nf_transistor_db")
SETTINGS = (("00", "full", 0), ("01", "step 1", -6), ("10", "step 2", -12), ("11", "step 3", -18))
FRAME_KEYS = ("corner", "netlist", "period_ns", "wake_ns", "p_enabled_mw", "p_pd_uw", "runs")
FRAME_RUN_KEYS = ("duty_pct", "window_ns", "enable_ns", "p_avg_uw", "e_wake_pj", "nf_db")


class DatasheetError(Exception):
    """Raised when an input is missing, garbled or does not belong to the run."""


@dataclass
class Line:
    """One line of the results table: a row of the specification at one corner."""
    spec: dict
    where: str
    value: float = None
    netlist: str = ""
    reason: str = ""


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# inputs

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise DatasheetError(f"{shown(path)}: cannot read ({exc})") from None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DatasheetError(f"{shown(path)}: cannot read ({exc})") from None


def check_specs(path, specs, corners):
    names = [corner["name"] for corner in corners]
    for spec in specs:
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise DatasheetError(f"{shown(path)}: a [[spec]] table lacks its name or BENCH.FIGURE")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{shown(path)}: row {spec['name']} has neither min nor max")
        unknown = set(spec.get("corners", [])) - set(names)
        if unknown:
            raise DatasheetError(f"{shown(path)}: row {spec['name']} names unknown corners {sorted(unknown)}")


def read_limits(path):
    limits = read_toml(path)
    corners = limits.get("corner", [])
    specs = limits.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{shown(path)}: no [[corner]] or no [[spec]] tables")
    check_specs(path, specs, corners)
    return corners, specs


def read_own_rows(path, corners):
    """The project's own [[spec]] rows of a configuration, beside the locked ones."""
    specs = read_toml(path).get("spec", [])
    if not specs:
        raise DatasheetError(f"{shown(path)}: no [[spec]] tables")
    check_specs(path, specs, corners)
    return specs


def read_values(path):
    """values.csv of a run as {(row, where): (value, unit)}."""
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    values = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{shown(path)}: header is {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{shown(path)}: line {number} has {len(fields)} fields, expected 5")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{shown(path)}: line {number} holds value '{text}', not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise DatasheetError(f"{shown(path)}: line {number} is incomplete or not finite")
            if (row, where) in values:
                raise DatasheetError(f"{shown(path)}: line {number} repeats {row} at {where}")
            values[row, where] = (value, unit)
    return values


def read_pending(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    items = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{shown(path)}: line {number} gives {parts[0]} without a reason")
        items[parts[0]] = parts[1]
    return items


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def check_inputs(report, run):
    """Project paths of the run's inputs, once every file in the tree equals the one the run read."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{shown(run / 'report.json')}: lists no inputs")
    paths, bad = [], []
    for name, recorded in sorted(inputs.items()):
        path = os.path.normpath(name)
        if os.path.isabs(path) or path.startswith(".."):
            bad.append(f"{name} (outside the project)")
            continue
        paths.append(path)
        if not (ROOT / path).is_file():
            bad.append(f"{path} (missing)")
        elif sha256(ROOT / path) != recorded:
            bad.append(f"{path} (changed)")
    if bad:
        raise DatasheetError(f"the sources are not those of the run in {shown(run)}: " + ", ".join(bad)
                             + "; run the sign-off again")
    return paths


def git(*args):
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"git {' '.join(args[:2])} failed ({exc})") from None
    return done.stdout


def source_state(paths):
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=all", "--", *paths).strip()
    return f"commit {head}" + (" plus uncommitted changes" if changed else "")


def run_folder(run, bench, where):
    return run / "spec" / bench / where.replace(" ", "_")


# rows

def margin(spec, value):
    """Distance to the nearer limit, positive when the row is met."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def sample_wheres(spec, corners):
    corner = spec.get("corners", [corners[0]["name"]])[0]
    return corner, [f"{corner} sample {number}" for number in range(1, spec["samples"] + 1)]


def spec_lines(specs, corners, values, pending, run, values_path):
    """Every row of the specification at every corner it names, with its value or why it has none."""
    names = [corner["name"] for corner in corners]
    known = {spec["name"] for spec in specs}
    stray = sorted({row for row, _ in values} - known)
    if stray:
        raise DatasheetError(f"{shown(values_path)}: rows {stray} are not in the limits")

    lines = []
    for spec in specs:
        name, bench = spec["name"], spec["figure"].split(".")[0]
        held = {where: entry for (row, where), entry in values.items() if row == name}
        if not held:
            reasons = [reason for key, reason in pending.items()
                       if key == f"lna:spec:{name}" or key.startswith(f"lna:spec:{name}/")]
            if not reasons:
                raise DatasheetError(f"{shown(values_path)}: no value of row {name}, and signoff/pending "
                                     f"gives no reason")
            lines.append(Line(spec, "every corner" if "corners" not in spec else ", ".join(spec["corners"]),
                              reason="; ".join(reasons)))
            continue

        for where, (_, unit) in held.items():
            if unit != spec.get("unit", ""):
                raise DatasheetError(f"{shown(values_path)}: {name} at {where} is in '{unit}', "
                                     f"the limits give '{spec.get('unit', '')}'")

        if "samples" in spec:
            corner, wheres = sample_wheres(spec, corners)
            groups = [(f"{corner}, worst of {len(wheres)} samples", wheres)]
        else:
            groups = [(corner, [corner]) for corner in spec.get("corners", names)]
        expected = {where for _, wheres in groups for where in wheres}
        missing = sorted(expected - set(held))
        extra = sorted(set(held) - expected)
        if missing or extra:
            raise DatasheetError(f"{shown(values_path)}: row {name} lacks {missing} or has unexpected {extra}")

        for label, wheres in groups:
            kinds = sorted({measure.netlist_kind(run_folder(run, bench, where) / "cells.spice") for where in wheres})
            netlist = " and ".join(kinds)
            if bench == "model":
                netlist = f"model against {netlist}"
            value = worst(spec, [held[where][0] for where in wheres])
            lines.append(Line(spec, label, value, netlist))
    return lines


def status(line):
    if line.value is None:
        return line.reason
    word = "met" if margin(line.spec, line.value) >= 0 else "**missed**"
    return f"{word} (stretch)" if line.spec.get("stretch") else word


# model and frame

def number(data, key, path):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: '{key}' is missing or not a number")
    return float(value)


def read_model(folder, corner):
    path = Path(folder) / corner / "model.json"
    data = read_json(path)
    if not isinstance(data, dict) or data.get("corner") != corner:
        raise DatasheetError(f"{shown(path)}: corner is not {corner}")
    if data.get("netlist") not in ("extracted", "schematic"):
        raise DatasheetError(f"{shown(path)}: netlist is neither extracted nor schematic")
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise DatasheetError(f"{shown(path)}: no points")
    return {
        "path": path,
        "corner": corner,
        "netlist": data["netlist"],
        "gain_error_db": number(data, "gain_error_db", path),
        "nf_error_db": number(data, "nf_error_db", path),
        "points": [{key: number(point, key, path) for key in MODEL_POINT_KEYS} for point in points],
    }


def check_model_values(models, values, values_path):
    """The model files must hold the figures that the run's model_gain rows hold."""
    for model in models:
        entry = values.get(("model_gain", model["corner"]))
        if entry and abs(entry[0] - model["gain_error_db"]) > 1e-4 + 1e-4 * abs(entry[0]):
            raise DatasheetError(f"{shown(model['path'])}: gain_error_db {model['gain_error_db']:g} differs "
                                 f"from {entry[0]:g} in {shown(values_path)}")


def read_frame(path):
    data = read_json(path)
    missing = [key for key in FRAME_KEYS if not isinstance(data, dict) or key not in data]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    runs = data["runs"]
    if not isinstance(runs, list) or not runs:
        raise DatasheetError(f"{shown(path)}: no runs")
    frame = {key: number(data, key, path) for key in ("period_ns", "wake_ns", "p_enabled_mw", "p_pd_uw")}
    frame.update(path=Path(path), corner=str(data["corner"]), netlist=str(data["netlist"]),
                 note=str(data.get("note", "")))
    frame["runs"] = [{key: number(run, key, path) for key in FRAME_RUN_KEYS} for run in runs]
    for run in frame["runs"]:
        if not 0 < run["duty_pct"] <= 100:
            raise DatasheetError(f"{shown(path)}: duty_pct {run['duty_pct']:g} is outside 0 to 100")
    return frame


def frame_line(frame, duty_pct):
    """Power down plus the enabled power for the duty fraction, in uW, with no wake energy."""
    return frame["p_pd_uw"] + np.asarray(duty_pct) / 100 * frame["p_enabled_mw"] * 1e3


# curves

def ac_curves(trace):
    """Gain from the available source voltage to out, and S11, in dB, as the ac bench defines them."""
    source = trace.complex("v(src)")
    if np.any(source == 0):
        raise DatasheetError(f"{trace.path}: v(src) is zero")
    gain = measure.gain_db(trace.complex("v(out)"), source)
    s11 = measure.s11_db(trace.complex("v(rfin)"), source)
    return trace.scale, gain, s11


def nf_curve(trace):
    return trace.scale, 10 * np.log10(measure.noise_factor(trace.real("inoise_spectrum"), measure.Z0))


def mu_curve(trace):
    return trace.scale, measure.edwards_sinsky_mu(measure.sparam_network(trace))


def wake_envelope(trace, f0=WAKE_TONE):
    """Output amplitude at f0 per cycle after the first rising edge of v(en), against time from that edge."""
    time, enable = trace.scale, trace.real("v(en)")
    rising, falling = measure._edges(time, enable, (enable.min() + enable.max()) / 2)
    if not rising:
        raise DatasheetError(f"{trace.path}: v(en) never rises")
    edge = rising[0]
    fall = next((fall for fall in falling if fall > edge), None)
    stop = time[-1] if fall is None else fall - measure.WAKE_EDGE_GUARD
    if stop - edge < 1 / f0:
        raise DatasheetError(f"{trace.path}: v(en) is high for less than one cycle")
    ends, amplitude = measure.cycle_envelope(measure._interpolant(trace, "v(out)"), edge, stop, f0)
    return ends - edge, amplitude


def read_curves(run, corners):
    """Curves of every corner, with the netlist that each bench simulated there."""
    curves, kinds = {}, {}
    for corner in corners:
        name = corner["name"]
        traces = {}
        for bench, scale in (("ac", "frequency"), ("noise", "frequency"), ("sparam", "frequency"),
                             ("wake", "time")):
            folder = run_folder(run, bench, name)
            traces[bench] = measure.read_wrdata(folder / f"{bench}.dat", scale)
            kinds.setdefault(bench, {})[name] = measure.netlist_kind(folder / "cells.spice")
        curves[name] = {
            "ac": ac_curves(traces["ac"]),
            "noise": nf_curve(traces["noise"]),
            "sparam": mu_curve(traces["sparam"]),
            "wake": wake_envelope(traces["wake"]),
        }
    return curves, kinds


def read_settings(run, corners):
    """Gain, S11 and NF of every setting at every corner, from the gainstep bench."""
    settings, kinds = {}, {}
    for corner in corners:
        name = corner["name"]
        folder = run_folder(run, "gainstep", name)
        kinds[name] = measure.netlist_kind(folder / "cells.spice")
        ac = [measure.read_wrdata(folder / f"gainstep{number}.dat", "frequency") for number in range(len(SETTINGS))]
        noise = [measure.read_wrdata(folder / f"gainstep_noise{number}.dat", "frequency")
                 for number in range(len(SETTINGS))]
        steps = measure.measure_gainstep(ac, noise_traces=noise).figures
        rows = []
        for number, trace in enumerate(ac):
            freq, gain, s11 = ac_curves(trace)
            row = {"freq": freq, "gain": gain, "s11_db": float(np.max(s11)), "nf_db": steps[f"nf{number}_db"]}
            if number:
                row.update({"step_low_db": steps[f"step{number}_low_db"], "step_db": steps[f"step{number}_db"],
                            "step_high_db": steps[f"step{number}_high_db"]})
            rows.append(row)
        settings[name] = rows
    return settings, kinds


LINEARITY_PENDING = "lna_records_linearity"


def read_linearity(path, corners, pending):
    """Input P1dB of every setting and corner from the linearity records, None where not reached.

    Records that were not run stand in signoff/pending, and their reason goes on the sheet.
    """
    if not Path(path).exists() and LINEARITY_PENDING in pending:
        return {"path": Path(path), "missing": pending[LINEARITY_PENDING]}
    data = read_json(path)
    table = data.get("p1db_dbm") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not isinstance(data.get("state"), str):
        raise DatasheetError(f"{shown(path)}: no state or no p1db_dbm table")
    p1db = {}
    for code, _, _ in SETTINGS:
        for corner in corners:
            value = table.get(code, {}).get(corner["name"], "missing") if isinstance(table.get(code), dict) \
                else "missing"
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise DatasheetError(f"{shown(path)}: P1dB of setting {code} at {corner['name']} is missing "
                                     f"or not a number")
            p1db[code, corner["name"]] = value
    return {"path": Path(path), "state": data["state"], "tone_ghz": number(data, "tone_ghz", path), "p1db": p1db}


def netlist_words(kinds, benches):
    """How a caption names the netlists that the benches behind a figure simulated."""
    found = {kind for bench in benches for kind in kinds[bench].values()}
    if found == {"extracted"}:
        return "on the extracted core"
    if found == {"schematic"}:
        return "on the schematic"
    parts = []
    for bench in benches:
        corners = {}
        for corner, kind in kinds[bench].items():
            corners.setdefault(kind, []).append(corner)
        parts.append(f"the {bench} bench " + " and ".join(f"{kind} at {series(names)}"
                                                         for kind, names in corners.items()))
    return "with " + ", and ".join(parts)


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{shown(path)}: {size} bytes, more than {PNG_LIMIT}")


def find_limit(specs, name):
    spec = next((spec for spec in specs if spec["name"] == name), None)
    return None if spec is None else spec.get("min", spec.get("max"))


def limit_axis(axis, value):
    if value is not None:
        axis.axhline(value, color="grey", linestyle="--", linewidth=1)


def plot_small_signal(curves, specs, path):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner, curve in curves.items():
        freq, gain, s11 = curve["ac"]
        axes[0].plot(freq / 1e9, gain, label=corner)
        axes[1].plot(freq / 1e9, s11, label=corner)
        freq, nf = curve["noise"]
        axes[2].plot(freq / 1e9, nf, label=corner)
    for axis, name, label in zip(axes, ("gain", "s11", "nf"), ("Gain (dB)", "S11 (dB)", "NF (dB)")):
        limit_axis(axis, find_limit(specs, name))
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend()
    save(figure, path)


def plot_mu(curves, specs, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, curve in curves.items():
        freq, mu = curve["sparam"]
        axis.plot(freq / 1e9, mu, label=corner)
    limit_axis(axis, find_limit(specs, "mu"))
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("mu")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, path)


def plot_wake(curves, wake_times, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, curve in curves.items():
        time, amplitude = curve["wake"]
        drawn = axis.plot(time * 1e9, amplitude * 1e3, label=corner)
        if corner in wake_times:
            axis.axvline(wake_times[corner], color=drawn[0].get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("Time from the enable edge (ns)")
    axis.set_ylabel("Output at 5 GHz (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, path)


def plot_settings(settings, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for number, (code, label, _) in enumerate(SETTINGS):
        color = f"C{number}"
        for corner, rows in settings.items():
            row = rows[number]
            axis.plot(row["freq"] / 1e9, row["gain"], color=color, linestyle=styles.get(corner, "-."),
                      label=f"{code} ({label})" if corner == next(iter(settings)) else None)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title(" / ".join(f"{corner} {styles.get(corner, '-.')}" for corner in settings), fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_frame(frame, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    duty = np.logspace(-1, 2, 61)
    axis.plot(duty, frame_line(frame, duty) / 1e3, color="grey", linestyle="--",
              label="power down + duty x enabled")
    axis.plot([run["duty_pct"] for run in frame["runs"]], [run["p_avg_uw"] / 1e3 for run in frame["runs"]],
              "o", label="frame run")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("Duty cycle (%)")
    axis.set_ylabel("Average supply power (mW)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, path)


# document

def read_pins(path):
    """The pin table of the README, as its markdown lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    for index, line in enumerate(lines):
        if line.replace(" ", "").startswith("|Pin|Direction|"):
            table = [line]
            for following in lines[index + 1:]:
                if not following.startswith("|"):
                    break
                table.append(following)
            if len(table) > 2:
                return table
    raise DatasheetError(f"{shown(path)}: no pin table")


def passives(corner):
    kinds = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{part} {corner.get(part, 'typ')}" for part in ("res", "cap", "hbt"))


def fmt(value):
    return f"{value:.4g}"


def series(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def link(target, markdown):
    return os.path.relpath(Path(target).resolve(), Path(markdown).resolve().parent)


def row_line(line):
    if line.value is None:
        return (f"| `{line.spec['name']}` | {line.where} | {limit_text(line.spec)} | not run | | "
                f"| {status(line)} |")
    return (f"| `{line.spec['name']}` | {line.where} | {limit_text(line.spec)} | {fmt(line.value)} "
            f"| {margin(line.spec, line.value):+.3g} | {line.netlist} | {status(line)} |")


def gain_step_lines(sheet, markdown, pngs, names):
    run_text, linearity = sheet["run_text"], sheet["linearity"]
    words = netlist_words({"gainstep": sheet["setting_kinds"]}, ["gainstep"])
    lines = [
        "",
        "## Gain step",
        "",
        "The gain is set by the static pins `gs1` and `gs0` by steering part of the cascode's current to "
        "`vdd`, so the bias and the supply current are the same in every setting. A setting applied while "
        "`en` is low holds at the next wake, and a change while `en` is high fires the recharge of the bias "
        "again. The rows above are judged in the full setting.",
        "",
        "| `gs1` `gs0` | Setting | Nominal step at 5 GHz (dB) |",
        "|---|---|---|",
    ]
    lines += [f"| {code[0]} {code[1]} | {label} | {step:g} |" for code, label, step in SETTINGS]
    lines += [
        "",
        f"The project holds the gain step to these rows of its own, with their values from {run_text}:",
        "",
        "| Row | Figure |",
        "|---|---|",
    ]
    lines += [f"| `{spec['name']}` | {spec.get('about', '')} |" for spec in sheet["own_specs"]]
    lines += ["", "| Row | Corner | Limit | Value | Margin | Simulated on | Status |", "|---|---|---|---|---|---|---|"]
    lines += [row_line(line) for line in sheet["own_lines"]]
    lines += [
        "",
        f"Each setting at each corner, from the gainstep bench of {run_text}, {words}. The step is the gain "
        "against the full setting at the same frequency, S11 and NF are the greatest over 3.1 to 6 GHz, and "
        + (f"the input P1dB is not given, because the linearity records were not run on this drawing "
           f"(`{LINEARITY_PENDING}` in `signoff/pending`)." if "missing" in linearity else
           f"the input P1dB at {linearity['tone_ghz']:g} GHz comes from the linearity records "
           f"(`{shown(linearity['path'])}`, {linearity['state']})."),
        "",
        "| Setting | Corner | Step at 3.1 GHz (dB) | Step at 5 GHz (dB) | Step at 6 GHz (dB) | S11 (dB) | NF (dB) "
        "| Input P1dB (dBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for number, (code, label, _) in enumerate(SETTINGS):
        for corner in names:
            row = sheet["settings"][corner][number]
            steps = ("| | | |" if not number else
                     f"| {row['step_low_db']:.2f} | {row['step_db']:.2f} | {row['step_high_db']:.2f} |")
            p1db = None if "missing" in linearity else linearity["p1db"][code, corner]
            p1db_text = ("not run" if "missing" in linearity else
                         "beyond the levels run" if p1db is None else f"{p1db:.1f}")
            lines.append(f"| {code} ({label}) | {corner} {steps} {row['s11_db']:.2f} | {row['nf_db']:.2f} "
                         f"| {p1db_text} |")
    lines += [
        "",
        f"![Gain in each setting]({link(pngs['settings'], markdown)})",
        "",
        f"Gain from the available source voltage to `out` in each setting at {series(names)}, from the "
        f"gainstep bench of {run_text}, {words}.",
    ]
    return lines


def render(sheet, markdown, pngs):
    run_text = sheet["run_text"]
    specs, corners = sheet["specs"], sheet["corners"]
    names = [corner["name"] for corner in corners]
    lines = [
        "This file is generated by `scripts/datasheet.py` (`make datasheet`) and must not be edited by hand.",
        "",
        "# kernradar-lna datasheet",
        "",
        "kernradar-lna is a duty-cycled low-noise amplifier for the receive channel of an impulse-radio UWB "
        "radar, covering 3.1 to 6 GHz. It is built on IHP SG13G2 with the `sg13_lv` MOS devices only. The "
        "input is a cascode common-gate stage whose transconductance is raised past the usual 20 mA/V "
        "matching limit by a 1:1 transformer (k = 0.7) that drives the gate of M1 in antiphase with its "
        "source. A common-source feedback device M3 returns in-phase current into the input and brings the "
        "input resistance back to 50 ohm. A source follower drives the mixer. The amplifier sleeps between "
        "radar bursts and wakes within 60 ns of its enable.",
        "",
        "## Pins",
        "",
        *sheet["pins"],
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| Supply (`vdd` to `vss`) | 1.08 to 1.32 V |",
        "| Temperature | -40 to 85 C |",
        "| Reference current (`iref`) | 50 uA, sunk from a PMOS mirror output on `vdd` |",
        "| Source (`rfin`) | 50 ohm through an 80 fF pad |",
        "| Load (`out`) | 150 fF, the mixer input |",
        "| Coils and transformer | lumped models outside the drawn core, Q of 10 at 5 GHz |",
        "",
        "The figures below are simulated at these corners:",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
              f"| {passives(corner)} |" for corner in corners]

    lines += [
        "",
        "## Performance",
        "",
        f"Every row of the specification is listed below with its value from {run_text}. The margin is the "
        "distance to the limit, positive when the row is met. A mismatch row gives the worst of its samples, "
        "and a stretch row gates nothing.",
        "",
        "signoff writes schematic in its own netlist column for every row, because the benches' enable driver "
        "(the kit's standard cell sg13g2_buf_1) has no layout. Here a row is marked extracted when its bench "
        "simulated `lna_core` as Magic extracted it from the layout, with capacitance only.",
        "",
        "| Row | Figure |",
        "|---|---|",
    ]
    lines += [f"| `{spec['name']}` | {spec.get('about', '')} |" for spec in specs]
    lines += [
        "",
        "| Row | Corner | Limit | Value | Margin | Simulated on | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [row_line(line) for line in sheet["lines"]]

    kinds = sheet["kinds"]
    lines += [
        "",
        "## Curves",
        "",
        f"![Gain, S11 and NF]({link(pngs['small_signal'], markdown)})",
        "",
        f"Gain from the available source voltage to `out` (20 log10 of twice v(out) over v(src)), S11 and NF "
        f"at {series(names)}, from the ac and noise benches of {run_text}, "
        f"{netlist_words(kinds, ['ac', 'noise'])}. Dashed lines are the limits of every corner.",
        "",
        f"![Stability factor mu]({link(pngs['mu'], markdown)})",
        "",
        f"Edwards-Sinsky stability factor mu from 0.1 to 20 GHz, from the sparam bench of {run_text}, "
        f"{netlist_words(kinds, ['sparam'])}.",
        "",
        f"![Wake envelope]({link(pngs['wake'], markdown)})",
        "",
        f"Output amplitude at 5 GHz over each cycle after the first rising edge of `en`, from the wake bench of "
        f"{run_text}, {netlist_words(kinds, ['wake'])}. Dotted lines mark the wake time of each corner, after "
        "which the gain stays within 1 dB of its final value.",
    ]

    lines += gain_step_lines(sheet, markdown, pngs, names)

    models, folder = sheet["models"], sheet["model_folder"]
    if folder.resolve().is_relative_to(sheet["run"].resolve()):
        source = f"the model bench of {run_text}"
    else:
        source = f"`{shown(folder)}`, which lies outside the folder of {run_text}"
    lines += [
        "",
        "## Model against the extracted transistors",
        "",
        f"The Verilog-A model is compared at each corner with the transistors it was fitted to. The figures "
        f"come from {source}. The gain error at 5 GHz is the row `model_gain`.",
        "",
        "| Corner | Transistors | Gain error at 5 GHz (dB) | NF error (dB) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {model['corner']} | {model['netlist']} | {fmt(model['gain_error_db'])} "
              f"| {fmt(model['nf_error_db'])} |" for model in models]
    lines += [
        "",
        "| Corner | Frequency (GHz) | Gain, model / transistors (dB) | S11, model / transistors (dB) "
        "| NF, model / transistors (dB) |",
        "|---|---|---|---|---|",
    ]
    for model in models:
        for point in model["points"]:
            lines.append(
                f"| {model['corner']} | {point['freq_ghz']:g} "
                f"| {fmt(point['gain_model_db'])} / {fmt(point['gain_transistor_db'])} "
                f"| {fmt(point['s11_model_db'])} / {fmt(point['s11_transistor_db'])} "
                f"| {fmt(point['nf_model_db'])} / {fmt(point['nf_transistor_db'])} |")

    frame = sheet["frame"]
    lines += [
        "",
        "## Radar frame",
        "",
        f"The frame run (`{shown(frame['path'])}`) simulates the {frame['netlist']} at {frame['corner']} over "
        f"a frame of {frame['period_ns']:g} ns. The enabled amplifier draws {fmt(frame['p_enabled_mw'])} mW "
        f"and the sleeping one {fmt(frame['p_pd_uw'])} uW. `en` rises {frame['wake_ns']:g} ns, one wake "
        "time, before the listening window, and the average power counts that time and the wake energy. "
        "Devices are silent in transient, so the frame NF is an estimate from .noise.",
        "",
        "| Duty cycle (%) | Window (ns) | Enabled (ns) | Average power (uW) | Wake energy (pJ) | NF (dB) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {run['duty_pct']:g} | {run['window_ns']:g} | {run['enable_ns']:g} | {fmt(run['p_avg_uw'])} "
              f"| {fmt(run['e_wake_pj'])} | {fmt(run['nf_db'])} |" for run in frame["runs"]]
    if frame["note"]:
        lines += ["", f"The frame run notes: {frame['note']}"]
    lines += [
        "",
        f"![Frame power]({link(pngs['frame'], markdown)})",
        "",
        f"Average supply power against duty cycle, from the frame run (`{shown(frame['path'])}`, "
        f"{frame['netlist']} at {frame['corner']}). The dashed line is the power-down power plus the duty "
        "fraction of the enabled power, without the wake.",
        "",
        "## Layout",
        "",
        f"![lna_core layout]({link(LAYOUT_PNG, markdown)})",
        "",
        "The drawn core `lna_core`, written by `doc/lna_core_layout.py` from `build/layout/lna_core.gds` "
        "(`make doc/lna_core_layout.png`). The coils and the transformer are not drawn.",
        "",
        "## Open items",
        "",
        "These items of `signoff/pending` are open:",
        "",
        "| Item | Reason |",
        "|---|---|",
    ]
    lines += [f"| `{key}` | {reason.replace('|', '/')} |" for key, reason in sheet["pending"].items()]
    return "\n".join(lines) + "\n"


# command line

def collect(args):
    """Every input, checked, before anything is written."""
    run = Path(args.run)
    report = read_json(run / "report.json")
    for key in ("name", "version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise DatasheetError(f"{shown(run / 'report.json')}: no {key}")
    paths = check_inputs(report, run)
    run_text = (f"`signoff run signoff/{report['name']}.toml` (signoff {report['version']}, verdict "
                f"{report['verdict']}) on the sources of {source_state(paths)}")

    corners, specs = read_limits(args.limits)
    own = read_own_rows(args.config, corners)
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path)
    pending = read_pending(args.pending)
    lines = spec_lines(specs + own, corners, values, pending, run, values_path)
    own_names = {spec["name"] for spec in own}
    own_lines = [line for line in lines if line.spec["name"] in own_names]
    lines = [line for line in lines if line.spec["name"] not in own_names]
    settings, setting_kinds = read_settings(run, corners)
    linearity = read_linearity(args.linearity, corners, pending)

    names = [corner["name"] for corner in corners]
    models = [read_model(args.model, name) for name in names]
    check_model_values(models, values, values_path)
    frame = read_frame(args.frame)
    curves, kinds = read_curves(run, corners)
    if not LAYOUT_PNG.is_file():
        raise DatasheetError(f"{shown(LAYOUT_PNG)}: no such file (make doc/lna_core_layout.png)")

    wake_times = {name: values[row, name][0] for (row, name) in values if row == "wake"}
    return {
        "run_text": run_text, "corners": corners, "specs": specs, "lines": lines, "pending": pending,
        "models": models, "model_folder": Path(args.model), "frame": frame, "curves": curves, "kinds": kinds,
        "wake_times": wake_times, "pins": read_pins(ROOT / "README.md"), "run": run,
        "own_specs": own, "own_lines": own_lines, "settings": settings, "setting_kinds": setting_kinds,
        "linearity": linearity,
    }


def write(sheet, markdown, png_folder):
    png_folder.mkdir(parents=True, exist_ok=True)
    pngs = {name: png_folder / f"{name}.png" for name in ("small_signal", "mu", "wake", "settings", "frame")}
    plot_small_signal(sheet["curves"], sheet["specs"], pngs["small_signal"])
    plot_settings(sheet["settings"], pngs["settings"])
    plot_mu(sheet["curves"], sheet["specs"], pngs["mu"])
    plot_wake(sheet["curves"], sheet["wake_times"], pngs["wake"])
    plot_frame(sheet["frame"], pngs["frame"])
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text(render(sheet, markdown, pngs))
    return pngs


def build_parser():
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write the datasheet of the LNA.")
    parser.add_argument("--run", default="build/signoff/lna", help="signoff run folder")
    parser.add_argument("--model", help="folder of CORNER/model.json (default: RUN/spec/model)")
    parser.add_argument("--frame", default="build/frame/frame.json", help="frame run result")
    parser.add_argument("--out", default="doc/datasheet.md", help="markdown to write")
    parser.add_argument("--png", default="doc/datasheet", help="folder of the plots")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--config", default="signoff/lna.toml", help="configuration with the project's own rows")
    parser.add_argument("--linearity", default="doc/records/linearity.json",
                        help="P1dB of each setting, written by design/records.py")
    parser.add_argument("--pending", default="signoff/pending")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    if args.model is None:
        args.model = str(Path(args.run) / "spec" / "model")
    try:
        sheet = collect(args)
        pngs = write(sheet, Path(args.out), Path(args.png))
    except (DatasheetError, measure.MeasureError) as exc:
        print(f"datasheet.py: {exc}", file=sys.stderr)
        return 1

    print(f"datasheet.py: {len(sheet['lines'])} lines from {sheet['run_text']}")
    print(f"datasheet.py: wrote {args.out} and {len(pngs)} plots in {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
