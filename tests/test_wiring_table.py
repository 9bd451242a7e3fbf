import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import wiring_hr  # noqa: E402
import wiring_table as wiring  # noqa: E402
from wiring_table import WiringError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"


def small():
    return wiring.read_netlist((CASES / "small_rc.spice").read_text())


def row(key):
    return next(entry for entry in wiring.TABLE if entry.key == key)


# DC solve on known networks

def test_series():
    resistors = [("p", "a", 1.0), ("a", "b", 2.0), ("b", "t", 3.0)]
    assert wiring.effective_resistance(resistors, {"p"}, {"t"}) == pytest.approx(6.0)


def test_parallel_fingers_are_joined():
    # two fingers 4 ohm from a hub 1 ohm from the pin
    resistors = [("p", "hub", 1.0), ("hub", "f1", 4.0), ("hub", "f2", 4.0)]
    assert wiring.effective_resistance(resistors, {"p"}, {"f1", "f2"}) == pytest.approx(3.0)
    assert wiring.effective_resistance(resistors, {"p"}, {"f1"}) == pytest.approx(5.0)


def test_bridge():
    # unbalanced Wheatstone bridge, 7/5 ohm by the bridge formula
    resistors = [("a", "c", 1.0), ("c", "b", 2.0), ("a", "d", 2.0), ("d", "b", 1.0), ("c", "d", 1.0)]
    assert wiring.effective_resistance(resistors, {"a"}, {"b"}) == pytest.approx(1.4, rel=1e-9)
    assert wiring.effective_resistance(resistors, {"b"}, {"a"}) == pytest.approx(1.4, rel=1e-9)


def test_joined_source_group():
    resistors = [("s1", "m", 2.0), ("s2", "m", 2.0), ("m", "t", 1.0)]
    assert wiring.effective_resistance(resistors, {"s1", "s2"}, {"t"}) == pytest.approx(2.0)


def test_disconnected_sink_fails():
    resistors = [("p", "a", 1.0), ("b", "t", 1.0)]
    with pytest.raises(WiringError, match="not connected"):
        wiring.effective_resistance(resistors, {"p"}, {"t"})


def test_overlapping_or_unknown_groups_fail():
    resistors = [("p", "t", 1.0)]
    with pytest.raises(WiringError):
        wiring.effective_resistance(resistors, {"p"}, {"p", "t"})
    with pytest.raises(WiringError, match="no resistor"):
        wiring.effective_resistance(resistors, {"p"}, {"elsewhere"})


# Parsing and rows on a hand-written rc netlist

def test_parse_small_netlist():
    netlist = small()
    assert netlist.ports[:3] == ["in", "g1", "vb1"]
    assert len(netlist.devices) == 4
    assert len(netlist.resistors) == 11
    assert len(netlist.capacitors) == 5
    continued = netlist.devices[3]
    assert continued.model == "sg13_lv_nmos"
    assert continued.params["l"] == "0.4u"
    assert wiring.net_of("xcg_gate__a_2_2t0") == "xcg_gate"
    assert wiring.net_of("xcg_gate") == "xcg_gate"
    assert wiring.spice_number("0.5f") == pytest.approx(0.5e-15)
    assert wiring.spice_number("2meg") == pytest.approx(2e6)


def test_identify_devices_by_nets():
    roles = wiring.identify(small(), ["M1", "M3", "RG"])
    assert [device.name for device in roles["M1"].devices] == ["X0", "X1"]
    assert roles["M1"].size() == {"w": pytest.approx(6.0), "l": 0.13, "fingers": 2}
    assert roles["M3"].terminals("in") == {"in__a_1_1t2"}
    assert roles["RG"].terminals("g1") == {"g1__a_5_5t0"}
    with pytest.raises(WiringError, match="M2"):
        wiring.identify(small(), ["M2"])


def test_rows_on_small_netlist():
    netlist = small()
    roles = wiring.identify(netlist, ["M1", "M3", "RG"])

    # pin 1 ohm, then M1's two 2 ohm strips joined, or M3's 4 ohm one
    total, parts = wiring.row_resistance(netlist, roles, row("in"))
    assert parts[0]["to"] == {"M1": pytest.approx(2.0), "M3": pytest.approx(5.0)}
    assert parts[0]["worst"] == "M3"
    assert total == pytest.approx(5.0)

    # g1 to RG, then RG through 3 ohm to M1's two 6 ohm gates
    total, parts = wiring.row_resistance(netlist, roles, row("gate1"))
    assert [part["net"] for part in parts] == ["g1", "xcg_gate"]
    assert total == pytest.approx(0.5 + 6.0)


def test_capacitance_sum():
    netlist = small()
    assert wiring.core_capacitance(netlist, {"in"}) == pytest.approx(3.5e-15)
    assert wiring.core_capacitance(netlist, {"x"}) == pytest.approx(4e-15)
    assert wiring.core_capacitance(netlist, {"in", "x"}) == pytest.approx(2.5e-15 + 3e-15)


def test_device_share():
    alone = {("in", "x"): 19e-15, ("in", "vss"): 1e-15, ("vss", "x"): 2e-15}
    assert wiring.device_share(alone, {"in"}) == pytest.approx(20e-15)
    assert wiring.device_share(alone, {"x"}) == pytest.approx(21e-15)
    assert wiring.device_share(alone, {"in", "x"}) == pytest.approx(3e-15)


def test_garbled_netlists_fail():
    with pytest.raises(WiringError, match="joins two nets"):
        wiring.read_netlist((CASES / "garbled_rc.spice").read_text())
    with pytest.raises(WiringError, match="no .subckt"):
        wiring.read_netlist("* nothing here\n")
    text = (CASES / "small_rc.spice").read_text()
    with pytest.raises(WiringError, match="not a number"):
        wiring.read_netlist(text.replace("Rw4 xcg_gate__a_2_2t2 xcg_gate__a_2_2n0 3", "Rw4 xcg_gate__a_2_2t2 xcg_gate__a_2_2n0 three"))
    with pytest.raises(WiringError, match="nodes"):
        wiring.read_netlist(text.replace("X2 xcg_gate__a_2_2t2 g1__a_5_5t0 vss rppd", "X2 xcg_gate__a_2_2t2 vss rppd"))


# Layout device table

def test_layout_nets():
    roles = wiring.identify(small(), ["M1", "M3", "RG"])
    drawn = wiring.read_devices((CASES / "devices.tsv").read_text())
    assert wiring.layout_nets(roles["M1"], drawn["M1"]) == {"gate": "xcg_gate", "in": "in", "x": "x"}
    assert wiring.layout_nets(roles["M3"], drawn["M3"]) == {"g3": "xfeedback_g3", "d3": "xfeedback_d3", "in": "in"}
    assert wiring.layout_nets(roles["RG"], drawn["RG"]) == {"gate": "xcg_gate", "g1": "g1"}


def test_layout_size_mismatch_fails():
    roles = wiring.identify(small(), ["M1"])
    text = (CASES / "devices.tsv").read_text().replace("w 3.0 l 0.13 nf 2", "w 1.5 l 0.13 nf 2")
    with pytest.raises(WiringError, match="M1: drawn"):
        wiring.layout_nets(roles["M1"], wiring.read_devices(text)["M1"])


def test_garbled_device_table_fails():
    with pytest.raises(WiringError, match="columns"):
        wiring.read_devices((CASES / "garbled_devices.tsv").read_text())


# Devices extracted alone

# Node lines in the form of Magic's .ext files, written by hand: the strips' places
# decide which strip is which.
ALONE_M1_NODES = """\
node "a_200_74#" 2 0 200 74 ndif 0 0
node "M1.S1" 2 0 100 74 ndif 0 0
node "M1.D0" 2 0 0 74 ndif 0 0
node "M1.G0" 0 0 50 0 p 0 0
node "M1.G1" 0 0 150 0 p 0 0
"""
ALONE_M3_NODES = """\
timestamp 0
tech ihp-sg13g2
node "M3.S" 3 200 148 74 ndif 0 0 0 0 36720 1344 25120 1336 0 0
node "M3.D" 3 400 0 74 ndif 0 0 0 0 36720 1344 25120 1336 0 0
node "M3.G" 0 250 68 0 p 0 0 0 0 2304 208 0 0 0 0
substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0
"""
ALONE_M3_TURNED_NODES = """\
timestamp 0
tech ihp-sg13g2
node "M3.S" 3 200 0 74 ndif 0 0 0 0 36720 1344 25120 1336 0 0
node "M3.D" 3 400 148 74 ndif 0 0 0 0 36720 1344 25120 1336 0 0
node "M3.G" 0 250 68 0 p 0 0 0 0 2304 208 0 0 0 0
substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0
"""


def test_alone_groups_by_strip_place():
    drawn = wiring.read_devices((CASES / "devices.tsv").read_text())
    pairs = wiring.alone_capacitance(drawn["M1"], (CASES / "alone_M1.spice").read_text(),
                                     ALONE_M1_NODES)
    assert pairs == {("in", "x"): pytest.approx(2e-15), ("gate", "substrate"): pytest.approx(0.3e-15),
                     ("in", "substrate"): pytest.approx(0.1e-15)}


def test_alone_strip_order_follows_the_places():
    drawn = wiring.read_devices((CASES / "devices.tsv").read_text())
    spice = (CASES / "alone_M3.spice").read_text()
    upright = wiring.alone_capacitance(drawn["M3"], spice, ALONE_M3_NODES)
    turned = wiring.alone_capacitance(drawn["M3"], spice, ALONE_M3_TURNED_NODES)
    # d3 is the left strip: M3.D (at 0) upright, M3.S once turned
    assert upright[("d3", "substrate")] == pytest.approx(0.4e-15)
    assert upright[("in", "substrate")] == pytest.approx(0.2e-15)
    assert turned[("d3", "substrate")] == pytest.approx(0.2e-15)
    assert turned[("in", "substrate")] == pytest.approx(0.4e-15)
    assert upright[("d3", "in")] == pytest.approx(0.5e-15)


def test_netlist_terms_merge_the_substrate_into_vss():
    pairs = {("out", "vss"): 4e-15, ("out", "substrate"): 0.2e-15, ("substrate", "vss"): 0.6e-15}
    assert wiring.in_netlist_terms(pairs, {"out": "out", "vss": "vss"}) == {("out", "vss"): pytest.approx(4.2e-15)}


def test_alone_missing_input_fails():
    drawn = wiring.read_devices((CASES / "devices.tsv").read_text())
    spice = (CASES / "alone_M1.spice").read_text()
    with pytest.raises(WiringError, match="no node lines"):
        wiring.alone_capacitance(drawn["M1"], spice, "")
    with pytest.raises(WiringError, match="nothing extracted"):
        wiring.alone_capacitance(drawn["M1"], "* empty\n", ALONE_M1_NODES)
    three_strips = ALONE_M1_NODES.replace('node "a_200_74#"', 'node "a_gone"')
    with pytest.raises(WiringError, match="no place"):
        wiring.alone_capacitance(drawn["M1"], spice, three_strips)


# Shorting

def test_short_leaves_other_nets_alone():
    text = (CASES / "small_rc.spice").read_text()
    shorted, count = wiring.short_netlist(text, {"in"})
    assert count == 4
    before, after = text.splitlines(), shorted.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [new.split()[0] for _, new in changed] == ["Rw0", "Rw1", "Rw2", "Rw3"]
    assert all(new.split()[3] == "0.001" for _, new in changed)
    netlist = wiring.read_netlist(shorted)
    assert [ohms for a, _, ohms in netlist.resistors if wiring.net_of(a) == "xcg_gate"] == [3.0, 6.0, 6.0]


def test_short_of_no_wire_fails():
    with pytest.raises(WiringError, match="no wire resistors"):
        wiring.short_netlist((CASES / "small_rc.spice").read_text(), {"nonet"})


def test_given_back_signs():
    base = {("ac", "tt"): {"gain_db": 10.0}, ("ac", "ff_hot"): {"gain_db": 10.2},
            ("noise", "tt"): {"nf_db": 6.2}, ("noise", "ff_hot"): {"nf_db": 6.5}}
    results = [{"row": "in", "bench": "ac", "corner": "tt", "gain_db": 10.6},
               {"row": "in", "bench": "ac", "corner": "ff_hot", "gain_db": 10.1},
               {"row": "in", "bench": "noise", "corner": "tt", "nf_db": 5.9},
               {"row": "in", "bench": "noise", "corner": "ff_hot", "nf_db": 6.6}]
    back = wiring.given_back(base, results)["in"]
    assert back["gain_tt"] == pytest.approx(0.6)
    assert back["gain_ff_hot"] == pytest.approx(-0.1)
    assert back["nf_tt"] == pytest.approx(0.3)
    assert back["nf_ff_hot"] == pytest.approx(-0.1)


def test_missing_run_fails(tmp_path):
    with pytest.raises(WiringError, match="make wiring"):
        wiring.baseline(tmp_path)
    with pytest.raises(WiringError, match="one thread"):
        wiring.check_spiceinit(tmp_path)


# Table output

def test_status_names_what_is_over():
    assert wiring.status({"ohm": 0.4, "ohm_budget": 0.5, "ff": 20.0, "ff_budget": 30}) == "met"
    assert wiring.status({"ohm": 0.6, "ohm_budget": 0.5, "ff": 20.0, "ff_budget": 30}) == "over (R)"
    assert wiring.status({"ohm": 0.4, "ohm_budget": 0.5, "ff": 31.0, "ff_budget": 30}) == "over (C)"
    assert wiring.status({"ohm": 0.4, "ohm_budget": 0.3, "ff": None, "ff_budget": None}) == "over (R)"


def test_section_between_markers(tmp_path):
    doc = tmp_path / "layout.md"
    doc.write_text("# Layout\n\nText.\n")
    first = f"{wiring.BEGIN}\none\n{wiring.END}"
    wiring.write_section(doc, first)
    assert doc.read_text() == f"# Layout\n\nText.\n\n{first}\n"
    doc.write_text(doc.read_text() + "\nAfter.\n")
    second = f"{wiring.BEGIN}\ntwo\n{wiring.END}"
    wiring.write_section(doc, second)
    assert doc.read_text() == f"# Layout\n\nText.\n\n{second}\n\nAfter.\n"


def test_broken_markers_fail(tmp_path):
    doc = tmp_path / "layout.md"
    doc.write_text(f"# Layout\n{wiring.BEGIN}\nno end\n")
    with pytest.raises(WiringError, match="marker"):
        wiring.write_section(doc, f"{wiring.BEGIN}\n{wiring.END}")


# Capacitors of the high-resistance netlist

def test_spread_by_weight():
    assert wiring_hr.spread({"a": 1.0, "b": 3.0}, 4) == ["a", "b", "b", "b"]
    assert wiring_hr.spread({"a": 3.0, "b": 1.0}, 4) == ["a", "a", "a", "b"]
    assert wiring_hr.spread({"a": 0.0, "b": 0.0}, 4) == ["a", "a", "b", "b"]
