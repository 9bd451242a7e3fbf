import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import fit  # noqa: E402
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


# gain settings

BAND = np.linspace(3.1e9, 6e9, 59)
INPUT = {"rs_in": 0.0, "ls_in": 1e-13, "l_in": 3e-9, "rl_in": 2.0, "c_in": 0.5e-12, "rc_in": 1e-2, "g_in": 20e-3}
NOISE = {"f_low": 1e9, "sv": 2e-19, "sv_rate": 0.0, "sv_low": 6e-19, "si": 0.0, "si_rate": 3e-23, "si_low": 0.0}
ROUT = 58.0


def setting_readings(gm, fp=4.7e9, q=0.75, fz=1.1e9, noise=NOISE):
    """The .ac and .noise readings of a setting whose model parameters are known."""
    zin = fit.input_impedance(INPUT, BAND)
    s = 2j * np.pi * BAND
    shape = fit.gain_response({"k": gm * ROUT, "fp": fp, "q": q, "fz": fz, "delay": 0.0}, BAND)
    gain = fit.divider(zin, BAND, bench.RS, bench.CPAD) * shape / (1 + s * ROUT * bench.CLOAD)
    factor = fit.model_noise_factor(noise, BAND, zin, bench.RS, bench.CPAD)
    return (BAND, zin, gain), (BAND, factor)


def test_setting_fit_recovers_known_gain_and_noise():
    params, figures = bench.fit_setting(*setting_readings(0.06), ROUT)
    step, _ = bench.fit_setting(*setting_readings(0.06 / 8, fp=5.4e9, q=0.9), ROUT)
    assert figures["gain_fit_error_db"] < 0.01
    assert params["gm"] == pytest.approx(0.06, rel=0.01)
    assert step["gm"] / params["gm"] == pytest.approx(1 / 8, rel=0.01)
    assert step["fp"] == pytest.approx(5.4e9, rel=0.01)
    assert step["q"] == pytest.approx(0.9, rel=0.01)
    assert params["sv_low"] == pytest.approx(NOISE["sv_low"], rel=0.02)


def test_setting_fit_refuses_a_garbled_reading():
    ac, noise = setting_readings(0.06)
    freq, zin, gain = ac
    with pytest.raises(bench.BenchError):
        bench.fit_setting((freq, zin, gain[:-1]), noise, ROUT)
    with pytest.raises(fit.FitError):
        bench.fit_setting(ac, (noise[0], np.full(len(BAND), 0.5)), ROUT)


def test_setting_parameters_carry_the_suffix_of_their_setting():
    params, _ = bench.fit_setting(*setting_readings(0.03), ROUT)
    assert bench.setting_parameters(params, "full")["gm"] == params["gm"]
    named = bench.setting_parameters(params, "step2")
    assert named["gm_step2"] == params["gm"]
    assert set(named) == {f"{name}_step2" for name in bench.SETTING_NAMES}
    with pytest.raises(bench.BenchError):
        bench.setting_parameters(params, "step4")
    with pytest.raises(bench.BenchError):
        bench.setting_parameters({name: value for name, value in params.items() if name != "fz"}, "step1")


def test_every_setting_parameter_is_declared_in_the_model():
    source = (ROOT / "model" / "lna_model.va").read_text()
    declared = set(re.findall(r"(\w+)\s*=[^,;]*(?:,|;)", " ".join(
        line for line in source.splitlines() if line.strip().startswith("parameter"))))
    wanted = {f"{name}_{setting}" for name in bench.SETTING_NAMES for setting in bench.SETTINGS[1:]}
    assert wanted | set(bench.SETTING_NAMES) | {"vgs_th", "rout"} <= declared


def test_settings_must_step_down():
    bench.check_settings({"full": 19.5, "step1": 13.3, "step2": 7.9, "step3": 2.9})
    # a pin that does not take leaves two settings alike
    with pytest.raises(bench.BenchError, match="step2"):
        bench.check_settings({"full": 19.5, "step1": 13.3, "step2": 19.5, "step3": 13.3})
    with pytest.raises(bench.BenchError, match="step1"):
        bench.check_settings({"full": 19.5, "step1": 19.2, "step2": 7.9, "step3": 2.9})
    with pytest.raises(bench.BenchError, match="step3"):
        bench.check_settings({"full": 19.5, "step1": 13.3, "step2": 7.9})
    with pytest.raises(bench.BenchError):
        bench.check_settings({"full": 19.5, "step1": float("nan"), "step2": 7.9, "step3": 2.9})


def test_gain_at_five_gigahertz():
    gain = np.full(len(BAND), 0.1 + 0j)
    gain[np.argmin(np.abs(BAND - 5e9))] = 3j
    assert bench.gain_at(BAND, gain) == pytest.approx(20 * np.log10(6), abs=1e-9)
    with pytest.raises(bench.BenchError):
        bench.gain_at(np.linspace(3.1e9, 6e9, 31), np.ones(31))


def test_settings_compared_at_five_gigahertz():
    transistor = {setting: setting_readings(0.06 / 2 ** number) for number, setting in enumerate(bench.SETTINGS)}
    readings = {"ac": {setting: ac for setting, (ac, _) in transistor.items()},
                "noise": {setting: noise for setting, (_, noise) in transistor.items()}}
    model_ac = dict(readings["ac"])
    freq, zin, gain = model_ac["step2"]
    model_ac["step2"] = (freq, zin, gain * 10 ** (-0.5 / 20))
    rows = bench.compare_settings(readings, model_ac, readings["noise"], 0.2)
    # the full setting takes the transient's error, the steps their own .ac
    assert rows["full"]["gain_error_db"] == pytest.approx(0.2)
    assert rows["full"]["ac_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert rows["step2"]["gain_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert rows["step1"]["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert rows["step3"]["gain_transistor_db"] - rows["full"]["gain_transistor_db"] == pytest.approx(
        20 * np.log10(1 / 8), abs=1e-9)
    model_ac["step3"] = (freq[:30], zin[:30], gain[:30])
    with pytest.raises(bench.BenchError):
        bench.compare_settings(readings, model_ac, readings["noise"], 0.2)


# compiled model

MODEL_DECK = """* lna_model in one gain setting
.include lna_model.card
vdd vdd 0 1.2
ven en 0 1.2
vgs1 gs1 0 {gs1}
vgs0 gs0 0 {gs0}
rref iref 0 10k
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
nmodel rfin out en iref gs1 gs0 vdd 0 lna_fitted
cmix out 0 150f
.control
pre_osdi lna_model.osdi
ac lin 3 4e9 5e9
print mag(v(out))[2]
noise v(out) vs lin 3 4e9 5e9
setplot noise1
print inoise_spectrum[2]
.endc
.end
"""


def model_at(folder, gs1, gs0):
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing: make model builds it")
    (folder / "lna_model.osdi").unlink(missing_ok=True)
    (folder / "lna_model.osdi").symlink_to(bench.OSDI)
    (folder / "deck.sp").write_text(MODEL_DECK.replace("{gs1}", str(gs1)).replace("{gs0}", str(gs0)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(mag\(v\(out\)\)\[2\]|inoise_spectrum\[2\]) = (\S+)", done.stdout, re.M))
    assert done.returncode == 0 and len(values) == 2, done.stdout + done.stderr
    return float(values["mag(v(out))[2]"]), float(values["inoise_spectrum[2]"])


def test_compiled_model_takes_each_setting_from_its_pins(tmp_path):
    # gm halves from each setting to the next and only the lowest setting has
    # four times the white noise voltage, so a swapped pin or weight shows
    params = {"gm": 0.08, "gm_step1": 0.04, "gm_step2": 0.02, "gm_step3": 0.01, "sv": 1e-18, "sv_step3": 4e-18,
              "vgs_th": 0.6}
    bench.write_card(tmp_path / "lna_model.card", params)
    full, full_noise = model_at(tmp_path, 0, 0)
    for (gs1, gs0), ratio in {(0, 1): 0.5, (1, 0): 0.25, (1, 1): 0.125}.items():
        gain, _ = model_at(tmp_path, gs1 * 1.2, gs0 * 1.2)
        assert gain / full == pytest.approx(ratio, rel=1e-6)
    _, noise = model_at(tmp_path, 1.2, 1.2)
    _, step1_noise = model_at(tmp_path, 0, 1.2)
    assert noise / full_noise == pytest.approx(2.0, rel=1e-3)
    assert step1_noise == pytest.approx(full_noise, rel=1e-6)


def test_compiled_model_follows_its_second_zero_pair(tmp_path):
    # at 5 GHz the numerator 1 - (f / fz2)^2 is 0 for fz2 = 5 GHz and 2 for -5 GHz,
    # so a wrong sign or a factor of 2 pi in the model shows
    plain = {"gm": 0.05, "fp": 20e9, "q": 0.7, "fz": 1e15, "vgs_th": 0.6}
    gains = {}
    for fz2 in (1e15, 5e9, -5e9):
        bench.write_card(tmp_path / "lna_model.card", {**plain, "fz2": fz2})
        gains[fz2], _ = model_at(tmp_path, 0, 0)
    assert gains[-5e9] / gains[1e15] == pytest.approx(2.0, rel=1e-6)
    assert gains[5e9] / gains[1e15] < 1e-4  # fz at 1e15 Hz leaves s / fz = 5e-6 j


def test_model_card_refuses_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(bench.BenchError, match="fz2"):
        bench.write_card(tmp_path / "lna_model.card", {"gm": 0.05, "fz2": float("inf")})
