"""The crossing and wiring runs must simulate the benches that sign-off runs."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_crossing_benches_equal_those_of_signoff():
    signoff = {bench["name"]: bench for bench in load("signoff/lna.toml")["bench"]}
    for bench in load("design/crossings.toml")["bench"]:
        assert bench == signoff[bench["name"]]


def test_crossings_share_cells_options_and_limits_with_signoff():
    signoff, crossings = load("signoff/lna.toml"), load("design/crossings.toml")
    assert crossings["include"] == signoff["include"]
    assert crossings["spice"] == signoff["spice"]
    assert [cell["schematic"] for cell in crossings["cell"]] == [cell["schematic"] for cell in signoff["cell"]]


def test_crossing_names_are_new():
    limits = {corner["name"] for corner in load("signoff/lna.limits.toml")["corner"]}
    names = [corner["name"] for corner in load("design/crossings.toml")["corner"]]
    assert len(set(names)) == len(names)
    assert not limits & set(names)


def test_wiring_runs_share_benches_cells_and_options_with_signoff():
    signoff, wiring = load("signoff/lna.toml"), load("design/wiring.toml")
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    for bench in wiring["bench"]:
        assert bench == benches[bench["name"]]
    assert wiring["include"] == signoff["include"]
    assert wiring["spice"] == signoff["spice"]
    assert [cell["schematic"] for cell in wiring["cell"]] == [cell["schematic"] for cell in signoff["cell"]]
    assert [cell.get("parasitics") for cell in wiring["cell"]] == ["rc"]
