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

# Small-signal benches on the core with its wire resistance, as lna_core is
# signed off. The transients stay on the capacitance-only netlist of
# signoff/lna.toml, because one wake run on the rc netlist took 29 minutes at
# tt.
RUNS = {
    "rc": ("design/crossings_rc.toml", ("ac", "noise", "sparam")),
    "c": ("design/crossings.toml", ("wake", "pd", "power")),
}
NETLIST_WORDS = {
    "rc": "wire resistance and capacitance",
    "c": "capacitance only",
}
BENCHES = {bench: netlist for netlist, (_, benches) in RUNS.items() for bench in benches}
CONFIG = RUNS["c"][0]
RUN_FOLDER = Path("build") / "crossings"
BUILD = ROOT / RUN_FOLDER
OUTPUT = ROOT / "doc" / "crossings.md"

# four signoff runs at once, one ngspice run each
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


# two signoff runs a crossing, one for each netlist

def folder(netlist, corner):
    return BUILD / netlist / corner


def command(netlist, corner):
    config, benches = RUNS[netlist]
    return ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(RUN_FOLDER / netlist / corner)]


def run(job):
    netlist, corner = job
    print(f"crossing {corner}, {netlist}: running", flush=True)
    done = subprocess.run(command(netlist, corner), cwd=ROOT, capture_output=True, text=True)
    (BUILD / netlist).mkdir(parents=True, exist_ok=True)
    (BUILD / netlist / f"{corner}.log").write_text(done.stdout + done.stderr + f"exit {done.returncode}\n")
    print(f"crossing {corner}, {netlist}: done", flush=True)
    return collect(netlist, corner)


def collect(netlist, corner):
    """The results of one run from its folder in build/crossings."""
    log = BUILD / netlist / f"{corner}.log"
    table = folder(netlist, corner) / "spec" / "table.md"
    if not log.exists():
        raise SystemExit(f"crossing {corner} has not been run on the {netlist} netlist: no {log}")
    stdout = log.read_text()
    # signoff exits 1 when a row is missed, which is a result here
    match = re.search(r"(?m)^exit (\d+)$", stdout)
    if not match or int(match[1]) not in (0, 1) or not table.exists():
        raise SystemExit(f"signoff sim failed at {corner} on the {netlist} netlist, see {log}")
    for bench in RUNS[netlist][1]:
        cells = folder(netlist, corner) / "spec" / bench / corner / "cells.spice"
        simulated = netlist_of(cells)
        if simulated != netlist:
            raise SystemExit(f"{cells}: the {bench} bench simulated the {simulated} netlist, "
                             f"where the {netlist} netlist was asked for")
    return stdout, read_table(table), read_values(folder(netlist, corner) / "spec" / "values.csv")


def netlist_of(path):
    """rc or c: how lna_core was extracted for one bench run, from its cells.spice."""
    try:
        kind = measure.netlist_kind(path)
    except measure.MeasureError as exc:
        raise SystemExit(str(exc)) from None
    if kind != "extracted":
        raise SystemExit(f"{path}: lna_core is the {kind} netlist, not an extracted one")

    # Magic names its wire resistors Rw, and gives a capacitance-only netlist none
    inside, closed, wires = False, False, 0
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif inside and words[0] == ".ends":
            closed = True
            break
        elif inside and words[0].startswith("rw"):
            wires += 1
    if not closed:
        raise SystemExit(f"{path}: .subckt lna_core has no .ends")
    return "rc" if wires else "c"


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


def figure_text(value):
    return f"{float(value['value']):.4g}"


def write(crossings, corners, rows, results, version, state):
    """doc/crossings.md from the runs, keyed by netlist and crossing; returns the misses and the gaps."""
    names = [crossing["name"] for crossing in crossings]
    misses, gaps = [], []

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
        "Every figure is from `lna_core` as Magic extracts it from its layout, in one of two ways. The "
        "small-signal benches (ac, noise and sparam) simulate the rc netlist, with the wire resistance as "
        "well as the capacitance, which is how `signoff/lna_core.toml` signs off the core. The transient "
        "benches (wake, pd and power) simulate the capacitance-only netlist of `signoff/lna.toml`, because "
        "one wake run on the rc netlist took 29 minutes at tt. The two configurations share their "
        "crossings, since `design/crossings_rc.toml` includes `design/crossings.toml` and only sets "
        "`parasitics = \"rc\"`. The netlist of every bench run is read back from the cells that signoff "
        "wrote for it. The bench's enable driver, the kit's sg13g2_buf_1, has no layout, which is why "
        "signoff's status words say 'on the schematic'.",
        "",
        f"Runs, with {version}, on the project at {state}:",
        "",
    ]
    for netlist in RUNS:
        lines.append(f"- {netlist} ({NETLIST_WORDS[netlist]}): `{' '.join(command(netlist, 'CROSSING'))}`")
    lines += [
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
        "elsewhere its figure is given in parentheses for reference. Stretch rows are left out. The netlist "
        "column says which extraction the row's bench simulated.",
        "",
        "| Row | Limit | Unit | Stated at | Netlist | " + " | ".join(names) + " |",
        "|---|---|---|---|---|" + "---|" * len(names),
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        netlist = BENCHES[bench]
        cells = []
        for crossing in crossings:
            stdout, statuses, values = results[netlist, crossing["name"]]
            value = values.get(row["name"])
            status = statuses.get(row.get("about", ""), "")
            where = f"{row['name']} at {crossing['name']}"
            if value is None or not status:
                text = f"failed, {status or 'no figure'}"
                gaps.append(f"{where}: {status or 'no figure'} on the {netlist} netlist "
                            f"(the {bench} bench printed: {bench_message(stdout, bench, crossing['name'])})")
            elif not stated_at(row, crossing, corners):
                text = f"({figure_text(value)})"
            elif status.startswith("met"):
                text = figure_text(value)
            else:
                text = f"**{figure_text(value)}, {status.split(' on ')[0]}**"
                misses.append(f"{where}: {figure_text(value)} {row.get('unit', '')} against {limit_text(row)} "
                              f"on the {netlist} netlist, {status}")
            cells.append(text)
        stated = ", ".join(row["corners"]) if "corners" in row else "every corner"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {stated} | {netlist} | "
                     + " | ".join(cells) + " |")

    lines += ["", "## Failures", ""]
    if misses or gaps:
        lines.append("These rows fail at a crossing:")
        lines.append("")
        lines += [f"- {failure}" for failure in gaps + misses]
    else:
        lines.append("No row fails at any crossing.")
    OUTPUT.write_text("\n".join(lines) + "\n")
    return misses, gaps


def main():
    config = load(CONFIG)
    limits = load(config["include"])
    corners = {corner["name"]: corner for corner in limits["corner"]}
    crossings = config["corner"]
    rows = [row for row in limits["spec"]
            if row["figure"].split(".")[0] in BENCHES and not row.get("stretch") and not row.get("samples")]

    # transients first, since they take longest
    jobs = [(netlist, crossing["name"]) for netlist in ("c", "rc") for crossing in crossings]
    if "--reuse" in sys.argv[1:]:
        # rewrite the table from the runs already in build/crossings
        version, state = (BUILD / "state.txt").read_text().strip().split("\n")
        outcomes = [collect(*job) for job in jobs]
    else:
        version, state = signoff_version(), design_state()
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "state.txt").write_text(f"{version}\n{state}\n")
        with ThreadPoolExecutor(WORKERS) as pool:
            outcomes = list(pool.map(run, jobs))
    results = dict(zip(jobs, outcomes))

    misses, gaps = write(crossings, corners, rows, results, version, state)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(misses)} missed rows at the crossings")
    if gaps:
        print("rows without a figure:", *gaps, sep="\n  ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
