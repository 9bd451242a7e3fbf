"""Tests of scripts/datasheet.py on the small run of tests/cases/datasheet."""

import importlib.util
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = ("tt_sample_1", "tt_sample_2", "tt_sample_3")

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
sys.modules["datasheet"] = datasheet
_spec.loader.exec_module(datasheet)
measure = datasheet.measure

EXTRACTED = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core in out\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* sg13g2_buf_1\n* lna_core\n.subckt lna_core in out\n.ends\n"

# known answers of the data files below
GAIN_DB = 20 * math.log10(4.0)
S11_DB = 20 * math.log10(0.2)
NF_DB = 10 * math.log10(2.0)
MU = 0.75 / 0.15
WAKE_AMPLITUDE = 0.01
WAKE_EDGE = 5e-9
WAKE_TAU = 5e-9

# each setting's gain below full, flat, and its S11 and NF
SETTING_STEPS = (0.0, -5.5, -11.2, -16.9)
SETTING_S11 = (-9.0, -9.5, -10.0, -8.5)
SETTING_NF = (3.0, 9.0, 14.0, 18.0)


# case run

def write_data(folder, bench):
    if bench == "ac":
        freq = np.linspace(3.1e9, 6e9, 30)
        ones = np.ones(len(freq), dtype=complex)
        measure.write_wrdata(folder / "ac.dat", "frequency", freq,
                             {"v(src)": ones, "v(rfin)": 0.6 * ones, "v(out)": 2 * ones})
    elif bench == "noise":
        freq = np.linspace(3.1e9, 6e9, 30)
        inoise = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50) * np.ones(len(freq))
        measure.write_wrdata(folder / "noise.dat", "frequency", freq, {"inoise_spectrum": inoise})
    elif bench == "sparam":
        freq = np.logspace(8, math.log10(20e9), 40)
        ones = np.ones(len(freq), dtype=complex)
        measure.write_wrdata(folder / "sparam.dat", "frequency", freq,
                             {"S_1_1": 0.5 * ones, "S_2_1": 2 * ones, "S_1_2": 0 * ones, "S_2_2": 0.2 * ones})
    elif bench == "gainstep":
        freq = np.linspace(3.1e9, 6e9, 59)
        ones = np.ones(len(freq), dtype=complex)
        for number, (step, s11, nf) in enumerate(zip(SETTING_STEPS, SETTING_S11, SETTING_NF)):
            rfin = ones * (1 + 10 ** (s11 / 20)) / 2
            out = 2 * ones * 10 ** (step / 20)
            measure.write_wrdata(folder / f"gainstep{number}.dat", "frequency", freq,
                                 {"v(src)": ones, "v(rfin)": rfin, "v(out)": out})
            inoise = math.sqrt((10 ** (nf / 10) - 1) * 4 * measure.BOLTZMANN * measure.T0 * 50) * np.ones(len(freq))
            measure.write_wrdata(folder / f"gainstep_noise{number}.dat", "frequency", freq, {"inoise_spectrum": inoise})
    else:
        time = np.arange(0, 60e-9, 10e-12)
        enable = 1.2 * np.clip((time - WAKE_EDGE) / 50e-12 + 0.5, 0, 1)
        enable[time > 55e-9] = 0
        rise = np.where(time > WAKE_EDGE, 1 - np.exp(-(time - WAKE_EDGE) / WAKE_TAU), 0)
        out = WAKE_AMPLITUDE * rise * np.sin(2 * np.pi * 5e9 * time)
        measure.write_wrdata(folder / "wake.dat", "time", time, {"v(out)": out, "v(en)": enable})


def make_run(folder):
    shutil.copytree(CASES / "run", folder)
    for bench in ("ac", "noise", "sparam", "wake", "gainstep", "gainchange"):
        for where in CORNERS + (SAMPLES if bench == "ac" else ()):
            bench_folder = folder / "spec" / bench / where
            bench_folder.mkdir(parents=True)
            cells = SCHEMATIC if (bench, where) == ("noise", "ss_cold") else EXTRACTED
            (bench_folder / "cells.spice").write_text(cells.format(bench=bench))
            if where in CORNERS and bench != "gainchange":
                write_data(bench_folder, bench)
    return folder


def arguments(run, out, **changes):
    options = {"run": run, "model": CASES / "model", "frame": CASES / "frame.json", "out": out / "datasheet.md",
               "png": out / "datasheet", "limits": CASES / "limits.toml", "pending": CASES / "pending",
               "config": CASES / "config.toml", "linearity": CASES / "linearity.json"}
    options.update(changes)
    return [item for key, value in options.items() for item in (f"--{key}", str(value))]


def refused(capsys, argv, *words):
    assert datasheet.main(argv) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    return message


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    base = tmp_path_factory.mktemp("generated")
    run = make_run(base / "run")
    assert datasheet.main(arguments(run, base)) == 0
    return base


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


def table_line(text, row, where):
    prefix = f"| `{row}` | {where} |"
    found = [line for line in text.splitlines() if line.startswith(prefix)]
    assert len(found) == 1, prefix
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# margins and worst values

def test_margin_is_positive_when_met_for_min_and_max_rows():
    assert datasheet.margin({"min": 11}, 12.5) == pytest.approx(1.5)
    assert datasheet.margin({"min": 11}, 10.6) == pytest.approx(-0.4)
    assert datasheet.margin({"max": -7}, -9.0) == pytest.approx(2.0)
    assert datasheet.margin({"max": -7}, -6.5) == pytest.approx(-0.5)


def test_worst_sample_in_either_order():
    assert datasheet.worst({"min": 11}, [12.8, 11.6]) == 11.6
    assert datasheet.worst({"min": 11}, [11.6, 12.8]) == 11.6
    assert datasheet.worst({"max": -7}, [-9.5, -8.2]) == -8.2
    assert datasheet.worst({"max": -7}, [-8.2, -9.5]) == -8.2


def test_mismatch_rows_take_the_worst_whatever_the_file_order(run):
    corners, specs = datasheet.read_limits(CASES / "limits.toml")
    specs += datasheet.read_own_rows(CASES / "config.toml", corners)
    pending = datasheet.read_pending(CASES / "pending")
    values = datasheet.read_values(run / "spec" / "values.csv")
    for ordered in (values, dict(reversed(list(values.items())))):
        lines = datasheet.spec_lines(specs, corners, ordered, pending, run, run / "spec" / "values.csv")
        found = {line.spec["name"]: line for line in lines if "samples" in line.spec}
        assert found["gain_mismatch"].value == 11.6
        assert found["s11_mismatch"].value == -8.2
        assert found["gain_mismatch"].where == "tt, worst of 3 samples"


# curves with known answers

def test_curves_have_known_answers(run):
    _, gain, s11 = datasheet.ac_curves(measure.read_wrdata(run / "spec/ac/tt/ac.dat"))
    assert gain == pytest.approx(GAIN_DB)
    assert s11 == pytest.approx(S11_DB)
    _, nf = datasheet.nf_curve(measure.read_wrdata(run / "spec/noise/tt/noise.dat"))
    assert nf == pytest.approx(NF_DB)
    _, mu = datasheet.mu_curve(measure.read_wrdata(run / "spec/sparam/tt/sparam.dat"))
    assert mu == pytest.approx(MU)


def test_wake_envelope_starts_at_the_enable_edge(run):
    time, amplitude = datasheet.wake_envelope(measure.read_wrdata(run / "spec/wake/tt/wake.dat"))
    assert time[0] == pytest.approx(0.2e-9, abs=2e-12)
    assert amplitude[-1] == pytest.approx(WAKE_AMPLITUDE, rel=0.01)
    at_tau = np.argmin(np.abs(time - WAKE_TAU))
    assert amplitude[at_tau] == pytest.approx(WAKE_AMPLITUDE * (1 - math.exp(-0.98)), rel=0.03)


# the generated datasheet

def test_first_line_says_generated(generated):
    first = (generated / "datasheet.md").read_text().splitlines()[0]
    assert "generated by `scripts/datasheet.py` (`make datasheet`)" in first


def test_rows_carry_value_margin_and_netlist(generated):
    text = (generated / "datasheet.md").read_text()
    assert table_line(text, "gain_typ", "tt") == ["`gain_typ`", "tt", "at least 12 dB", "12.5", "+0.5",
                                                  "extracted", "met"]
    assert table_line(text, "gain", "ff_hot")[3:] == ["10.6", "-0.4", "extracted", "**missed**"]
    assert table_line(text, "s11", "ss_cold")[3:] == ["-6.5", "-0.5", "extracted", "**missed**"]
    assert table_line(text, "s11", "tt")[3:5] == ["-9", "+2"]
    assert table_line(text, "nf", "ss_cold")[5] == "schematic"
    assert table_line(text, "mu", "tt")[2] == "at least 1"
    assert table_line(text, "gain_mismatch", "tt, worst of 3 samples")[3:5] == ["11.6", "+0.6"]
    assert table_line(text, "s11_mismatch", "tt, worst of 3 samples")[3:5] == ["-8.2", "+1.2"]
    assert table_line(text, "nf_typ", "tt")[6] == "**missed** (stretch)"


def test_row_missing_from_the_run_reads_not_run_with_its_reason(generated):
    cells = table_line((generated / "datasheet.md").read_text(), "model_gain", "every corner")
    assert cells[3] == "not run"
    assert cells[6] == "not built: the model bench of the test case has not run"


def test_captions_name_the_run_and_the_tables_the_model_and_frame(generated):
    text = (generated / "datasheet.md").read_text()
    run_text = "`signoff run signoff/lna.toml` (signoff 1.6c, verdict OPEN) on the sources of commit"
    assert text.count(run_text) >= 4
    assert ("with the ac bench extracted at tt, ss_cold and ff_hot, and the noise bench extracted at tt "
            "and ff_hot and schematic at ss_cold") in text
    assert "| ss_cold | extracted | 0.18 | 0.22 |" in text
    assert "| 10 | 100 | 121 | 676 | 2.9 | 3.9 |" in text
    assert "| `lna_wiring` | the case's wiring item, listed as open |" in text


def test_plots_are_written_and_small(generated):
    pngs = sorted((generated / "datasheet").glob("*.png"))
    assert [png.name for png in pngs] == ["frame.png", "mu.png", "settings.png", "small_signal.png", "wake.png"]
    for png in pngs:
        assert 5_000 < png.stat().st_size < 150_000
        assert f"](datasheet/{png.name})" in (generated / "datasheet.md").read_text()


# gain step

def test_two_sided_rows_take_the_nearer_limit_in_either_order():
    spec = {"min": -7, "max": -5}
    assert datasheet.margin(spec, -5.6) == pytest.approx(0.6)
    assert datasheet.margin(spec, -7.3) == pytest.approx(-0.3)
    assert datasheet.worst(spec, [-5.6, -6.9]) == -6.9
    assert datasheet.worst(spec, [-6.9, -5.6]) == -6.9
    assert datasheet.worst(spec, [-5.2, -6.5]) == -5.2
    assert datasheet.limit_text(dict(spec, unit="dB")) == "-7 to -5 dB"


def test_own_rows_stand_in_the_gain_step_section(generated):
    text = (generated / "datasheet.md").read_text()
    step, performance = text.split("## Gain step")[1], text.split("## Gain step")[0]
    assert "step_6db" not in performance
    assert "| `step_6db` | tt | -7 to -5 dB | -5.6 | +0.6 | extracted | met |" in step
    assert "| `step_6db` | ss_cold | -7 to -5 dB | -7.3 | -0.3 | extracted | **missed** |" in step
    assert "| `setting_change` | ss_cold | at most 60 ns | 21.5 | +38.5 |" in step


def test_settings_table_has_known_answers(generated):
    text = (generated / "datasheet.md").read_text()
    assert "| 00 (full) | tt | | | | -9.00 | 3.00 | -21.5 |" in text
    assert "| 01 (step 1) | ss_cold | -5.50 | -5.50 | -5.50 | -9.50 | 9.00 | -18.5 |" in text
    assert "| 10 (step 2) | ff_hot | -11.20 | -11.20 | -11.20 | -10.00 | 14.00 | beyond the levels run |" in text
    assert "| 11 (step 3) | tt | -16.90 | -16.90 | -16.90 | -8.50 | 18.00 | beyond the levels run |" in text
    assert "(`tests/cases/datasheet/linearity.json`, commit 0000000)" in text


def test_every_table_row_has_its_header_cells(generated):
    header = None
    for line in (generated / "datasheet.md").read_text().splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = len(line.strip().strip("|").split("|"))
        if header is None:
            header = cells
        assert cells == header, line


def test_linearity_without_a_corner_fails(run, tmp_path, capsys):
    data = json.loads((CASES / "linearity.json").read_text())
    del data["p1db_dbm"]["01"]["ff_hot"]
    (tmp_path / "linearity.json").write_text(json.dumps(data))
    refused(capsys, arguments(run, tmp_path, linearity=tmp_path / "linearity.json"),
            "P1dB of setting 01 at ff_hot is missing")


def test_linearity_records_listed_as_pending_read_not_run(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text()
                       + "lna_records_linearity  the sweeps have not been run on this drawing\n")
    argv = arguments(run, tmp_path, linearity=tmp_path / "absent.json", pending=pending)
    assert datasheet.main(argv) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| 00 (full) | tt | | | | -9.00 | 3.00 | not run |" in text
    assert "`lna_records_linearity` in `signoff/pending`" in text


def test_missing_linearity_records_fail_unless_pending(run, tmp_path, capsys):
    refused(capsys, arguments(run, tmp_path, linearity=tmp_path / "absent.json"), "absent.json: no such file")


def test_missing_setting_file_fails(run, tmp_path, capsys):
    (run / "spec" / "gainstep" / "ff_hot" / "gainstep_noise2.dat").unlink()
    refused(capsys, arguments(run, tmp_path), "gainstep/ff_hot/gainstep_noise2.dat: no such file")


def test_own_row_missing_from_the_config_fails(run, tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text().split("[[spec]]")[0] + "[[spec]]"
                      + (CASES / "config.toml").read_text().split("[[spec]]")[2])
    refused(capsys, arguments(run, tmp_path, config=config), "rows ['step_6db'] are not in the limits")


# refused inputs

def test_changed_input_is_refused(run, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["inputs"]["tests/cases/datasheet/source.sp"] = "0" * 64
    (run / "report.json").write_text(json.dumps(report))
    refused(capsys, arguments(run, tmp_path), "tests/cases/datasheet/source.sp (changed)")
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_input_is_refused(run, tmp_path, capsys):
    report = json.loads((run / "report.json").read_text())
    report["inputs"]["benches/../tests/cases/datasheet/absent.sp"] = "0" * 64
    (run / "report.json").write_text(json.dumps(report))
    refused(capsys, arguments(run, tmp_path), "tests/cases/datasheet/absent.sp (missing)")


def test_missing_model_file_fails(run, tmp_path, capsys):
    models = tmp_path / "model"
    shutil.copytree(CASES / "model", models)
    (models / "ff_hot" / "model.json").unlink()
    refused(capsys, arguments(run, tmp_path, model=models), "ff_hot/model.json: no such file")
    assert not (tmp_path / "datasheet.md").exists()


def test_model_file_of_another_corner_fails(run, tmp_path, capsys):
    models = tmp_path / "model"
    shutil.copytree(CASES / "model", models)
    shutil.copy(models / "tt" / "model.json", models / "ss_cold" / "model.json")
    refused(capsys, arguments(run, tmp_path, model=models), "ss_cold/model.json: corner is not ss_cold")


def test_missing_frame_file_fails(run, tmp_path, capsys):
    refused(capsys, arguments(run, tmp_path, frame=tmp_path / "frame.json"), "frame.json: no such file")


def test_frame_file_without_power_fails(run, tmp_path, capsys):
    frame = json.loads((CASES / "frame.json").read_text())
    del frame["runs"][1]["p_avg_uw"]
    (tmp_path / "frame.json").write_text(json.dumps(frame))
    refused(capsys, arguments(run, tmp_path, frame=tmp_path / "frame.json"), "'p_avg_uw' is missing")


@pytest.mark.parametrize("line, words", [
    ("gain,ss_cold,11.2 dB,dB,schematic", "value '11.2 dB', not a number"),
    ("gain,ss_cold,11.2,dB", "has 4 fields, expected 5"),
    ("gain,ss_cold,nan,dB,schematic", "not finite"),
])
def test_garbled_values_line_fails(run, tmp_path, capsys, line, words):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,ss_cold,11.2,dB,schematic", line))
    refused(capsys, arguments(run, tmp_path), "values.csv: line 4", words)


def test_missing_corner_fails(run, tmp_path, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,ff_hot,10.6,dB,schematic\n", ""))
    refused(capsys, arguments(run, tmp_path), "values.csv: row gain lacks ['ff_hot']")


def test_missing_row_without_pending_reason_fails(run, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("lna_wiring   open\n")
    refused(capsys, arguments(run, tmp_path, pending=pending), "no value of row model_gain")


def test_missing_data_file_fails(run, tmp_path, capsys):
    (run / "spec" / "wake" / "ss_cold" / "wake.dat").unlink()
    refused(capsys, arguments(run, tmp_path), "wake/ss_cold/wake.dat: no such file")


def test_missing_cell_list_fails(run, tmp_path, capsys):
    (run / "spec" / "ac" / "tt_sample_2" / "cells.spice").unlink()
    refused(capsys, arguments(run, tmp_path), "ac/tt_sample_2/cells.spice: no such file")
