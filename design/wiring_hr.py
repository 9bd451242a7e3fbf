#!/usr/bin/env python3
"""ac and noise at ff_hot on lna_core extracted with Magic's high-resistance style, beside the typical style."""

import argparse
import json
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import wiring_table  # noqa: E402
from wiring_table import CELL, WiringError, joined_lines, net_of, parse_device, spice_number  # noqa: E402

CONFIG = "design/wiring_hr.toml"
STYLES = {"typical": "ngspice()", "hrhc": "ngspice(hrhc)"}
CORNER = "ff_hot"
BENCHES = ("ac", "noise")

# Each capacitance between two nets is split into this many capacitors, spread over
# the pieces of both nets.
SLICES = 16


def read_magic(text):
    """Ports, devices, resistors and capacitors of the one .subckt that Magic wrote."""
    ports, devices, resistors, capacitors = None, [], [], []
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword[0] == "x":
            devices.append(parse_device(words))
        elif keyword[0] == "r" and len(words) >= 4:
            resistors.append((words[1], words[2], spice_number(words[3])))
        elif keyword[0] == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
    if ports is None or not devices:
        raise WiringError("Magic wrote no .subckt with devices")
    return ports, devices, resistors, capacitors


def base_of(node):
    """Magic's net of a piece: a_10_20.t3 is a piece of a_10_20."""
    return re.sub(r"\.[tn]\d+$", "", node)


def signoff_names(text):
    """Net names of signoff's rc netlist by Magic's base names, and the gate nets of its RF devices."""
    netlist = wiring_table.read_netlist(text)
    names = {}
    for node in {node for device in netlist.devices for node in device.nodes} | \
            {node for a, b, _ in netlist.resistors for node in (a, b)}:
        if "__" in node:
            net, piece = node.split("__", 1)
            base = re.sub(r"[tn]\d+$", "", piece)
            if not base.startswith("label"):
                if names.setdefault(base, net) != net:
                    raise WiringError(f"{base} lies on {names[base]} and {net}")
    radio = {net_of(device.nodes[1]) for device in netlist.devices if device.params.get("rfmode") == "1"}
    fingers = sum(device.params.get("rfmode") == "1" for device in netlist.devices)
    return names, radio, fingers


def spread(weights, slices=SLICES):
    """Nodes that stand for a net's capacitance, one for each slice, drawn by cumulative weight."""
    nodes = sorted(weights)
    total = sum(weights.values())
    if total <= 0:
        return [nodes[index * len(nodes) // slices] for index in range(slices)]
    picked, cumulative, index = [], 0.0, 0
    for slice_number in range(slices):
        target = (slice_number + 0.5) / slices * total
        while cumulative + weights[nodes[index]] < target and index < len(nodes) - 1:
            cumulative += weights[nodes[index]]
            index += 1
        picked.append(nodes[index])
    return picked


def assemble(resistance_text, capacitance_text, substrate, names, radio, cell=CELL):
    """A netlist of the cell with Magic's wire resistors and the capacitance-only extraction's capacitors."""
    ports, devices, resistors, piece_caps = read_magic(resistance_text)
    _, _, _, capacitors = read_magic(capacitance_text)
    ports = set(ports)

    def net(base):
        base = base.rstrip("#")
        if base in ports:
            return base
        # metal on no device keeps Magic's name; the RF finger count checks the rest
        return names.get(base, base)

    def rename(node):
        base = base_of(node)
        if node == base:
            return net(base)
        return f"{net(base)}__{base.rstrip('#')}{node[len(base) + 1:]}"

    # pieces and their share of each net's capacitance
    weights = defaultdict(dict)
    for a, b, _ in resistors:
        for node in (a, b):
            weights[net(base_of(node))].setdefault(rename(node), 0.0)
    for device in devices:
        for node in device.nodes:
            weights[net(base_of(node))].setdefault(rename(node), 0.0)
    for a, b, farads in piece_caps:
        if base_of(b) == substrate and base_of(a) != a:
            weights[net(base_of(a))][rename(a)] = weights[net(base_of(a))].get(rename(a), 0.0) + farads

    def slices(node):
        own = net(base_of(node))
        if own == net(substrate) or own not in weights:
            return [own] * SLICES
        return spread(weights[own])

    lines = [f"* {cell}, extracted by Magic in one style, assembled by design/wiring_hr.py",
             f".subckt {cell} {' '.join(sorted(ports))}"]
    wired = {rename(node) for a, b, _ in resistors for node in (a, b)}
    for device in devices:
        for node in device.nodes:
            if base_of(node) != node and rename(node) not in wired:
                raise WiringError(f"{device.name}: terminal {node} is a piece on no wire resistor")
    rf_fingers = 0
    for number, device in enumerate(devices):
        nodes = [rename(node) for node in device.nodes]
        extra = ""
        if device.model.startswith("sg13_lv_"):
            extra = " pre_layout=0"
            if net_of(nodes[1]) in radio:
                extra += " rfmode=1"
                rf_fingers += 1
        elif device.model == "rppd" and set(nodes[:2]) <= wired:
            # the wires hold the contacts, so the model leaves them out
            extra = " postsim=1"
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"X{number} {' '.join(nodes)} {device.model} {params}{extra}")
    for number, (a, b, ohms) in enumerate(resistors):
        if rename(a) != rename(b):
            lines.append(f"Rw{number} {rename(a)} {rename(b)} {max(ohms, wiring_table.SHORT_OHMS):.6g}")

    shares = defaultdict(float)
    for a, b, farads in capacitors:
        if net(base_of(a)) == net(base_of(b)) or farads <= 0:
            continue
        for one, other in zip(slices(a), slices(b)):
            shares[tuple(sorted((one, other)))] += farads / SLICES
    lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, ((a, b), farads) in enumerate(sorted(shares.items()))]

    # ngspice needs a DC path from metal that touches nothing but capacitors
    touched = wired | {rename(node) for device in devices for node in device.nodes} | ports
    loose = sorted({node for pair in shares for node in pair} - touched - {"0"})
    lines += [f"Rdc{number} {node} 0 1e15" for number, node in enumerate(loose)]
    lines += [f".ends {cell}", ""]
    total = sum(farads for a, b, farads in capacitors if net(base_of(a)) != net(base_of(b)))
    return "\n".join(lines), {"resistors": len(resistors), "devices": len(devices), "rf_fingers": rf_fingers,
                              "capacitance_ff": total * 1e15}


def extract(style, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    env = {"WIRING_GDS": str(ROOT / "build" / "layout" / f"{CELL}.gds"), "WIRING_STYLE": STYLES[style]}
    text = wiring_table.run_magic(folder, ROOT / "design" / "wiring_extract.tcl", env)
    if f'Extraction style is now "{STYLES[style]}"' not in text or "extraction done" not in text:
        raise WiringError(f"Magic did not extract in {STYLES[style]}, see {folder / 'magic.log'}")
    ext = (folder / "lna_core_flat.ext").read_text()
    match = re.search(r'^substrate "([^"]+)"', ext, re.M)
    if not match:
        raise WiringError(f"no substrate in {folder / 'lna_core_flat.ext'}")
    return (folder / "resistance.spice").read_text(), (folder / "capacitance.spice").read_text(), match[1]


def simulate(style, out):
    """signoff's ac and noise benches at ff_hot on the assembled netlist of a style."""
    folder = out / f"run_{style}"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "--samples", "0", "-j", "2",
               "-D", f"style={style}", "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"run_{style}.log").write_text(done.stdout + done.stderr)
    figures = {}
    for bench in BENCHES:
        match = re.search(rf"^{bench} {CORNER}: (.*)$", done.stdout, re.M)
        if not match:
            raise WiringError(f"signoff sim gave no {bench} at {CORNER}, see {out / f'run_{style}.log'}")
        figures |= {key: float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", match[1])}
    cells = (folder / "spec" / "ac" / CORNER / "cells.spice").read_text()
    if "extracted by the project" not in cells:
        raise WiringError(f"the {style} run did not simulate the assembled netlist")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/wiring", help="folder of the make wiring run")
    parser.add_argument("--out", default="build/wiring_hr")
    args = parser.parse_args(argv)
    run, out = ROOT / args.run, ROOT / args.out
    try:
        names, radio, fingers = signoff_names((run / "netlists" / f"{CELL}.spice").read_text())
        base = wiring_table.baseline(run)
        report = {"run": args.run, "corner": CORNER, "make_wiring": base["ac", CORNER] | base["noise", CORNER]}
        for style in STYLES:
            started = time.monotonic()
            resistance, capacitance, substrate = extract(style, out / style)
            text, counts = assemble(resistance, capacitance, substrate, names, radio)
            if counts["rf_fingers"] != fingers:
                raise WiringError(f"{style}: {counts['rf_fingers']} RF fingers, the typical rc netlist has {fingers}")
            (out / style / f"{CELL}.spice").write_text(text)
            extracted = time.monotonic() - started
            netlist = wiring_table.read_netlist(text)
            roles = wiring_table.identify(netlist)
            ohms = {row.key: wiring_table.row_resistance(netlist, roles, row)[0] for row in wiring_table.TABLE}
            started = time.monotonic()
            figures = simulate(style, out)
            report[style] = counts | figures | {"ohm": ohms, "seconds": {"extraction": round(extracted, 1),
                                                                          "simulation": round(time.monotonic() - started, 1)}}
    except (WiringError, OSError) as error:
        print(f"wiring_hr.py: {error}", file=sys.stderr)
        return 1

    (out / "wiring_hr.json").write_text(json.dumps(report, indent=1) + "\n")
    rows = [("make wiring (signoff's rc netlist, typical)", report["make_wiring"]),
            ("this flow, typical style", report["typical"]), ("this flow, hrhc style", report["hrhc"])]
    print(f"At {CORNER}:")
    print("| Netlist | Gain (dB) | S11 (dB) | NF (dB) |")
    print("|---|---|---|---|")
    for label, figures in rows:
        print(f"| {label} | {figures['gain_db']:.2f} | {figures['s11_db']:.2f} | {figures['nf_db']:.2f} |")
    typical, high = report["typical"], report["hrhc"]
    print(f"hrhc against typical: gain {high['gain_db'] - typical['gain_db']:+.2f} dB, "
          f"NF {high['nf_db'] - typical['nf_db']:+.2f} dB")
    print("| Row | Resistance, typical (ohm) | Resistance, hrhc (ohm) |")
    print("|---|---|---|")
    for row in wiring_table.TABLE:
        print(f"| {row.label} | {typical['ohm'][row.key]:.3f} | {high['ohm'][row.key]:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
