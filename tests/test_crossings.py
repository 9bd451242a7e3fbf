"""The crossing and wiring runs must simulate the benches that sign-off runs, on the netlists they name."""

import csv
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# configurations

def test_crossing_benches_equal_those_of_signoff():
    signoff = {bench["name"]: bench for bench in load("signoff/lna.toml")["bench"]}
    for bench in load("design/crossings.toml")["bench"]:
        assert bench == signoff[bench["name"]]


def test_crossings_share_cells_options_and_limits_with_signoff():
    signoff, crossings_config = load("signoff/lna.toml"), load("design/crossings.toml")
    assert crossings_config["include"] == signoff["include"]
    assert crossings_config["spice"] == signoff["spice"]
    assert [cell["schematic"] for cell in crossings_config["cell"]] == [cell["schematic"] for cell in signoff["cell"]]
    assert [cell.get("parasitics", "c") for cell in crossings_config["cell"]] == ["c"]


def test_crossing_names_are_new():
    limits = {corner["name"] for corner in load("signoff/lna.limits.toml")["corner"]}
    names = [corner["name"] for corner in load("design/crossings.toml")["corner"]]
    assert len(set(names)) == len(names)
    assert not limits & set(names)


def test_rc_crossings_take_everything_but_parasitics_from_the_c_configuration():
    assert load("design/crossings_rc.toml") == {"include": "design/crossings.toml",
                                                "library": {"parasitics": "rc"}}


def test_each_bench_runs_once_on_the_netlist_of_its_signoff():
    configs = {netlist: config for netlist, (config, _) in crossings.RUNS.items()}
    assert configs == {"rc": "design/crossings_rc.toml", "c": "design/crossings.toml"}
    listed = [bench["name"] for bench in load("design/crossings.toml")["bench"]]
    assert sorted(crossings.BENCHES) == sorted(listed)
    assert sum(len(benches) for _, benches in crossings.RUNS.values()) == len(listed)

    core = {bench["name"]: bench for bench in load("signoff/lna_core.toml")["bench"]}
    mine = {bench["name"]: bench for bench in load("design/crossings.toml")["bench"]}
    for bench in crossings.RUNS["rc"][1]:
        assert mine[bench] == core[bench]
    assert not set(crossings.RUNS["c"][1]) & set(core)


def test_wiring_runs_share_benches_cells_and_options_with_signoff():
    signoff, wiring = load("signoff/lna.toml"), load("signoff/lna_core.toml")
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    for bench in wiring["bench"]:
        assert bench == benches[bench["name"]]
    assert wiring["spice"] == signoff["spice"]
    assert [cell["schematic"] for cell in wiring["cell"]] == [cell["schematic"] for cell in signoff["cell"]]
    assert [cell.get("parasitics") for cell in wiring["cell"]] == ["rc"]


# netlist of a bench run

@pytest.mark.parametrize("name, netlist", [
    ("cells_rc.spice", "rc"),
    ("cells_c.spice", "c"),
])
def test_netlist_of_a_bench_run(name, netlist):
    assert crossings.netlist_of(CASES / name) == netlist


@pytest.mark.parametrize("name, reason", [
    ("missing.spice", "no such file"),
    ("cells_schematic.spice", "schematic netlist, not an extracted one"),
    ("cells_open.spice", "has no .ends"),
])
def test_netlist_of_refuses(name, reason):
    with pytest.raises(SystemExit, match=reason):
        crossings.netlist_of(CASES / name)


# runs

GAIN = "Voltage gain, least over the band"
WAKE = "Wake time"
LIMITS = {
    "corners": {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}},
    "rows": [
        {"name": "gain", "figure": "ac.gain_db", "min": 11, "unit": "dB", "about": GAIN},
        {"name": "wake", "figure": "wake.t_ready_ns", "max": 60, "unit": "ns", "about": WAKE},
    ],
}
CROSSINGS = [
    {"name": "ss_hot_low", "process": "ss", "vdd": 1.08, "temp": 85},
    {"name": "ff_cold_bcs", "process": "ff", "vdd": 1.32, "temp": -40},
]


def fake_run(build, netlist, corner, figures, cells="cells_rc.spice", exit_code=1):
    """A signoff sim folder as collect reads it: log, spec/table.md, spec/values.csv and each bench's cells."""
    folder = build / netlist / corner
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (build / netlist / f"{corner}.log").write_text(f"ac {corner}: gain_db = 1\nexit {exit_code}\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for name, about, value, status in figures:
            writer.writerow([name, corner, value, "", "schematic"])
            table.append(f"| {about} | x | {value} | | {corner} | {value} | {value} | {status} |")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    for bench in crossings.RUNS[netlist][1]:
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "cells.spice").write_text((CASES / cells).read_text())


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path / "crossings.md")
    return tmp_path / "build"


def test_collect_reads_a_run(build):
    fake_run(build, "rc", "ss_hot_low", [("gain", GAIN, 10.5, "missed on the schematic")])
    _, statuses, values = crossings.collect("rc", "ss_hot_low")
    assert statuses == {GAIN: "missed on the schematic"}
    assert float(values["gain"]["value"]) == 10.5


def test_collect_refuses_a_run_on_the_other_netlist(build):
    fake_run(build, "rc", "ss_hot_low", [("gain", GAIN, 12.0, "met on the schematic")], cells="cells_c.spice")
    with pytest.raises(SystemExit, match="simulated the c netlist, where the rc netlist"):
        crossings.collect("rc", "ss_hot_low")
    fake_run(build, "c", "ss_hot_low", [("wake", WAKE, 20.0, "met on the schematic")], cells="cells_rc.spice")
    with pytest.raises(SystemExit, match="simulated the rc netlist, where the c netlist"):
        crossings.collect("c", "ss_hot_low")


def test_collect_refuses_a_failed_or_missing_run(build):
    with pytest.raises(SystemExit, match="has not been run on the rc netlist"):
        crossings.collect("rc", "ss_hot_low")
    fake_run(build, "rc", "ss_hot_low", [("gain", GAIN, 12.0, "met on the schematic")], exit_code=2)
    with pytest.raises(SystemExit, match="signoff sim failed at ss_hot_low on the rc netlist"):
        crossings.collect("rc", "ss_hot_low")


def test_collect_refuses_a_run_without_its_cells(build):
    fake_run(build, "c", "ff_cold_bcs", [("wake", WAKE, 20.0, "met on the schematic")], cells="cells_c.spice")
    (build / "c" / "ff_cold_bcs" / "spec" / "pd" / "ff_cold_bcs" / "cells.spice").unlink()
    with pytest.raises(SystemExit, match="no such file"):
        crossings.collect("c", "ff_cold_bcs")


def write_table(build, gain, wake):
    for corner, value, status in gain:
        fake_run(build, "rc", corner, [("gain", GAIN, value, status)] if value is not None else [])
    for corner, value, status in wake:
        fake_run(build, "c", corner, [("wake", WAKE, value, status)] if value is not None else [],
                 cells="cells_c.spice")
    results = {(netlist, crossing["name"]): crossings.collect(netlist, crossing["name"])
               for netlist in crossings.RUNS for crossing in CROSSINGS}
    misses, gaps = crossings.write(CROSSINGS, LIMITS["corners"], LIMITS["rows"], results, "signoff 0", "commit 0")
    return misses, gaps, crossings.OUTPUT.read_text()


def test_write_takes_each_row_from_its_own_netlist(build):
    misses, gaps, text = write_table(
        build,
        gain=[("ss_hot_low", 10.5, "missed on the schematic"), ("ff_cold_bcs", 14.25, "met on the schematic")],
        wake=[("ss_hot_low", 25.75, "met on the schematic"), ("ff_cold_bcs", 17.5, "met on the schematic")])
    assert "| gain | at least 11 | dB | every corner | rc | **10.5, missed** | 14.25 |" in text
    assert "| wake | at most 60 | ns | every corner | c | 25.75 | 17.5 |" in text
    assert "design/crossings_rc.toml ac noise sparam --corner CROSSING" in text
    assert "design/crossings.toml wake pd power --corner CROSSING" in text
    assert gaps == []
    assert len(misses) == 1 and misses[0].startswith("gain at ss_hot_low: 10.5 dB against at least 11 on the rc")


def test_write_marks_a_miss_at_either_crossing(build):
    misses, _, text = write_table(
        build,
        gain=[("ss_hot_low", 14.25, "met on the schematic"), ("ff_cold_bcs", 10.5, "missed on the schematic")],
        wake=[("ss_hot_low", 61.5, "missed on the schematic"), ("ff_cold_bcs", 17.5, "met on the schematic")])
    assert "| rc | 14.25 | **10.5, missed** |" in text
    assert "| c | **61.5, missed** | 17.5 |" in text
    assert [miss.split(":")[0] for miss in misses] == ["gain at ff_cold_bcs", "wake at ss_hot_low"]


def test_write_reports_a_row_without_a_figure(build):
    misses, gaps, text = write_table(
        build,
        gain=[("ss_hot_low", 12.5, "met on the schematic"), ("ff_cold_bcs", 14.25, "met on the schematic")],
        wake=[("ss_hot_low", None, ""), ("ff_cold_bcs", 17.5, "met on the schematic")])
    assert misses == []
    assert len(gaps) == 1 and gaps[0].startswith("wake at ss_hot_low: no figure on the c netlist")
    assert "| c | failed, no figure | 17.5 |" in text
    assert "No row fails" not in text
