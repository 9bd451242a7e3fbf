"""Checks of the circuit files that ngspice runs: coils, kit resistor noise, junction areas."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
BOLTZMANN = 1.380649e-23


def run_ngspice(folder, deck):
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    assert not re.search(r"(?m)^Error", text), text[-2000:]
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^([\w@\[\].()]+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


# coils

def test_coil_has_q_of_10_at_5ghz(tmp_path):
    deck = f"""* coil Q
.include {ROOT}/spice/lna_coils.spice
iin 0 a dc 0 ac 1
xcoil a 0 lna_coil l=5n rdc=5.2 cw=12f
.control
ac lin 1 5e9 5e9
let q = imag(v(a))/real(v(a))
print q
.endc
.end
"""
    values = run_ngspice(tmp_path, deck)
    assert values["q"] == pytest.approx(10, rel=0.05)


def test_coil_states_its_dc_resistance(tmp_path):
    deck = f"""* coil DC resistance
.include {ROOT}/spice/lna_coils.spice
vin a 0 dc 1
xcoil a 0 lna_coil l=5n rdc=5.2 cw=12f
.control
op
let rdc = -1/i(vin)
print rdc
.endc
.end
"""
    assert run_ngspice(tmp_path, deck)["rdc"] == pytest.approx(5.2, rel=1e-3)


def test_transformer_is_inverting_with_coupling_07(tmp_path):
    # Primary driven, secondary's s1 grounded and s2 open: s2 must move by
    # about -k times the primary at low frequency.
    deck = f"""* transformer sense
.include {ROOT}/spice/lna_coils.spice
vin p 0 dc 0 ac 1
xt p 0 0 s2 lna_xfmr l=4.5n k=0.7 rdc=4.7 cw=12f
rload s2 0 1e9
.control
ac lin 1 1e9 1e9
let ratio = real(v(s2)/v(p))
print ratio
.endc
.end
"""
    assert run_ngspice(tmp_path, deck)["ratio"] == pytest.approx(-0.7, abs=0.03)


def test_transformer_windings_have_q_of_10(tmp_path):
    deck = f"""* winding Q
.include {ROOT}/spice/lna_coils.spice
iin 0 p dc 0 ac 1
xt p 0 s1 0 lna_xfmr l=4.5n k=0.7 rdc=4.7 cw=12f
rsec s1 0 1e12
.control
ac lin 1 5e9 5e9
let q = imag(v(p))/real(v(p))
print q
.endc
.end
"""
    assert run_ngspice(tmp_path, deck)["q"] == pytest.approx(10, rel=0.05)


# kit devices

def test_rppd_alone_gives_4ktr(tmp_path):
    deck = """* rppd thermal noise
.lib cornerRES.lib res_typ
.temp 27
iin 0 n dc 0 ac 1
xr n 0 0 rppd w=1u l=7.56u
.control
op
let resistance = v(n)/1
noise v(n) iin lin 1 1e9 1e9
setplot noise1
let density = onoise_spectrum^2
print density
.endc
.end
"""
    # a 1 A DC current would bias the resistor heavily, so take R from a 1 uA run
    deck = deck.replace("iin 0 n dc 0 ac 1", "iin 0 n dc 1u ac 1").replace("let resistance = v(n)/1", "let resistance = v(n)/1u\nprint resistance")
    values = run_ngspice(tmp_path, deck)
    expected = 4 * BOLTZMANN * 300.15 * values["resistance"]
    assert values["resistance"] == pytest.approx(2000, rel=0.05)
    assert values["density"] == pytest.approx(expected, rel=0.02)


def core_devices():
    """Hierarchical names of every kit MOS in the core's leaf netlists."""
    instances = {"lna_cg": "xcg", "lna_cascode": "xcascode", "lna_feedback": "xfeedback",
                 "lna_follower": "xfollower", "lna_bias": "xbias"}
    names = []
    for cell, instance in instances.items():
        text = (ROOT / "build/xschem" / f"{cell}.spice").read_text()
        for name, model in re.findall(r"(?im)^(x\S+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\b", text):
            names.append(f"n.xcore.{instance}.{name.lower()}.n{model.lower()}")
    return names


def test_core_junction_areas_are_set(tmp_path):
    devices = core_devices()
    assert len(devices) >= 6
    leaves = "\n".join(f".include {path}" for path in sorted((ROOT / "build/xschem").glob("lna_*.spice")))
    prints = "\n".join(f"print @{device}[ad] @{device}[as] @{device}[pd] @{device}[ps]" for device in devices)
    deck = f"""* junction areas of the core as simulated
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
{leaves}
.include {ROOT}/spice/lna_core.spice
vdd vdd 0 1.2
ven en 0 1.2
iref vdd iref 50u
vgs1 gs1 0 0
vgs0 gs0 0 0
xcore in g1 vb1 x y pk out en iref gs1 gs0 vdd 0 lna_core
rin in 0 5
rg1 g1 vb1 5
rx x y 1
rpk pk vdd 5
.control
op
{prints}
.endc
.end
"""
    values = run_ngspice(tmp_path, deck)
    for device in devices:
        for part in ("ad", "as", "pd", "ps"):
            key = f"@{device}[{part}]"
            assert key in values, f"{key} not printed"
            assert values[key] > 0, f"{key} is {values[key]}"
