import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import two_pass  # noqa: E402
import two_tone  # noqa: E402


def test_each_level_sets_its_own_pin_after_the_decks():
    title, circuit, control = two_pass.split_deck((ROOT / "benches" / "iip3.sp").read_text())
    lines = two_tone.level_deck(title, circuit, control, -45.0, "benches/iip3.sp")
    at = lines.index(".param pin_dbm=-45")
    assert lines[at - 1] == ".param pin_dbm=-40"
    assert lines[at + 1].startswith(".param tone_v=")
    assert lines[-1] == ".endc" and "wrdata iip3.dat out" in lines


@pytest.mark.parametrize("pin, volts", [(-45, 3.5566e-3), (-35, 11.247e-3)])
def test_tone_amplitude_follows_the_level(tmp_path, pin, volts):
    # ngspice evaluates the deck's own .param lines: sqrt(8 Rs P) a tone
    title, circuit, control = two_pass.split_deck((ROOT / "benches" / "iip3.sp").read_text())
    params = [line for line in circuit if line.startswith(".param")]
    lines = two_tone.level_deck(title, params + ["vtone tone 0 {tone_v}", "rtone tone 0 1k"],
                                [".control", "op", "print v(tone)", ".endc"], pin, "benches/iip3.sp")
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^v\(tone\) = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    assert float(found[0]) == pytest.approx(volts, rel=1e-4)


def test_deck_without_a_level_is_refused():
    title, circuit, control = two_pass.split_deck((ROOT / "benches" / "iip3.sp").read_text())
    circuit = [line for line in circuit if not line.startswith(".param pin_dbm")]
    with pytest.raises(two_pass.BenchError, match="no .param pin_dbm"):
        two_tone.level_deck(title, circuit, control, -45.0, "benches/iip3.sp")


def test_level_folders_are_apart():
    folders = {two_tone.level_folder("/run", pin) for pin in (-45.0, -40.0, -35.0)}
    assert folders == {Path("/run/pin_-45"), Path("/run/pin_-40"), Path("/run/pin_-35")}


def test_repeated_levels_are_refused(capsys):
    with pytest.raises(SystemExit):
        two_tone.main(["benches/iip3.sp", "--pin", "-45", "-45", "-35"])
    assert "input levels repeat" in capsys.readouterr().err
