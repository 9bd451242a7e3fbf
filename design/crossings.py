#!/usr/bin/env python3
"""Shortest benches at every crossing of design/crossings.toml, written to doc/crossings.md."""

import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

CONFIG = "design/crossings.toml"
BENCHES = ("ac", "noise", "sparam", "wake", "pd", "power")
BUILD = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.md"

# four crossings at once, one ngspice run each
WORKERS = 4


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def signoff_version():
    done = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True)
    return done.stdout.strip()


def design_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    changed = [line for line in changed if line.strip() and not line.endswith(str(OUTPUT.relative_to(ROOT)))]
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


# one signoff run a crossing

def command(corner):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str((BUILD / corner).relative_to(ROOT))]


def run(corner):
    print(f"crossing {corner}: running", flush=True)
    done = subprocess.run(command(corner), cwd=ROOT, capture_output=True, text=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{corner}.log").write_text(done.stdout + done.stderr + f"exit {done.returncode}\n")
    print(f"crossing {corner}: done", flush=True)
    return collect(corner)


def collect(corner):
    """The results of one crossing from its folder in build/crossings."""
    log = BUILD / f"{corner}.log"
    table = BUILD / corner / "spec" / "table.md"
    if not log.exists():
        raise SystemExit(f"crossing {corner} has not been run: no {log}")
    stdout = log.read_text()
    # signoff exits 1 when a row is missed, which is a result here
    match = re.search(r"(?m)^exit (\d+)$", stdout)
    if not match or int(match[1]) not in (0, 1) or not table.exists():
        raise SystemExit(f"signoff sim failed at {corner}, see {log}")
    return stdout, read_table(table), read_values(BUILD / corner / "spec" / "values.csv")


def netlist_words(corners):
    """What the runs simulated, read from the cells file of each ac run."""
    kinds = set()
    for corner in corners:
        try:
            kinds.add(measure.netlist_kind(BUILD / corner / "spec" / "ac" / corner / "cells.spice"))
        except measure.MeasureError as exc:
            raise SystemExit(str(exc)) from None
    if kinds == {"extracted"}:
        return ("`lna_core` extracted from its layout by Magic, with capacitance only; the bench's enable "
                "driver, the kit's sg13g2_buf_1, has no layout, which is why signoff's status words say "
                "'on the schematic'")
    if kinds == {"schematic"}:
        return "the schematic netlists"
    return "a mix of extracted and schematic netlists"


def read_table(path):
    """Status of each row by its 'about' text, from signoff's spec/table.md."""
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    return statuses


def read_values(path):
    if not path.exists():
        return {}
    with open(path, newline="") as handle:
        return {row["row"]: row for row in csv.DictReader(handle)}


# table

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def conditions(corner):
    return corner["process"], float(corner["vdd"]), float(corner["temp"])


def stated_at(row, crossing, corners):
    """Whether the specification states the row under the crossing's process, supply and temperature."""
    if "corners" not in row:
        return True
    return any(conditions(corners[name]) == conditions(crossing) for name in row["corners"])


def default_reference():
    match = re.search(r"(?m)^\.param iref_ua=(\S+)", (ROOT / "benches" / "fixture.spice").read_text())
    if not match:
        raise SystemExit("benches/fixture.spice sets no default iref_ua")
    return float(match[1])


def passives(corner):
    kinds = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{part} {corner.get(part, 'typ')}" for part in ("res", "cap", "hbt"))


def bench_message(stdout, bench, corner):
    match = re.search(rf"(?m)^{bench} {re.escape(corner)}: (.*)$", stdout)
    return match[1] if match else "no figure"


def write(crossings, corners, rows, results, version, state):
    names = [crossing["name"] for crossing in crossings]
    netlist = netlist_words(names)
    failures = []

    lines = [
        "# Crossings",
        "",
        "This file is generated by `make crossings` (`design/crossings.py`). Edit those, not this file.",
        "",
        "The corners of the specification (tt, ss_cold and ff_hot) move process, supply, temperature and "
        "passives together. The crossings below take them apart, and move the reference current by 10 %, "
        "so that a block which works only because its worst cases never meet is found before the corners "
        "count as closed. Each crossing ran the shortest benches once, with no mismatch samples.",
        "",
        f"Run: `{' '.join(command('CROSSING'))}` for each crossing, with {version}, on the project at "
        f"{state}. Every figure is from {netlist}.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives | Reference current (uA) |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        reference = crossing.get("params", {}).get("iref_ua", default_reference())
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:g} | {crossing['temp']:g} "
                     f"| {passives(crossing)} | {reference:g} |")

    lines += [
        "",
        "## Figures",
        "",
        "A figure marked missed fails its row at that crossing. A row that the specification states at one "
        "corner only is judged where a crossing has that corner's process, supply and temperature, and "
        "elsewhere its figure is given in parentheses for reference. Stretch rows are left out.",
        "",
        "| Row | Limit | Unit | Stated at | " + " | ".join(names) + " |",
        "|---|---|---|---|" + "---|" * len(names),
    ]
    for row in rows:
        cells = []
        for crossing in crossings:
            stdout, statuses, values = results[crossing["name"]]
            value = values.get(row["name"])
            status = statuses.get(row.get("about", ""), "")
            bench = row["figure"].split(".")[0]
            if value is None:
                text = f"failed, {status or 'no figure'}"
                failures.append(f"{row['name']} at {crossing['name']}: {status or 'no figure'} "
                                f"(the {bench} bench printed: {bench_message(stdout, bench, crossing['name'])})")
            elif not stated_at(row, crossing, corners):
                text = f"({float(value['value']):.4g})"
            elif status.startswith("met"):
                text = f"{float(value['value']):.4g}"
            else:
                text = f"**{float(value['value']):.4g}, {status.split(' on ')[0]}**"
                failures.append(f"{row['name']} at {crossing['name']}: {float(value['value']):.4g} {row.get('unit', '')}"
                                f" against {limit_text(row)}, {status}")
            cells.append(text)
        stated = ", ".join(row["corners"]) if "corners" in row else "every corner"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {stated} | " + " | ".join(cells) + " |")

    lines += ["", "## Failures", ""]
    if failures:
        lines.append("These rows fail at a crossing:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("No row fails at any crossing.")
    OUTPUT.write_text("\n".join(lines) + "\n")
    return failures


def main():
    config = load(CONFIG)
    limits = load(config["include"])
    corners = {corner["name"]: corner for corner in limits["corner"]}
    crossings = config["corner"]
    rows = [row for row in limits["spec"]
            if row["figure"].split(".")[0] in BENCHES and not row.get("stretch") and not row.get("samples")]

    names = [crossing["name"] for crossing in crossings]
    if "--reuse" in sys.argv[1:]:
        # rewrite the table from the runs already in build/crossings
        version, state = (BUILD / "state.txt").read_text().strip().split("\n")
        outcomes = [collect(name) for name in names]
    else:
        version, state = signoff_version(), design_state()
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "state.txt").write_text(f"{version}\n{state}\n")
        with ThreadPoolExecutor(WORKERS) as pool:
            outcomes = list(pool.map(run, names))
    results = dict(zip(names, outcomes))

    failures = write(crossings, corners, rows, results, version, state)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(failures)} failing rows at the crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
