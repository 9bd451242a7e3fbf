#!/usr/bin/env python3
"""Input match of the LNA with and without its feedback device M3."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402


def reflection(trace):
    return 2 * trace.complex("v(rfin)") / trace.complex("v(src)") - 1


def main(folder, plot=None):
    folder = Path(folder)
    runs = {}
    for state in ("on", "off"):
        trace = measure.read_wrdata(folder / f"feedback_{state}.dat", "frequency")
        result = measure.measure_ac(trace)
        runs[state] = (trace, reflection(trace))
        print(f"s11_{state}_db = {result.figures['s11_db']:.6g}")
        print(f"gain_{state}_db = {result.figures['gain_db']:.6g}")

    # S11 at the low band edge, input resistance at mid-band
    for state, (trace, gamma) in runs.items():
        middle = int(np.argmin(np.abs(trace.scale - 4.5e9)))
        impedance = measure.Z0 * (1 + gamma[middle]) / (1 - gamma[middle])
        print(f"s11_3g1_{state}_db = {20 * np.log10(abs(gamma[0])):.6g}")
        print(f"rin_{state}_ohm = {impedance.real:.6g}")

    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
        for state, label in (("on", "with M3"), ("off", "without M3")):
            trace, gamma = runs[state]
            axis.plot(trace.scale / 1e9, 20 * np.log10(np.abs(gamma)), label=label)
        axis.axhline(-7, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("S11 (dB)")
        axis.set_title("Input match, schematic, tt")
        axis.grid(True, linewidth=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(plot)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
