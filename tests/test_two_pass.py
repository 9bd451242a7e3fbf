import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import two_pass  # noqa: E402

LISTING = """en = 1.1999999329e+00
gs0 = 7.2693202593e-08
l.xdut.xlc.lcoil#branch = -1.789878061e-03
n.xdut.xcore.x0.nsg13_lv_nmos#gp = 1.1993275267e+00
n.xdut.xcore.x0.nsg13_lv_nmos#noi = 0.0000000000e+00
vdd#branch = -2.5e-03
xdut.xcore.vss__label8xt90 = -4.1204371422e-03
"""


def test_nodesets_keep_plain_nodes_exactly():
    assert two_pass.nodesets(LISTING, {}) == [
        ".nodeset v(en)=1.1999999329e+00",
        ".nodeset v(gs0)=7.2693202593e-08",
        ".nodeset v(xdut.xcore.vss__label8xt90)=-4.1204371422e-03",
    ]


def test_listing_without_node_voltages_is_refused():
    with pytest.raises(two_pass.BenchError, match="no node voltages"):
        two_pass.nodesets("vdd#branch = -2.5e-03\nn.x1.nmos#gp = 1.0e+00\n")
    with pytest.raises(two_pass.BenchError, match="no node voltages"):
        two_pass.nodesets("")


@pytest.mark.parametrize("value", ["1.19999-3", "nan", "inf", "1.2e+00,0.0e+00"])
def test_garbled_value_is_refused(value):
    with pytest.raises(two_pass.BenchError, match="en = "):
        two_pass.nodesets(LISTING.replace("1.1999999329e+00", value, 1))


def test_includes_become_absolute(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "top.spice").write_text("* top\n")
    (tmp_path / "benches" / "fixture.spice").write_text("* fixture\n")
    lines = [".include ../spice/top.spice", ".INCLUDE 'fixture.spice'", "vdd vdd 0 {vdd}"]
    assert two_pass.resolve_includes(lines, tmp_path / "benches") == [
        f".include {tmp_path / 'spice' / 'top.spice'}",
        f".include {tmp_path / 'benches' / 'fixture.spice'}",
        "vdd vdd 0 {vdd}",
    ]
    with pytest.raises(two_pass.BenchError, match="no such file"):
        two_pass.resolve_includes([".include missing.spice"], tmp_path / "benches")


def test_noise_deck_splits_into_circuit_and_control():
    title, circuit, control = two_pass.split_deck((ROOT / "benches" / "noise.sp").read_text())
    assert title.startswith("* noise")
    assert circuit[0] == ".include ../spice/lna_top.spice"
    assert control[0] == ".control" and control[-1] == ".endc"
    assert [line for line in control if line.split()[:1] in (["op"], ["option"])] == ["op", "option sparse"]
    assert ".end" not in [line.strip() for line in circuit]


NETLIST = """* extracted
.subckt core a b vss
X0 n1 a n2 vss sg13_lv_nmos w=2u l=0.13u
Rw0 a a_1 2.5
Rw1 n2 vss_2 0.004
Rw2 vss_2 vss_1 1e15
Rw3 vss_1 vss 0.01
+ m=1
C0 n1 n3 1f
Cw0 vss_1 vss_2 2f
Cw1 a_1 n1 3f
X1 n3 b rppd w=0.5u l=2u
.ends core
xtop top_in top_out 0 core
"""


def test_wires_are_shorted_into_one_node_a_net():
    text, nets = two_pass.short_wires(NETLIST)
    assert nets == {"core": {"a_1": ["a_1"], "n2": ["n2", "vss_1", "vss_2"]}}
    lines = text.splitlines()
    assert not [line for line in lines if line.lower().startswith("rw")]
    assert "X0 n1 a_1 n2 n2 sg13_lv_nmos w=2u l=0.13u" in lines
    assert "X1 n3 b rppd w=0.5u l=2u" in lines
    assert "C0 n1 n3 1f" in lines and "Cw1 a_1 n1 3f" in lines
    assert not [line for line in lines if line.startswith("Cw0")]
    assert lines.index("rtie0 a a_1 1m") < lines.index(".ends core")
    assert "rtie1 vss n2 1m" in lines
    assert lines[-1] == "xtop top_in top_out 0 core"


def test_nodesets_spread_a_net_to_its_nodes():
    _, nets = two_pass.short_wires(NETLIST)
    listing = "top_in = 5.0e-01\nxtop.a_1 = 4.0e-01\nxtop.n2 = -2.0e-03\nxtop.n1 = 9.0e-01\n"
    assert two_pass.nodesets(listing, nets) == [
        ".nodeset v(top_in)=5.0e-01",
        ".nodeset v(xtop.a_1)=4.0e-01",
        ".nodeset v(xtop.n2)=-2.0e-03",
        ".nodeset v(xtop.vss_1)=-2.0e-03",
        ".nodeset v(xtop.vss_2)=-2.0e-03",
        ".nodeset v(xtop.n1)=9.0e-01",
    ]


@pytest.mark.parametrize("line, garbled, match", [
    ("Rw1 n2 vss_2 0.004", "Rw1 n2 vss_2", "a resistor with no value"),
    ("C0 n1 n3 1f", "C0 n1 n3", "a capacitor with no value"),
    ("X1 n3 b rppd w=0.5u l=2u", "X1 w=0.5u", "an instance with no node"),
    ("C0 n1 n3 1f", "V0 n1 n3 1", "no element of an extracted netlist"),
    (".ends core", "* no end", "no .ends"),
    ("Rw0 a a_1 2.5", "Rw0 a b 2.5", "join only ports"),
])
def test_garbled_netlist_is_refused(line, garbled, match):
    assert line in NETLIST
    with pytest.raises(two_pass.BenchError, match=match):
        two_pass.short_wires(NETLIST.replace(line, garbled, 1))


def test_one_net_node_naming_two_nets_is_refused():
    nets = {"core": {"n2": ["n2", "vss_1"]}, "other": {"n2": ["n2", "k"]}}
    with pytest.raises(two_pass.BenchError, match="n2 names different nets"):
        two_pass.nodesets("xtop.n2 = 0.0e+00\n", nets)


def test_corner_parameters_follow_the_decks_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt_iref_45\n.lib models.lib mos_tt\n.option seed=1 klu\n.temp 27\n"
                      ".param vdd=1.2\n.param iref_ua=45\n")
    assert two_pass.header_params(header) == [".param vdd=1.2", ".param iref_ua=45"]
    header.write_text("* no parameters\n.temp 27\n")
    assert two_pass.header_params(header) == []
    with pytest.raises(OSError):
        two_pass.header_params(tmp_path / "missing.spice")


def test_written_decks_carry_the_corner_after_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param iref_ua=45\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text(".param iref_ua=50\n")
    deck = tmp_path / "benches" / "ac.sp"
    lines = two_pass.circuit_lines(deck, [".include fixture.spice", "vdd vdd 0 {vdd}"], header,
                                   tmp_path / "cells.spice", ".subckt lna_core a b\n.ends\n", "test")
    assert lines[:2] == [f".include {header}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[2] == f".include {two_pass.STDCELLS}"
    assert lines.index(".param iref_ua=45") > lines.index(f".include {tmp_path / 'benches' / 'fixture.spice'}")
    held = two_pass.circuit_lines(deck, [], header, tmp_path / "cells.spice",
                                  ".SUBCKT sg13g2_buf_1 A X VDD VSS\n.ends\n", "test")
    assert f".include {two_pass.STDCELLS}" not in held
