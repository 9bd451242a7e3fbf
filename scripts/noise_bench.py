#!/usr/bin/env python3
"""Run a .noise deck in two passes: KLU's operating point, then .noise on Sparse from it.

ngspice runs .noise only on its Sparse 1.3 solver, which finds no operating
point of the core extracted with its wire resistance by itself. The first
pass finds it with KLU (op, print all); the second runs the deck with every
plain node voltage of the first as a .nodeset. It prints the figures of
measure.py noise on the deck's noise.dat.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LISTING = "noise_op.txt"


class BenchError(Exception):
    """A deck, a run or an operating point that gives no trustworthy figure."""


def split_deck(text):
    """Title, circuit lines and control block (from .control to .endc) of a deck; .end is dropped."""
    lines = text.splitlines()
    words = [line.split()[:1] for line in lines]
    keys = [word[0].lower() if word else "" for word in words]
    if ".control" not in keys or ".endc" not in keys:
        raise BenchError("the deck has no .control ... .endc block")
    start, stop = keys.index(".control"), keys.index(".endc")
    circuit = [line for line, key in zip(lines[1:start], keys[1:start]) if key != ".end"]
    return lines[0], circuit, lines[start:stop + 1]


def resolve_includes(lines, folder):
    """The lines with each .include path made absolute against the deck's folder.

    ngspice looks for a relative .include inside an included file first in its
    working folder, then in the sourcepath (the project's root under signoff),
    then beside the including file. The decks run in the run folder, which holds
    no file of the names that spice/lna_top.spice includes, so those resolve
    beside it.
    """
    resolved = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = (Path(folder) / words[1].strip("'\"")).resolve()
            if not path.is_file():
                raise BenchError(f"{line.strip()}: no such file {path}")
            line = f".include {path}"
        resolved.append(line)
    return resolved


def nodesets(listing):
    """.nodeset lines from an op's `print all` listing: plain node voltages, values as printed.

    Branch currents (NAME#branch) and the devices' internal nodes (n.NAME) are left out.
    """
    lines = []
    for row in listing.splitlines():
        words = row.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0] or words[0].startswith("n."):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"operating point: '{row.strip()}' is no number") from None
        if not math.isfinite(value):
            raise BenchError(f"operating point: '{row.strip()}' is no finite voltage")
        lines.append(f".nodeset v({words[0]})={words[2]}")
    if not lines:
        raise BenchError("operating point: no node voltages in the listing")
    return lines


def simulate(folder, name, lines):
    """Write one deck into the run folder and run it; an error line or an aborted analysis fails."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.strip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if done.returncode or errors:
        raise BenchError(f"{name}: {errors[0] if errors else f'ngspice exit {done.returncode}'}; see {log}")


def run(deck, rs):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    title, circuit, control = split_deck(Path(deck).read_text())
    cells = [f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_buf_1 " not in Path(netlist).read_text().lower():
        cells.append(f".include {STDCELLS}")
    for stale in (LISTING, "noise.dat"):
        (folder / stale).unlink(missing_ok=True)
    circuit = [title, f"* written by scripts/noise_bench.py from {deck}", *cells,
               *resolve_includes(circuit, Path(deck).parent)]

    simulate(folder, "noise_op", circuit + [".control", "op", f"print all > {LISTING}", ".endc"])
    listing = folder / LISTING
    if not listing.is_file():
        raise BenchError(f"noise_op: no operating point listing {listing}")
    simulate(folder, "noise_run", circuit + ["* operating point of noise_op (KLU)", *nodesets(listing.read_text()),
                                             *control])
    if not (folder / "noise.dat").is_file():
        raise BenchError(f"noise_run: no noise.dat in {folder}")
    return measure.main(["noise", str(folder / "noise.dat"), "--rs", str(rs)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--rs", type=float, default=measure.Z0, help="source resistance in ohm")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        parser.error(f"{', '.join(missing)} not set: run through signoff")
    try:
        return run(args.deck, args.rs)
    except (BenchError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
