#!/usr/bin/env python3
"""Run a deck in two passes: an operating point with the wires shorted, then the deck from it.

With its wire resistance extracted, the core's netlist holds wire resistors
from 2 mohm to 1e15 ohm (the vss and vdd planes' meshes). ngspice's Newton
steps on it end in NaN at ss_cold on some extractions of the same drawing,
with either solver and every stepping. The first pass finds the operating
point of the same netlist with every wire resistor shorted (each port tied to
its net by 1 mohm), which converges as the capacitance-only netlist does. The
second runs the deck on the netlist as extracted, with every plain node
voltage of the first as a .nodeset: a node of a shorted net takes its net's
voltage. It then prints the figures of measure.py on the deck's data files.

.noise runs only on Sparse 1.3, and the noise deck switches to it after its op;
with the nodesets Sparse converges there too.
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
LISTING = "two_pass_op.txt"
SHORTED = "two_pass_shorted.spice"
TIE = "1m"


class BenchError(Exception):
    """A deck, a netlist, a run or an operating point that gives no trustworthy figure."""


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


def header_params(header):
    """The .param lines of signoff's header, to follow the deck's own.

    signoff writes the corner's parameters (vdd, iref_ua, and any --at) both
    before and after a deck's lines, so that they win over the defaults that
    benches/fixture.spice sets; a deck written here does the same.
    """
    return [line for line in Path(header).read_text().splitlines() if line.split()[:1] in ([".param"], [".PARAM"])]


def circuit_lines(deck, circuit, header, netlist, text, origin):
    """A written deck's circuit: signoff's header and netlist, the standard cells unless the
    netlist's text holds them, the deck's own lines, then the corner's parameters again."""
    stdcells = [] if ".subckt sg13g2_buf_1 " in text.lower() else [f".include {STDCELLS}"]
    return [f".include {header}", f".include {netlist}", *stdcells, f"* written by {origin} from {deck}",
            *resolve_includes(circuit, Path(deck).parent),
            "* the corner's parameters again, after the deck's defaults", *header_params(header)]


def signoff_environment(parser):
    """The run folder, header and netlist that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        parser.error(f"{', '.join(missing)} not set: run through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])


def joined(text):
    """The netlist's lines with each '+' continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance_nodes(words):
    """Split an X line's words after its name into nodes, subcircuit and parameters."""
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if first < 2:
        raise BenchError(f"'{' '.join(words)}': an instance with no node")
    return words[:first - 1], words[first - 1], words[first:]


def short_wires(text):
    """The netlist with every resistor inside a subcircuit shorted, and the nodes merged into each net.

    An extracted netlist holds the kit's resistors as X instances, so its R
    elements are wires. Each net (the nodes that wire resistors join) takes one
    node of its own as its name, the first in sorted order that is no port; a
    port on the net is tied to it by 1 mohm, so that the net's voltage appears
    in the listing under the subcircuit's path. Capacitors within one net are
    dropped. Returns the text and, for each subcircuit, {net node: [node, ...]}
    of the nodes that take that net node's voltage.
    """
    out, nets = [], {}
    ports, parent, body = None, {}, []

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in joined(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if ports is not None:
                raise BenchError(f"'{line.strip()}': a .subckt inside a .subckt")
            if len(words) < 2:
                raise BenchError(f"'{line.strip()}': a .subckt with no name")
            name, ports, parent, body = words[1].lower(), {word.lower() for word in words[2:] if "=" not in word}, {}, []
            out.append(line)
            continue
        if ports is None:
            out.append(line)
            continue
        if key == ".ends":
            out += _merged(name, ports, parent, find, body, nets)
            out.append(line)
            ports = None
            continue
        if key.startswith("r"):
            if len(words) < 4:
                raise BenchError(f"'{line.strip()}': a resistor with no value")
            a, b = find(words[1].lower()), find(words[2].lower())
            parent.setdefault(a, a)
            parent.setdefault(b, b)
            if a != b:
                parent[max(a, b)] = min(a, b)
            continue
        body.append(line)
    if ports is not None:
        raise BenchError("a .subckt with no .ends")
    return "\n".join(out) + "\n", nets


def _merged(name, ports, parent, find, body, nets):
    """The body of one subcircuit with its wire nets merged; fills nets[name]."""
    members = {}
    for node in parent:
        members.setdefault(find(node), []).append(node)
    rename, ties, nets[name] = {}, [], {}
    for group in members.values():
        inner = sorted(node for node in group if node not in ports)
        if not inner:
            raise BenchError(f"{name}: wire resistors join only ports ({', '.join(sorted(group))})")
        net = inner[0]
        nets[name][net] = inner
        for node in group:
            rename[node] = net
        ties += [f"rtie{len(ties)} {node} {net} {TIE}" for node in sorted(group) if node in ports]
    lines = []
    for line in body:
        words = line.split()
        key = words[0].lower() if words else ""
        if not key or key.startswith(("*", ".")):
            lines.append(line)
        elif key.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"'{line.strip()}': a capacitor with no value")
            a, b = (rename.get(word.lower(), word.lower()) for word in words[1:3])
            if a != b:
                lines.append(" ".join([words[0], a, b, *words[3:]]))
        elif key.startswith("x"):
            nodes, cell, params = _instance_nodes(words[1:])
            lines.append(" ".join([words[0], *(rename.get(node.lower(), node.lower()) for node in nodes), cell, *params]))
        else:
            raise BenchError(f"'{line.strip()}': no element of an extracted netlist (R, C or X)")
    return lines + ties


def voltages(listing):
    """{node: value as printed} of an op's `print all` listing: plain node voltages only.

    Branch currents (NAME#branch) and the devices' internal nodes (n.NAME) are left out.
    """
    found = {}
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
        found[words[0]] = words[2]
    if not found:
        raise BenchError("operating point: no node voltages in the listing")
    return found


def nodesets(listing, nets=None):
    """.nodeset lines from an op's listing; each shorted net's voltage is given to every node of the net.

    nets is {subcircuit: {net node: [node, ...]}} from short_wires. A net
    node in the listing at PATH.net gives its value to PATH.node of each of
    its nodes.
    """
    found = voltages(listing)
    spread = {}
    for groups in (nets or {}).values():
        for net, nodes in groups.items():
            if net in spread and spread[net] != nodes:
                raise BenchError(f"net node {net} names different nets in two subcircuits")
            spread[net] = nodes
    lines = []
    for name, value in found.items():
        path, _, node = name.rpartition(".")
        nodes = spread.get(node, [node]) if path else [node]
        lines += [f".nodeset v({path + '.' if path else ''}{each})={value}" for each in nodes]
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


def run(folder, header, netlist, deck, kind, files, rs=None):
    title, circuit, control = split_deck(Path(deck).read_text())
    text = netlist.read_text()
    shorted, nets = short_wires(text)
    (folder / SHORTED).write_text(f"* written by scripts/two_pass.py: {netlist} with its wire resistors shorted\n"
                                  + shorted)
    data = [folder / name for name in files]
    for stale in (folder / LISTING, *data):
        stale.unlink(missing_ok=True)
    origin = "scripts/two_pass.py"

    simulate(folder, "two_pass_op", [title, *circuit_lines(deck, circuit, header, folder / SHORTED, text, origin),
                                     ".control", "op", f"print all > {LISTING}", ".endc"])
    listing = folder / LISTING
    if not listing.is_file():
        raise BenchError(f"two_pass_op: no operating point listing {listing}")
    simulate(folder, "two_pass_run", [title, *circuit_lines(deck, circuit, header, netlist, text, origin),
                                      "* operating point of two_pass_op (wires shorted)",
                                      *nodesets(listing.read_text(), nets), *control])
    missing = [str(path) for path in data if not path.is_file()]
    if missing:
        raise BenchError(f"two_pass_run: no {', '.join(missing)}")
    return measure.main([kind, *map(str, data), *(["--rs", str(rs)] if rs is not None else [])])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("kind", choices=["ac", "noise", "sparam"], help="measure.py's measurement of the data")
    parser.add_argument("files", nargs="+", metavar="file", help="the deck's data files, in the run folder")
    parser.add_argument("--rs", type=float, help="source resistance in ohm (noise)")
    args = parser.parse_args(argv)
    if args.rs is not None and args.kind != "noise":
        parser.error("--rs is for the noise measurement")
    folder, header, netlist = signoff_environment(parser)
    try:
        return run(folder, header, netlist, args.deck, args.kind, args.files, args.rs)
    except (BenchError, OSError) as error:
        print(f"two-pass bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
