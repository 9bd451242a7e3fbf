#!/usr/bin/env python3
"""Run the two-tone deck once for each input level, the runs side by side, then measure the intercept.

Each level runs in a folder of its own under the run folder (pin_-45 and so
on), with `.param pin_dbm=LEVEL` after the deck's own, in an ngspice of its
own on one thread. One amplifier a run keeps each run's matrix a third of
the size of three amplifiers in one transient, and the three runs end
together. It prints the figures of measure.py iip3 on the runs' data files.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from two_pass import BenchError, circuit_lines, signoff_environment, simulate, split_deck  # noqa: E402

DATA = "iip3.dat"


def level_folder(folder, pin):
    return Path(folder) / f"pin_{pin:g}"


def level_deck(title, circuit, control, pin, deck):
    """The deck's lines for one level: its own .param pin_dbm after the deck's."""
    places = [index for index, line in enumerate(circuit) if line.replace(" ", "").lower().startswith(".parampin_dbm=")]
    if not places:
        raise BenchError(f"{deck}: no .param pin_dbm=... line to set the level")
    at = places[-1]
    return [title, f"* at {pin:g} dBm a tone",
            *circuit[:at + 1], f".param pin_dbm={pin:g}", *circuit[at + 1:], *control]


def run(folder, header, netlist, deck, pins, f1, f2):
    title, circuit, control = split_deck(Path(deck).read_text())
    circuit = circuit_lines(deck, circuit, header, netlist, netlist.read_text(), "scripts/two_tone.py")
    jobs = []
    for pin in pins:
        place = level_folder(folder, pin)
        place.mkdir(exist_ok=True)
        (place / DATA).unlink(missing_ok=True)
        jobs.append((place, level_deck(title, circuit, control, pin, deck)))
    with ThreadPoolExecutor(len(jobs)) as pool:
        done = [pool.submit(simulate, place, "iip3", lines) for place, lines in jobs]
        for each in done:
            each.result()
    data = [place / DATA for place, _ in jobs]
    missing = [str(path) for path in data if not path.is_file()]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    return measure.main(["iip3", *map(str, data), "--pin", *(f"{pin:g}" for pin in pins),
                         "--f1", f"{f1:g}", "--f2", f"{f2:g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--pin", type=float, nargs="+", required=True, help="available power of each tone, dBm")
    parser.add_argument("--f1", type=float, default=5.15e9)
    parser.add_argument("--f2", type=float, default=5.25e9)
    args = parser.parse_args(argv)
    if len(set(args.pin)) != len(args.pin):
        parser.error(f"input levels repeat: {args.pin}")
    folder, header, netlist = signoff_environment(parser)
    try:
        return run(folder, header, netlist, args.deck, args.pin, args.f1, args.f2)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"two-tone bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
