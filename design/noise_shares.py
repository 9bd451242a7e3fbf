#!/usr/bin/env python3
"""Shares of F - 1 by device at the band edges, from the printed .noise spectra."""

import re
import sys
from collections import defaultdict
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0

# sub-sources that the kit's models list beside each device's total
PARTS = re.compile(r"_(idid|igig|igs|igd|igb|rgate|rwell|rbulk|rs|rd|flicker|thermal|1overf)$|(body|resistance) thermal noise$")


def shares(block):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\S[^=]*?)\s*=\s*([-+0-9.eE]+)\s*$", block)}
    total, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    gain_squared = (total / referred) ** 2
    source = 4 * BOLTZMANN * T0 * RS
    parts = {name.removeprefix("onoise_"): value ** 2 / gain_squared / source
             for name, value in values.items()
             if name.startswith("onoise_") and name != "onoise_spectrum" and not PARTS.search(name)}
    return referred ** 2 / source, parts


# The extracted core names its devices X0, X1 ... and splits RF devices into
# fingers, so its devices are matched to the schematic by model and nets.
ROOT = Path(__file__).resolve().parents[1]
LEAVES = {"lna_cg", "lna_cascode", "lna_feedback", "lna_follower", "lna_bias"}
MODELS = ("sg13_", "rppd", "rsil", "rhigh", "cap_")


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text):
        cells[match[1]] = (match[2].split(), [line.split() for line in match[3].splitlines() if line[:1] and line[0] in "Xx"])
    return cells


def split_device(words):
    at = next(index for index, word in enumerate(words) if index and word.startswith(MODELS))
    return words[1:at], words[at]


def device_key(words):
    nets, model = split_device(words)
    if model.startswith("sg13_"):
        return model, nets[1], tuple(sorted((nets[0], nets[2])))
    return model, tuple(sorted(nets[:2]))


def schematic_names():
    cells = {}
    for path in [ROOT / "spice" / "lna_core.spice", *sorted((ROOT / "build" / "xschem").glob("*.spice"))]:
        cells.update(subcircuits(path.read_text()))
    ports, instances = cells["lna_core"]
    names = {}
    for words in instances:
        leaf = words[-1]
        if leaf not in LEAVES:
            continue
        leaf_ports, devices = cells[leaf]
        outer = dict(zip(leaf_ports, words[1:1 + len(leaf_ports)]))
        for device in devices:
            nets, model = split_device(device)
            flat = [device[0], *(outer.get(net, f"{words[0]}_{net}") for net in nets), model]
            names[device_key(flat)] = f"{words[0]}.{device[0]}"
    return names


def extracted_names(folder):
    cells = Path(folder) / "cells.spice"
    extracted = subcircuits(cells.read_text()) if cells.exists() else {}
    if "lna_core" not in extracted:
        return {}
    known = schematic_names()
    _, devices = extracted["lna_core"]
    names = {}
    for device in devices:
        try:
            names[device[0].lower()] = known.get(device_key(device), device[0])
        except StopIteration:
            continue
    return names


def grouped(parts, names):
    groups = defaultdict(float)
    for name, share in parts.items():
        match = re.match(r"[a-z]\.xdut\.xcore\.(x\d+)\.", name)
        groups[names.get(match[1], name) if match else name] += share
    return groups


def main(folder):
    text = (Path(folder) / "run.log").read_text()
    blocks = re.split(r"(?m)^band edge ", text)[1:]
    if len(blocks) != 2:
        sys.exit("noise_shares.py: run.log lacks the two band-edge blocks")
    names = extracted_names(folder)
    for block in blocks:
        edge = block.split()[0]
        excess, parts = shares(block)
        parts = grouped(parts, names)
        print(f"{edge} GHz: F - 1 = {excess:.3f}", file=sys.stderr)
        for name, share in sorted(parts.items(), key=lambda item: -item[1])[:12]:
            print(f"  {share:6.3f}  {name}", file=sys.stderr)
        print(f"f_minus_1_{edge.replace('.', 'p')}ghz = {excess:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
