import subprocess
import sys
from pathlib import Path

import pytest

from sairamp.tester import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "tester.toml"


def run(case, capsys, limits=LIMITS):
    status = main([str(CASES / case), "--limits", str(limits)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured


# KNOWN CODES
def test_nominal_codes_pass(capsys):
    status, figures, captured = run("tester_nominal.csv", capsys)
    assert status == 0
    assert figures["gain_counts_per_na"] == pytest.approx(0.5)
    assert figures["offset_counts"] == pytest.approx(150.0)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_error_counts"] == pytest.approx(0.0, abs=1e-9)
    assert captured.out.splitlines()[-1] == "PASS"


def test_low_gain_fails(capsys):
    status, figures, captured = run("tester_low_gain.csv", capsys)
    assert status == 1
    assert figures["gain_counts_per_na"] == pytest.approx(0.4)
    assert figures["offset_counts"] == pytest.approx(150.0)
    assert figures["gain_error_pct"] == pytest.approx(20.0)
    assert captured.out.splitlines()[-1].startswith("FAIL")


def test_double_gain_and_offset_error(tmp_path, capsys):
    codes = tmp_path / "codes.csv"
    codes.write_text("level,code\nhigh,375\nlow,125\n")
    status = main([str(codes), "--limits", str(LIMITS)])
    out = capsys.readouterr().out
    assert status == 1
    assert "gain_counts_per_na = 1\n" in out
    assert "offset_counts = 0\n" in out
    assert "gain_error_pct = 100\n" in out
    assert "offset_error_counts = 150\n" in out


def test_swapped_levels_fail(capsys):
    status, figures, captured = run("tester_swapped.csv", capsys)
    assert status == 1
    assert figures["gain_counts_per_na"] < 0
    assert "swapped" in captured.out.splitlines()[-1]


# BAD INPUT
@pytest.mark.parametrize("case, message", [
    ("tester_missing_code.csv", "'code' column"),
    ("tester_missing_level.csv", "'level' column"),
    ("tester_garbled_code.csv", "not a number"),
    ("tester_unknown_level.csv", "unknown level"),
    ("tester_no_high.csv", "no row for level 'high'"),
    ("no_such_file.csv", "cannot read codes"),
])
def test_bad_codes_exit_2(case, message, capsys):
    status, figures, captured = run(case, capsys)
    assert status == 2
    assert figures == {}
    assert message in captured.err


def test_bad_limits_exit_2(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("[levels]\nlow_na = 125.0\nhigh_na = 375.0\n[nominal]\ngain_counts_per_na = 0.5\n")
    status, _, captured = run("tester_nominal.csv", capsys, limits)
    assert status == 2
    assert "nominal.offset_counts" in captured.err


def test_command_line_exit_codes():
    command = [sys.executable, "-m", "sairamp.tester"]
    good = subprocess.run(command + [str(CASES / "tester_nominal.csv"), "--limits", str(LIMITS)],
                          cwd=ROOT, capture_output=True, text=True)
    garbled = subprocess.run(command + [str(CASES / "tester_garbled_code.csv"), "--limits", str(LIMITS)],
                             cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.strip().endswith("PASS")
    assert garbled.returncode == 2 and garbled.stdout == ""
