import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_bench  # noqa: E402

LISTING = """en = 1.1999999329e+00
gs0 = 7.2693202593e-08
l.xdut.xlc.lcoil#branch = -1.789878061e-03
n.xdut.xcore.x0.nsg13_lv_nmos#gp = 1.1993275267e+00
n.xdut.xcore.x0.nsg13_lv_nmos#noi = 0.0000000000e+00
vdd#branch = -2.5e-03
xdut.xcore.vss__label8xt90 = -4.1204371422e-03
"""


def test_nodesets_keep_plain_nodes_exactly():
    assert noise_bench.nodesets(LISTING) == [
        ".nodeset v(en)=1.1999999329e+00",
        ".nodeset v(gs0)=7.2693202593e-08",
        ".nodeset v(xdut.xcore.vss__label8xt90)=-4.1204371422e-03",
    ]


def test_listing_without_node_voltages_is_refused():
    with pytest.raises(noise_bench.BenchError, match="no node voltages"):
        noise_bench.nodesets("vdd#branch = -2.5e-03\nn.x1.nmos#gp = 1.0e+00\n")
    with pytest.raises(noise_bench.BenchError, match="no node voltages"):
        noise_bench.nodesets("")


@pytest.mark.parametrize("value", ["1.19999-3", "nan", "inf", "1.2e+00,0.0e+00"])
def test_garbled_value_is_refused(value):
    with pytest.raises(noise_bench.BenchError, match="en = "):
        noise_bench.nodesets(LISTING.replace("1.1999999329e+00", value, 1))


def test_includes_become_absolute(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "top.spice").write_text("* top\n")
    (tmp_path / "benches" / "fixture.spice").write_text("* fixture\n")
    lines = [".include ../spice/top.spice", ".INCLUDE 'fixture.spice'", "vdd vdd 0 {vdd}"]
    assert noise_bench.resolve_includes(lines, tmp_path / "benches") == [
        f".include {tmp_path / 'spice' / 'top.spice'}",
        f".include {tmp_path / 'benches' / 'fixture.spice'}",
        "vdd vdd 0 {vdd}",
    ]
    with pytest.raises(noise_bench.BenchError, match="no such file"):
        noise_bench.resolve_includes([".include missing.spice"], tmp_path / "benches")


def test_noise_deck_splits_into_circuit_and_control():
    title, circuit, control = noise_bench.split_deck((ROOT / "benches" / "noise.sp").read_text())
    assert title.startswith("* noise")
    assert circuit[0] == ".include ../spice/lna_top.spice"
    assert control[0] == ".control" and control[-1] == ".endc"
    assert [line for line in control if line.split()[:1] in (["op"], ["option"])] == ["op", "option sparse"]
    assert ".end" not in [line.strip() for line in circuit]
