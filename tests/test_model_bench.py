import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import measure  # noqa: E402


# gain from the compare transient

def test_tone_gain_of_a_known_sine():
    time = np.arange(0, 12e-9, 1e-12)
    # 2 |V| / source amplitude: an output of 3 times the amplitude reads 20 log10(6)
    out = 3 * bench.TONE * np.sin(2 * np.pi * bench.F_TONE * time + 0.7) + 0.33
    assert bench.tone_gain_db(time, out, *bench.COMPARE_WINDOW) == pytest.approx(20 * np.log10(6), abs=1e-3)
    assert bench.tone_gain_db(time, out / 2, *bench.COMPARE_WINDOW) == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_tone_gain_ignores_other_tones():
    time = np.arange(0, 12e-9, 1e-12)
    out = bench.TONE * np.sin(2 * np.pi * bench.F_TONE * time) + 0.1 * np.sin(2 * np.pi * 10e9 * time)
    assert bench.tone_gain_db(time, out, *bench.COMPARE_WINDOW) == pytest.approx(20 * np.log10(2), abs=1e-3)


# input match

def test_s11_of_known_loads():
    freq = np.array([5e9])
    s = 2j * np.pi * freq
    # a load that makes 50 ohm together with the pad reads no reflection
    matched = 1 / (1 / 50.0 - s * bench.CPAD)
    assert bench.s11_db(matched, freq)[0] < -100
    open_like = np.array([1e9 + 0j])
    pad = 1 / (s * bench.CPAD)
    expected = 20 * np.log10(abs((pad - 50) / (pad + 50)))
    assert bench.s11_db(open_like, freq)[0] == pytest.approx(expected[0], abs=1e-6)


def test_s11_of_a_known_resistor_behind_the_pad():
    freq = np.array([5e9])
    # zin cancels the pad, so rfin sees 200 ohm
    zin = 1 / (1 / 200.0 - 2j * np.pi * freq * bench.CPAD)
    assert bench.s11_db(zin, freq)[0] == pytest.approx(20 * np.log10(0.6), abs=1e-9)


# run folder

@pytest.mark.parametrize("name, kind", [("cells_extracted.spice", "extracted"), ("cells_schematic.spice", "schematic")])
def test_netlist_kind_of_a_run_folder(tmp_path, name, kind):
    (tmp_path / "cells.spice").write_bytes((ROOT / "tests" / "cases" / "measure" / name).read_bytes())
    assert bench.netlist_kind(tmp_path) == kind


def test_netlist_kind_refuses_a_cell_list_without_the_core(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        bench.netlist_kind(tmp_path)
    (tmp_path / "cells.spice").write_bytes((ROOT / "tests" / "cases" / "measure" / "cells_truncated.spice").read_bytes())
    with pytest.raises(measure.MeasureError, match="no lna_core"):
        bench.netlist_kind(tmp_path)


# frame power

def frame_trace(path, floor=10e-6, enabled=4e-3, boost=3e-3, boost_length=14e-9, wake=20e-9, on=30e-9, vdd=1.2):
    time = np.arange(0, 2e-6 + 1e-12, 0.1e-9)
    rise = 2e-6 - on
    current = np.full(len(time), floor)
    first = (time >= 1e-6 - on) & (time < 1e-6)
    second = time >= rise
    current[first | second] = enabled
    current[second & (time < rise + boost_length)] += boost
    enable = np.where(first | second, vdd, 0.0)
    measure.write_wrdata(path, "time", time, {"v(en)": enable, "i(vddcore)": -current})
    return rise


def test_frame_power_of_a_known_current(tmp_path):
    path = tmp_path / "frame.dat"
    frame_trace(path)
    average, floor, energy, late = bench.frame_power(path, 1.2, 1e-6, 30e-9, 20e-9)
    # 30 ns at 4 mA, 14 ns of 3 mA more, the rest at 10 uA, all at 1.2 V over 1 us
    expected = 1.2 * (30e-9 * 4e-3 + 14e-9 * 3e-3 + 970e-9 * 10e-6) / 1e-6
    assert average == pytest.approx(expected, rel=0.01)
    assert floor == pytest.approx(12e-6, rel=1e-6)
    assert energy == pytest.approx(1.2 * (20e-9 * (4e-3 - 10e-6) + 14e-9 * 3e-3), rel=0.02)
    assert late == pytest.approx(1.2 * 4e-3, rel=1e-6)


def test_frame_power_refuses_a_short_run(tmp_path):
    path = tmp_path / "frame.dat"
    time = np.arange(0, 1.5e-6, 1e-9)
    measure.write_wrdata(path, "time", time, {"v(en)": np.zeros(len(time)), "i(vddcore)": np.zeros(len(time))})
    with pytest.raises(bench.BenchError):
        bench.frame_power(path, 1.2, 1e-6, 30e-9, 20e-9)
    path.write_text("time v(en)\n0 0\n")
    with pytest.raises(measure.MeasureError):
        bench.frame_power(path, 1.2, 1e-6, 30e-9, 20e-9)


# logs

def test_measured_values_and_missing_ones():
    log = "idd                 =  -4.6e-03 from=  8.0e-08 to=  1.0e-07\n"
    assert bench.measured(log, "idd", "deck") == pytest.approx(-4.6e-3)
    with pytest.raises(bench.BenchError):
        bench.measured(log, "iref_pin", "deck")
    with pytest.raises(bench.BenchError):
        bench.measured("idd = failed\n", "idd", "deck")


def test_wake_charge_less_the_enabled_current():
    time = np.linspace(0, 50e-9, 501)
    current = np.where(time < 10e-9, 7e-3, 4e-3)
    assert bench.wake_charge(time, current, 4e-3) == pytest.approx(30e-12, rel=0.01)
