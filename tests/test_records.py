import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "design"))
import measure  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


# synthetic runs

def tone_file(path, pin, gain_db, f0=records.P1DB_TONE, stop=20e-9, step=2e-12):
    time = np.arange(0, stop + step / 2, step)
    amplitude = records.source_amplitude(pin)
    out = amplitude / 2 * 10 ** (gain_db / 20)
    vectors = {"v(src)": amplitude * np.sin(2 * np.pi * f0 * time),
               "v(out)": 0.33 + out * np.sin(2 * np.pi * f0 * time + 0.4)}
    measure.write_wrdata(path, "time", time, vectors)
    return measure.read_wrdata(path, "time")


def rapp_gain(pin, small_db=13.0, saturation=0.2, smoothness=2.0):
    """Gain of a Rapp limiter whose output saturates at the given amplitude."""
    out = records.source_amplitude(pin) / 2 * 10 ** (small_db / 20)
    ratio = (out / saturation) ** (2 * smoothness)
    return small_db - 10 / smoothness * np.log10(1 + ratio)


def rapp_p1db(small_db=13.0, saturation=0.2, smoothness=2.0):
    ratio = 10 ** (smoothness / 10) - 1
    out = saturation * ratio ** (1 / (2 * smoothness))
    amplitude = 2 * out / 10 ** (small_db / 20)
    return 10 * np.log10(amplitude ** 2 / (8 * measure.Z0) / 1e-3)


# compression

def test_tone_gain_reads_the_gain_of_a_known_tone(tmp_path):
    trace = tone_file(tmp_path / "p1db.dat", -20, 12.5)
    gain, out, drift = records.tone_gain(trace, -20)
    assert gain == pytest.approx(12.5, abs=0.01)
    assert abs(drift) < 0.01


def test_p1db_tone_fills_whole_cycles_of_the_window():
    cycles = records.P1DB_TONE * records.P1DB_WINDOW
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_tone_gain_fails_on_a_window_without_whole_cycles(tmp_path):
    trace = tone_file(tmp_path / "p1db.dat", -20, 12.5)
    with pytest.raises(MeasureError, match="whole number of cycles"):
        records.tone_gain(trace, -20, window=5.1e-9)


def test_tone_gain_fails_on_a_tone_at_the_old_frequency(tmp_path):
    trace = tone_file(tmp_path / "p1db.dat", -20, 12.5, f0=5e9)
    with pytest.raises(MeasureError, match="source amplitude"):
        records.tone_gain(trace, -20)


def test_tone_gain_fails_when_the_source_is_not_at_the_level(tmp_path):
    trace = tone_file(tmp_path / "p1db.dat", -40, 12.5)
    with pytest.raises(MeasureError, match="source amplitude"):
        records.tone_gain(trace, -34)


def test_tone_gain_fails_on_an_unsettled_output(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    amplitude = records.source_amplitude(-20)
    growth = 1 + 0.2 * time / 20e-9
    phase = 2 * np.pi * records.P1DB_TONE * time
    vectors = {"v(src)": amplitude * np.sin(phase), "v(out)": 0.1 * growth * np.sin(phase)}
    measure.write_wrdata(tmp_path / "p1db.dat", "time", time, vectors)
    with pytest.raises(MeasureError, match="still moves"):
        records.tone_gain(measure.read_wrdata(tmp_path / "p1db.dat", "time"), -20)


def test_compression_point_of_a_known_limiter(tmp_path):
    pins = records.SETTINGS[0].p1db_levels
    gains = []
    for pin in pins:
        trace = tone_file(tmp_path / f"p1db_{pin}.dat", pin, rapp_gain(pin), stop=12e-9)
        gains.append(records.tone_gain(trace, pin)[0])
    result = records.compression_point(pins, gains)
    assert result.small_signal_db == pytest.approx(13.0, abs=0.01)
    assert result.p1db_dbm == pytest.approx(rapp_p1db(), abs=0.1)


def test_compression_point_takes_levels_in_either_order():
    pins = np.array([-40, -30, -20, -18, -16, -14])
    gains = np.array([13.0, 13.0, 12.8, 12.4, 11.6, 10.0])
    forward = records.compression_point(pins, gains)
    backward = records.compression_point(pins[::-1], gains[::-1])
    assert forward.p1db_dbm == pytest.approx(-17.0)
    assert backward.p1db_dbm == pytest.approx(-17.0)
    assert (backward.below, backward.above) == (-18, -16)


def test_compression_short_of_1_db_gives_no_point():
    result = records.compression_point([-20, -40, -30], [12.05, 13.0, 12.95])
    assert not result.reached
    assert result.p1db_dbm is None
    assert result.below == -20 and result.above is None


def test_compression_just_past_1_db_is_reached():
    result = records.compression_point([-40, -30, -20], [13.0, 12.95, 11.9])
    assert result.reached
    assert result.p1db_dbm == pytest.approx(-30 + 10 * 0.95 / 1.05)


def test_compression_point_fails_without_a_small_signal_level():
    with pytest.raises(MeasureError, match="small-signal"):
        records.compression_point([-40, -30, -20], [13.0, 12.5, 11.0])


# two tones

def im3_lines(pins, gain_db=20.0, iip3=-8.0):
    """Fundamental and IM3 in dB with an exact intercept at iip3."""
    pins = np.asarray(pins, dtype=float)
    fund = pins + gain_db
    im3 = 3 * pins + gain_db - 2 * iip3
    return fund, im3


def test_two_tone_sweep_gives_the_known_intercept_and_departure():
    pins = np.arange(-45, -5, 5.0)
    fund, im3 = im3_lines(pins)
    # compression from -20 dBm on: the fundamental flattens and IM3 slows
    fund[pins >= -20] -= 0.1 * (pins[pins >= -20] + 25)
    im3[pins >= -20] -= 0.4 * (pins[pins >= -20] + 25)
    for order in (slice(None), slice(None, None, -1)):
        sweep = records.two_tone_sweep(pins[order], fund[order], im3[order])
        assert sweep.iip3_dbm == pytest.approx(-8.0, abs=1e-9)
        assert sweep.pins[:sweep.held] == [-45, -40, -35, -30, -25]
        assert sweep.fund_slopes[sweep.held - 1] == pytest.approx(0.9)
        assert sweep.im3_slopes[sweep.held - 1] == pytest.approx(2.6)


def test_two_tone_sweep_holding_everywhere_uses_every_level():
    pins = [-30, -45, -40, -35]
    fund, im3 = im3_lines(pins, iip3=-3.0)
    sweep = records.two_tone_sweep(pins, fund, im3)
    assert sweep.held == 4
    assert sweep.pins == [-45, -40, -35, -30]
    assert sweep.iip3_dbm == pytest.approx(-3.0)


def test_two_tone_sweep_fails_when_the_lowest_levels_depart():
    pins = [-45, -40, -35]
    fund, im3 = im3_lines(pins)
    with pytest.raises(MeasureError, match="weak-signal"):
        records.two_tone_sweep(pins, fund, im3[::-1])


def test_two_tone_levels_from_a_known_spectrum(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    fund, im3 = 10e-3, 10e-6
    out = 0.33 + fund * (np.sin(2 * np.pi * 5.15e9 * time) + np.sin(2 * np.pi * 5.25e9 * time))
    out += im3 * (np.sin(2 * np.pi * 5.05e9 * time) + np.sin(2 * np.pi * 5.35e9 * time))
    measure.write_wrdata(tmp_path / "twotone.dat", "time", time, {"v(out)": out})
    fund_db, im3_db, floor_db = records.two_tone_levels(measure.read_wrdata(tmp_path / "twotone.dat", "time"))
    assert fund_db == pytest.approx(-40.0, abs=0.02)
    assert im3_db == pytest.approx(-100.0, abs=0.02)


# settings

def test_settings_are_the_four_codes_in_order_with_rising_levels():
    assert [setting.code for setting in records.SETTINGS] == ["00", "01", "10", "11"]
    assert [setting.nominal_db for setting in records.SETTINGS] == [0, -6, -12, -18]
    for setting in records.SETTINGS:
        for levels in (setting.p1db_levels, setting.twotone_levels):
            assert list(levels) == sorted(set(levels))
        assert len(setting.p1db_levels) >= 3 and len(setting.twotone_levels) >= 2


def saturation_for(p1db, small_db):
    """Saturation of the Rapp limiter whose P1dB is at the given level."""
    return 0.2 * 10 ** ((p1db - rapp_p1db(small_db=small_db)) / 20)


@pytest.mark.parametrize("setting", records.SETTINGS, ids=lambda setting: setting.code)
@pytest.mark.parametrize("position", ["low", "high"])
def test_each_setting_resolves_a_point_across_its_grid(setting, position):
    # from 1 dB over the third level to 1 dB under the highest
    small = 13.0 + setting.nominal_db
    target = setting.p1db_levels[2] + 1 if position == "low" else setting.p1db_levels[-1] - 1
    saturation = saturation_for(target, small)
    gains = [rapp_gain(pin, small_db=small, saturation=saturation) for pin in setting.p1db_levels]
    result = records.compression_point(setting.p1db_levels, gains)
    assert result.reached
    assert result.p1db_dbm == pytest.approx(target, abs=0.15)


def test_step_within_tolerance_of_nominal_passes():
    step1 = records.SETTINGS[1]
    records.check_step(-6.0 + records.STEP_TOLERANCE_DB - 0.01, step1)
    records.check_step(-6.0 - records.STEP_TOLERANCE_DB + 0.01, step1)


@pytest.mark.parametrize("step", [0.0, 6.0, -12.0, -6.0 - 3.1])
def test_step_off_nominal_fails(step):
    with pytest.raises(MeasureError, match="did not take effect"):
        records.check_step(step, records.SETTINGS[1])


def test_commands_run_each_setting_in_its_own_folder(tmp_path):
    runs = records.commands("linearity", tmp_path)
    names = [name for name, _ in runs]
    assert len(names) == len(set(names)) == 2 * len(records.SETTINGS)
    outs = [command[command.index("--out") + 1] for _, command in runs]
    assert len(set(outs)) == len(outs)
    for (name, command), out in zip(runs, outs):
        bench, code = name.split("_")
        setting = next(setting for setting in records.SETTINGS if setting.code == code)
        assert Path(out) == tmp_path / name
        assert command[3] == f"records_{bench}"
        assert command[command.index("-j") + 1] == str(records.WORKERS) == "3"
        at = [command[index + 1] for index, word in enumerate(command) if word == "--at"]
        levels = setting.p1db_levels if bench == "p1db" else setting.twotone_levels
        assert at == [f"gs1_level={setting.gs1}", f"gs0_level={setting.gs0}", f"pin={records.level_list(levels)}"]
        corners = command[command.index("--corner") + 1]
        assert corners == ("tt,ss_cold,ff_hot" if bench == "p1db" else "tt")


def run_folder_name(corner, setting, pin):
    """The folder that signoff makes for --at gs1_level=.. --at gs0_level=.. --at pin=.."""
    return f"{corner}_gs0_level_{float(setting.gs0)}_gs1_level_{float(setting.gs1)}_pin_{float(pin)}"


def test_run_folders_in_level_order(tmp_path):
    setting = records.SETTINGS[1]
    for corner in ("tt", "ss_cold"):
        for pin in (-40, -8, 0):
            (tmp_path / run_folder_name(corner, setting, pin)).mkdir()
    folders = records.run_folders(tmp_path, "tt", setting, (0, -40, -8))
    assert [folder.name for folder in folders] == [run_folder_name("tt", setting, pin) for pin in (0, -40, -8)]


def test_run_folders_fail_on_a_missing_level(tmp_path):
    setting = records.SETTINGS[2]
    (tmp_path / run_folder_name("tt", setting, -40)).mkdir()
    with pytest.raises(MeasureError, match="for -30 dBm"):
        records.run_folders(tmp_path, "tt", setting, (-40, -30))


@pytest.mark.parametrize("code, other", [("01", "10"), ("10", "01"), ("11", "00")])
def test_run_folders_fail_on_a_run_of_another_setting(tmp_path, code, other):
    setting = next(setting for setting in records.SETTINGS if setting.code == code)
    wrong = next(setting for setting in records.SETTINGS if setting.code == other)
    (tmp_path / run_folder_name("tt", setting, -40)).mkdir()
    (tmp_path / run_folder_name("tt", wrong, -30)).mkdir()
    with pytest.raises(MeasureError, match=f"gs1 gs0 = {other}, among the runs of"):
        records.run_folders(tmp_path, "tt", setting, (-40, -30))


def test_run_folders_fail_on_a_missing_folder(tmp_path):
    with pytest.raises(MeasureError, match="no such folder"):
        records.run_folders(tmp_path / "none", "tt", records.SETTINGS[0], (-40,))


# a whole linearity run on synthetic files

EXTRACTED = "* lna_core, extracted by Magic\n"

# Each setting compresses at its own input level at tt, except step 3, which
# does not compress within its levels. Each setting has its own intercept.
P1DB_AT_TT = {"00": -17.5, "01": -16.5, "10": -15.0, "11": 5.0}
INTERCEPT = {"00": -8.0, "01": -6.0, "10": -5.0, "11": -4.5}
CORNER_GAIN = {"tt": 0.0, "ss_cold": -0.8, "ff_hot": 0.3}


def twotone_file(path, pin, gain_db, iip3, stop=30e-9, step=2e-12, noise=0.0):
    time = np.arange(0, stop + step / 2, step)
    fund = 10 ** ((pin + gain_db) / 20)
    im3 = 10 ** ((3 * pin + gain_db - 2 * iip3) / 20)
    out = 0.33 + fund * (np.sin(2 * np.pi * 5.15e9 * time) + np.sin(2 * np.pi * 5.25e9 * time))
    out += im3 * (np.sin(2 * np.pi * 5.05e9 * time) + np.sin(2 * np.pi * 5.35e9 * time))
    out += noise * np.random.default_rng(1).standard_normal(len(time))
    measure.write_wrdata(path, "time", time, {"v(out)": out})


def make_linearity_runs(build, steps=None):
    """Run folders and a run record as records.py run leaves them, with known answers."""
    steps = steps or {setting.code: setting.nominal_db for setting in records.SETTINGS}
    for setting in records.SETTINGS:
        small = 13.0 + steps[setting.code]
        for corner in records.P1DB_CORNERS:
            for pin in setting.p1db_levels:
                folder = build / f"p1db_{setting.code}" / "spec" / "records_p1db" / run_folder_name(corner, setting, pin)
                folder.mkdir(parents=True)
                (folder / "cells.spice").write_text(EXTRACTED)
                saturation = saturation_for(P1DB_AT_TT[setting.code], small)
                gain = rapp_gain(pin, small_db=small + CORNER_GAIN[corner], saturation=saturation)
                tone_file(folder / "p1db.dat", pin, gain, stop=12e-9)
        for pin in setting.twotone_levels:
            folder = build / f"twotone_{setting.code}" / "spec" / "records_twotone" / run_folder_name("tt", setting, pin)
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED)
            twotone_file(folder / "twotone.dat", pin, small, INTERCEPT[setting.code])
    record = {"commands": [], "seconds": 60.0, "state": "commit 0000000", "signoff": "signoff test", "error": None}
    for name, command in records.commands("linearity", build):
        record["commands"].append({"name": name, "command": " ".join(command), "seconds": 7.0, "exit": 0, "tail": ""})
    (build / "linearity.json").write_text(json.dumps(record))
    return record


@pytest.fixture(scope="module")
def linearity_runs(tmp_path_factory):
    build = tmp_path_factory.mktemp("runs") / "build"
    make_linearity_runs(build)
    return build


@pytest.fixture
def runs(linearity_runs, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(linearity_runs, build)
    return build


def run_linearity(build, doc):
    status = records.main(["linearity", "--measure-only", "--build", str(build), "--doc", str(doc)])
    return status, doc.read_text()


def test_linearity_of_known_runs(linearity_runs):
    record = records.load_record("linearity", linearity_runs)
    p1db, twotone = records.measure_linearity(linearity_runs, record)
    assert records.linearity_failures(p1db, twotone) == []
    for setting in records.SETTINGS:
        small = 13.0 + setting.nominal_db
        for corner in records.P1DB_CORNERS:
            compression = p1db[setting.code][corner][0]
            assert compression.small_signal_db == pytest.approx(small + CORNER_GAIN[corner], abs=0.01)
            if setting.code == "11":
                assert not compression.reached
            else:
                known = P1DB_AT_TT[setting.code] - CORNER_GAIN[corner]
                assert compression.p1db_dbm == pytest.approx(known, abs=0.15)
                saturation = saturation_for(P1DB_AT_TT[setting.code], small)
                gains = [rapp_gain(pin, small_db=small + CORNER_GAIN[corner], saturation=saturation)
                         for pin in setting.p1db_levels]
                interpolated = records.compression_point(setting.p1db_levels, gains).p1db_dbm
                assert compression.p1db_dbm == pytest.approx(interpolated, abs=0.01)
        sweep = twotone[setting.code][0]
        assert sweep.iip3_dbm == pytest.approx(INTERCEPT[setting.code], abs=0.02)
        assert sweep.held == len(setting.twotone_levels)
        full = twotone["00"][0]
        step = records.fundamental_offset(sweep) - records.fundamental_offset(full)
        assert step == pytest.approx(setting.nominal_db, abs=0.02)


def test_linearity_document_of_known_runs(linearity_runs, tmp_path):
    doc = tmp_path / "records.md"
    status, text = run_linearity(linearity_runs, doc)
    assert status == 0
    assert "FAILED" not in text
    assert "Run on commit 0000000" in text
    assert text.count("gs1_level=") == 8
    assert "| full (00) | tt | 13.00 | +0.00 | **-17.60**, between -18 and -16 |" in text
    assert "| full (00) | ss_cold | 12.20 | +0.00 | **-16.84**, between -18 and -16 |" in text
    assert "| step 2 (10) | ss_cold | 0.20 | -12.00 | **-14.26**, between -16 and -14 |" in text
    assert "| step 3 (11) | ff_hot | -4.70 | -18.00 | beyond the highest level, -10 dBm |" in text
    assert "#### step 3 (11), ff_hot\n" in text
    for setting in records.SETTINGS:
        assert f"| {setting.name} ({setting.code}) | {setting.nominal_db:+.2f} | **{INTERCEPT[setting.code]:.2f}** |" in text
    assert (tmp_path / "records" / "twotone.png").stat().st_size > 10000


def test_linearity_summary_for_the_datasheet(linearity_runs, tmp_path):
    status, _ = run_linearity(linearity_runs, tmp_path / "records.md")
    assert status == 0
    summary = json.loads((tmp_path / "records" / "linearity.json").read_text())
    assert summary["state"] == "commit 0000000"
    assert summary["tone_ghz"] == pytest.approx(5.2)
    table = summary["p1db_dbm"]
    assert table["00"]["tt"] == pytest.approx(-17.60, abs=0.005)
    assert table["00"]["ss_cold"] == pytest.approx(-16.84, abs=0.005)
    assert table["10"]["ss_cold"] == pytest.approx(-14.26, abs=0.005)
    assert table["11"] == {"tt": None, "ss_cold": None, "ff_hot": None}


def test_setting_that_did_not_take_effect_fails(tmp_path):
    build = tmp_path / "build"
    make_linearity_runs(build, steps={"00": 0.0, "01": 0.0, "10": -12.0, "11": -18.0})
    status, text = run_linearity(build, tmp_path / "records.md")
    assert status == 1
    assert "| step 1 (01) | tt | failed |" in text
    assert "| step 1 (01) | failed |" in text
    assert "+0.00 dB from full, nominal -6 dB, so the setting did not take effect" in text
    assert "| step 2 (10) | tt | 1.00 | -12.00 |" in text


def test_a_missing_level_fails_only_its_corner(runs, tmp_path):
    setting = records.SETTINGS[2]
    folder = runs / "p1db_10" / "spec" / "records_p1db" / run_folder_name("ss_cold", setting, -14)
    (folder / "p1db.dat").unlink()
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    assert "| step 2 (10) | ss_cold | failed |" in text
    assert "p1db.dat: no such file" in text
    assert "| step 2 (10) | tt | 1.00 | -12.00 |" in text
    assert "| step 2 (10) | ff_hot | 1.30 | -12.00 |" in text
    assert text.count("FAILED") == 1
    table = json.loads((tmp_path / "records" / "linearity.json").read_text())["p1db_dbm"]
    assert table["10"]["ss_cold"] is None
    assert table["10"]["tt"] is not None


def test_a_garbled_two_tone_file_fails_its_setting(runs, tmp_path):
    setting = records.SETTINGS[3]
    path = runs / "twotone_11" / "spec" / "records_twotone" / run_folder_name("tt", setting, -20) / "twotone.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    assert "| step 3 (11) | failed |" in text
    assert "not a number" in text
    assert "#### step 3 (11)\n" not in text
    assert "#### step 2 (10)\n" in text


def test_im3_near_the_floor_fails_its_setting(runs, tmp_path):
    setting = records.SETTINGS[3]
    pin = setting.twotone_levels[0]
    path = runs / "twotone_11" / "spec" / "records_twotone" / run_folder_name("tt", setting, pin) / "twotone.dat"
    twotone_file(path, pin, 13.0 + setting.nominal_db, INTERCEPT["11"], noise=1e-4)
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    assert "| step 3 (11) | failed |" in text
    assert "over the numerical floor, needs 40 dB" in text


def test_a_failed_command_fails_its_setting_and_not_the_others(runs, tmp_path):
    path = runs / "linearity.json"
    record = json.loads(path.read_text())
    for item in record["commands"]:
        if item["name"] == "p1db_01":
            item["exit"], item["tail"] = 1, "1 of 27 runs failed: ngspice: timestep too small"
    path.write_text(json.dumps(record))
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    for corner in records.P1DB_CORNERS:
        assert f"| step 1 (01) | {corner} | failed |" in text
    assert "exited 1: 1 of 27 runs failed: ngspice: timestep too small" in text
    assert "| step 1 (01) | -6.00 |" in text


def test_a_run_left_out_of_the_record_fails(runs, tmp_path):
    path = runs / "linearity.json"
    record = json.loads(path.read_text())
    record["commands"] = [item for item in record["commands"] if item["name"] != "twotone_00"]
    path.write_text(json.dumps(record))
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    assert "| full (00) | failed |" in text
    assert "the run twotone_00 was not made" in text
    # every lower setting's step is judged against full
    for setting in records.SETTINGS[1:]:
        assert f"| {setting.name} ({setting.code}) | failed |" in text
    assert "the full setting failed in the two-tone sweep" in text


def test_a_garbled_run_record_fails(runs, tmp_path):
    (runs / "linearity.json").write_text('{"commands": [{"name": "p1db_00"}], "seconds": 1')
    status, text = run_linearity(runs, tmp_path / "records.md")
    assert status == 1
    assert "unreadable run record" in text


# wideband

def band_pass(freq, center=4.4e9, quality=0.5, gain_db=15.0):
    ratio = freq / center
    response = (1j * ratio / quality) / (1 - ratio ** 2 + 1j * ratio / quality)
    return 10 ** (gain_db / 20) * response


def known_edges(center=4.4e9, quality=0.5):
    root = np.sqrt(1 + 1 / (4 * quality ** 2))
    return center * (root - 1 / (2 * quality)), center * (root + 1 / (2 * quality))


def test_band_edges_of_a_known_band_pass():
    freq = np.logspace(8, np.log10(20e9), 200)
    gain = measure._db20(band_pass(freq))
    peak_freq, peak, low, high = records.band_edges(freq, gain)
    low_known, high_known = known_edges()
    assert peak == pytest.approx(15.0, abs=0.01)
    assert low == pytest.approx(low_known, rel=0.005)
    assert high == pytest.approx(high_known, rel=0.005)


def test_band_least_takes_an_edge_or_an_inner_dip():
    freq = np.array([2e9, 3e9, 4e9, 5e9, 7e9])
    assert records.band_least(freq, np.array([10.0, 11.0, 15.0, 14.0, 9.0]))[0] == 6e9
    assert records.band_least(freq, np.array([10.0, 15.0, 12.0, 14.0, 15.0])) == (4e9, 12.0)


def test_band_edges_outside_the_sweep_are_none():
    freq = np.logspace(np.log10(2.5e9), np.log10(8e9), 60)
    gain = measure._db20(band_pass(freq))
    _, _, low, high = records.band_edges(freq, gain)
    assert low is None and high is None


def wide_files(folder, stop=20e9):
    freq = np.logspace(8, np.log10(stop), 116)
    source = np.full(len(freq), 1.0 + 0j)
    vectors = {"v(src)": source, "v(rfin)": source * (1 + 0.1) / 2, "v(out)": band_pass(freq) * source / 2}
    measure.write_wrdata(folder / "wide_ac.dat", "frequency", freq, vectors)
    # F = 2 (3.01 dB) over the whole sweep
    inoise = np.full(len(freq), np.sqrt(4 * measure.BOLTZMANN * measure.T0 * measure.Z0))
    measure.write_wrdata(folder / "wide_noise.dat", "frequency", freq, {"inoise_spectrum": inoise})
    return (measure.read_wrdata(folder / "wide_ac.dat", "frequency"),
            measure.read_wrdata(folder / "wide_noise.dat", "frequency"))


def test_wideband_of_a_known_response(tmp_path):
    result = records.wideband(*wide_files(tmp_path))
    low_known, high_known = known_edges()
    _, _, low, high = records.band_edges(result.freq, result.gain_db)
    assert low == pytest.approx(low_known, rel=0.01)
    assert high == pytest.approx(high_known, rel=0.01)
    assert records.at_frequency(result.freq, result.s11_db, 5e9) == pytest.approx(-20.0, abs=0.01)
    assert records.at_frequency(result.freq, result.nf_db, 5e9) == pytest.approx(3.01, abs=0.01)
    least_freq, least = records.band_least(result.freq, result.gain_db)
    assert least_freq == 3.1e9
    assert least == pytest.approx(measure._db20(band_pass(np.array([3.1e9])))[0], abs=0.01)


def test_wideband_fails_on_a_short_sweep(tmp_path):
    ac, _ = wide_files(tmp_path)
    short = tmp_path / "short"
    short.mkdir()
    _, noise = wide_files(short, stop=10e9)
    with pytest.raises(MeasureError, match="needs"):
        records.wideband(ac, noise)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(CASES / "garbled.dat", "frequency")


@pytest.mark.parametrize("name, reason", [
    ("cells_extracted.spice", None),
    ("cells_schematic.spice", "not the extracted netlist"),
    ("cells_truncated.spice", "no lna_core among the cells"),
    (None, "no such file"),
])
def test_records_take_only_extracted_runs(tmp_path, name, reason):
    if name:
        (tmp_path / "cells.spice").write_bytes((ROOT / "tests" / "cases" / "measure" / name).read_bytes())
    if reason is None:
        records.check_extracted(tmp_path)
    else:
        with pytest.raises(MeasureError, match=reason):
            records.check_extracted(tmp_path)


# command line

def test_missing_runs_write_a_failed_section(tmp_path):
    doc = tmp_path / "records.md"
    status = records.main(["wideband", "--measure-only", "--build", str(tmp_path / "none"), "--doc", str(doc)])
    text = doc.read_text()
    assert status != 0
    assert text.startswith("<!-- Generated by design/records.py")
    assert "FAILED:" in text and "no such file" in text


def test_a_missing_data_file_fails_and_keeps_the_other_section(tmp_path):
    doc = tmp_path / "records.md"
    build = tmp_path / "build"
    build.mkdir()
    record = {"commands": [{"name": "wideband", "command": "signoff sim", "seconds": 5.0, "exit": 0}], "seconds": 5.0,
              "state": "commit 0000000", "signoff": "signoff test"}
    (build / "wideband.json").write_text(json.dumps(record))
    records.write_section(doc, "linearity", ["## Linearity", "", "IIP3 kept.", ""])
    for corner in records.WIDE_CORNERS:
        for bench in ("records_wide_ac", "records_wide_noise"):
            folder = build / "wideband" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* lna_core, extracted by Magic\n")
    status = records.main(["wideband", "--measure-only", "--build", str(build), "--doc", str(doc)])
    text = doc.read_text()
    assert status == 1
    assert "IIP3 kept." in text
    assert "FAILED:" in text and "wide_ac.dat: no such file" in text
