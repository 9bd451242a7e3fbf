#!/usr/bin/env python3
"""Stability factor and input resistance of the LNA up to 40 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

BAND = (0.1e9, 40e9)


def main(folder):
    trace = measure.read_wrdata(Path(folder) / "stability.dat", "frequency")
    result = measure.measure_sparam(trace, band=BAND)
    s11 = trace.complex("S_1_1")
    impedance = measure.Z0 * (1 + s11) / (1 - s11)
    lowest = int(np.argmin(impedance.real))
    for note in result.notes:
        print(note, file=sys.stderr)
    print(f"mu_min_40 = {result.figures['mu_min']:.6g}")
    print(f"rin_min_ohm = {impedance.real[lowest]:.6g}")
    print(f"rin_min_ghz = {trace.scale[lowest] / 1e9:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
