import re
import subprocess
import sys

import pytest

from atchain.characterise import corners
from conftest import ROOT

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def differences(committed, fresh):
    """Lines where the two files differ by more than 1% or 0.5 ps in a figure, or in anything else."""
    found = []
    committed_lines, fresh_lines = committed.splitlines(), fresh.splitlines()
    if len(committed_lines) != len(fresh_lines):
        return [f"{len(committed_lines)} lines against {len(fresh_lines)}"]
    for number, (old, new) in enumerate(zip(committed_lines, fresh_lines), 1):
        old_words, new_words = re.split(r'([\s,"();]+)', old), re.split(r'([\s,"();]+)', new)
        if len(old_words) != len(new_words):
            found.append(f"line {number}: {old.strip()} | {new.strip()}")
            continue
        for old_word, new_word in zip(old_words, new_words):
            if NUMBER.match(old_word) and NUMBER.match(new_word):
                if abs(float(old_word) - float(new_word)) > max(0.01 * abs(float(old_word)), 0.0005):
                    found.append(f"line {number}: {old_word} against {new_word}")
            elif old_word != new_word:
                found.append(f"line {number}: {old.strip()} | {new.strip()}")
                break
    return found


def test_differences_sees_a_figure_past_the_tolerance():
    assert differences('values ("0.100, 0.2000")', 'values ("0.1009, 0.2000")') == []
    assert differences('values ("0.100, 0.2000")', 'values ("0.1011, 0.2000")') == ["line 1: 0.100 against 0.1011"]
    assert differences("x : 0.0100;", "x : 0.0106;") == ["line 1: 0.0100 against 0.0106"]
    assert differences("timing_type : setup_rising;", "timing_type : hold_rising;")


def test_characterise_without_committed_liberty(tmp_path):
    out = tmp_path / "lib"
    command = [sys.executable, "-m", "atchain.characterise", "at_dffr_1", "--full",
               "--committed", str(tmp_path / "none"), "--out", str(out), "--work", str(tmp_path / "work"),
               "--command", "make characterise"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for corner in corners.CORNERS:
        name = f"atchain_{corner.name}.lib"
        found = differences((ROOT / "lib" / name).read_text(), (out / name).read_text())
        assert not found, f"{name}: " + "; ".join(found[:10])
