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


def run_text(text, tmp_path, capsys):
    codes = tmp_path / "codes.csv"
    codes.write_text(text)
    status = main([str(codes), "--limits", str(LIMITS)])
    return status, capsys.readouterr().out


def test_double_gain_and_offset_error(tmp_path, capsys):
    status, out = run_text("level,code\nhigh,375\nlow,125\n", tmp_path, capsys)
    assert status == 1
    assert "gain_counts_per_na = 1\n" in out
    assert "offset_counts = 0\n" in out
    assert "gain_error_pct = 100\n" in out
    assert "offset_error_counts = 150\n" in out


def test_known_codes_give_known_gain_and_offset(capsys):
    status, figures, captured = run("tester_known.csv", capsys)
    assert status == 0
    assert figures["gain_counts_per_na"] == pytest.approx(0.52)
    assert figures["offset_counts"] == pytest.approx(140.0)
    assert figures["gain_error_pct"] == pytest.approx(4.0)
    assert figures["offset_error_counts"] == pytest.approx(10.0)
    assert captured.out.splitlines()[-1] == "PASS"


def test_offset_far_from_nominal_fails(capsys):
    status, figures, captured = run("tester_offset_low.csv", capsys)
    assert status == 1
    assert figures["gain_counts_per_na"] == pytest.approx(0.5)
    assert figures["offset_counts"] == pytest.approx(17.5)
    assert figures["offset_error_counts"] == pytest.approx(132.5)
    assert captured.out.splitlines()[-1].startswith("FAIL: offset error")


@pytest.mark.parametrize("case, status, offset", [
    ("tester_offset_inside_high.csv", 0, 164.5),
    ("tester_offset_outside_high.csv", 1, 165.5),
    ("tester_offset_inside_low.csv", 0, 135.5),
    ("tester_offset_outside_low.csv", 1, 134.5),
    ("tester_offset_at_limit.csv", 0, 165.0),
])
def test_offset_limit_on_both_sides(case, status, offset, capsys):
    code, figures, captured = run(case, capsys)
    assert code == status
    assert figures["gain_counts_per_na"] == pytest.approx(0.5)
    assert figures["offset_counts"] == pytest.approx(offset)
    verdict = captured.out.splitlines()[-1]
    if status == 0:
        assert verdict == "PASS"
    else:
        assert verdict.startswith("FAIL: offset error")


# REPEATED ROWS
def test_spread_at_limit_passes_on_the_mean(capsys):
    status, figures, captured = run("tester_spread_at_limit.csv", capsys)
    assert status == 0
    assert figures["spread_low_counts"] == 3
    assert figures["spread_high_counts"] == 0
    assert figures["gain_counts_per_na"] == pytest.approx((339 - 637 / 3) / 250)
    assert captured.out.splitlines()[-1] == "PASS"


@pytest.mark.parametrize("case, level, spread, low, high", [
    ("tester_spread_past_limit.csv", "high", 4, 337, 341),
    ("tester_spread_far.csv", "high", 62, 306, 368),
])
def test_spread_past_limit_fails(case, level, spread, low, high, capsys):
    status, figures, captured = run(case, capsys)
    assert status == 1
    assert figures[f"spread_{level}_counts"] == spread
    assert captured.out.splitlines()[-1] == (f"FAIL: {level} level rows spread {spread} counts ({low} to {high}), "
                                             "more than 3: repeats of one level disagree")


def test_spread_of_the_low_level_fails(tmp_path, capsys):
    status, out = run_text("level,code\nlow,215\nhigh,340\nlow,211\n", tmp_path, capsys)
    assert status == 1
    assert "spread_low_counts = 4\n" in out
    assert out.splitlines()[-1].startswith("FAIL: low level rows spread 4 counts (211 to 215)")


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
    ("tester_fractional_code.csv", "code 213.5 is not a whole number"),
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


def test_limits_without_offset_limit_exit_2(capsys):
    status, figures, captured = run("tester_nominal.csv", capsys, CASES / "tester_limits_no_offset.toml")
    assert status == 2
    assert figures == {}
    assert "limits.offset_error_counts" in captured.err


def test_limits_without_spread_limit_exit_2(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("\n".join(line for line in LIMITS.read_text().split("\n") if not line.startswith("spread_counts")))
    status, figures, captured = run("tester_nominal.csv", capsys, limits)
    assert status == 2
    assert figures == {}
    assert "limits.spread_counts" in captured.err


@pytest.mark.parametrize("key", ["gain_error_pct", "offset_error_counts", "spread_counts"])
def test_limits_that_are_not_positive_exit_2(key, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace(f"{key} = ", f"{key} = -"))
    status, _, captured = run("tester_nominal.csv", capsys, limits)
    assert status == 2
    assert f"limits.{key} must be positive" in captured.err


def test_command_line_exit_codes():
    command = [sys.executable, "-m", "sairamp.tester"]
    good = subprocess.run(command + [str(CASES / "tester_nominal.csv"), "--limits", str(LIMITS)],
                          cwd=ROOT, capture_output=True, text=True)
    garbled = subprocess.run(command + [str(CASES / "tester_garbled_code.csv"), "--limits", str(LIMITS)],
                             cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.strip().endswith("PASS")
    assert garbled.returncode == 2 and garbled.stdout == ""
