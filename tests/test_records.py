import json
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

def tone_file(path, pin, gain_db, f0=5e9, stop=20e-9, step=2e-12):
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


def test_tone_gain_fails_when_the_source_is_not_at_the_level(tmp_path):
    trace = tone_file(tmp_path / "p1db.dat", -40, 12.5)
    with pytest.raises(MeasureError, match="source amplitude"):
        records.tone_gain(trace, -34)


def test_tone_gain_fails_on_an_unsettled_output(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    amplitude = records.source_amplitude(-20)
    growth = 1 + 0.2 * time / 20e-9
    vectors = {"v(src)": amplitude * np.sin(2 * np.pi * 5e9 * time),
               "v(out)": 0.1 * growth * np.sin(2 * np.pi * 5e9 * time)}
    measure.write_wrdata(tmp_path / "p1db.dat", "time", time, vectors)
    with pytest.raises(MeasureError, match="still moves"):
        records.tone_gain(measure.read_wrdata(tmp_path / "p1db.dat", "time"), -20)


def test_compression_point_of_a_known_limiter(tmp_path):
    pins = records.P1DB_LEVELS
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


def test_compression_point_fails_short_of_compression():
    with pytest.raises(MeasureError, match="does not reach"):
        records.compression_point([-40, -30, -20], [13.0, 12.95, 12.5])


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
    record = {"commands": [{"command": "signoff sim", "seconds": 5.0, "exit": 0}], "seconds": 5.0,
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
