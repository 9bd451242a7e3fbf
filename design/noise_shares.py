#!/usr/bin/env python3
"""Shares of F - 1 by device at the band edges, from the printed .noise spectra."""

import re
import sys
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


def main(folder):
    text = (Path(folder) / "run.log").read_text()
    blocks = re.split(r"(?m)^band edge ", text)[1:]
    if len(blocks) != 2:
        sys.exit("noise_shares.py: run.log lacks the two band-edge blocks")
    for block in blocks:
        edge = block.split()[0]
        excess, parts = shares(block)
        print(f"{edge} GHz: F - 1 = {excess:.3f}", file=sys.stderr)
        for name, share in sorted(parts.items(), key=lambda item: -item[1])[:12]:
            print(f"  {share:6.3f}  {name}", file=sys.stderr)
        print(f"f_minus_1_{edge.replace('.', 'p')}ghz = {excess:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
