import os
from pathlib import Path

import pytest

from sairamp import logic

CASES = Path(__file__).resolve().parent / "cases"
BENCH_NAMES = logic.BENCHES["sairamp_logic_tb"]
RESET_NAMES = logic.BENCHES["sairamp_logic_reset_tb"]


def case(name):
    return (CASES / name).read_text()


# KNOWN LOGS
def test_failing_bench_gives_its_counts():
    assert logic.read_counts(case("logic_bench_failing.log"), BENCH_NAMES) == {
        "conversions": 53, "checks": 17258, "failures": 12}


def test_reset_test_gives_its_count():
    assert logic.read_counts(case("logic_reset_unknown.log"), RESET_NAMES) == {"unknown_outputs": 2}


def test_each_name_takes_its_own_line():
    log = "unknown_outputs = 7\nfailures = 3\n"
    assert logic.read_count(log, "failures") == 3
    assert logic.read_count(log, "unknown_outputs") == 7


# MISSING AND GARBLED LOGS
def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="no line 'failures = N'"):
        logic.read_counts(case("logic_bench_missing.log"), BENCH_NAMES)


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.read_counts("", RESET_NAMES)


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_counts(case("logic_bench_garbled.log"), BENCH_NAMES)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures = nan", "failures =", "failures = 3 4"])
def test_count_that_is_not_a_whole_number_fails(line):
    with pytest.raises(logic.BenchError):
        logic.read_count(line + "\n", "failures")


def test_two_lines_of_one_figure_fail():
    with pytest.raises(logic.BenchError, match="2 lines"):
        logic.read_count("failures = 0\nfailures = 4\n", "failures")


def test_bench_that_ran_nothing_fails():
    with pytest.raises(logic.BenchError, match="ran nothing"):
        logic.read_counts(case("logic_bench_ran_nothing.log"), BENCH_NAMES)


def test_unsupported_construct_counts_only_in_the_project():
    assert logic.unsupported("tb/sairamp_logic_tb.sv:23: sorry: unpacked array parameters are not supported yet.")
    assert not logic.unsupported("/opt/kit/cells.v:3213: sorry: ifnone with an edge-sensitive path is not supported.")
    assert not logic.unsupported("tb/sairamp_logic_tb.sv:23: warning: a warning\n")


# THE WHOLE COMMAND, WITH STAND-INS FOR ICARUS
def fake_tools(tmp_path, monkeypatch, compile_status=0, bench_log="logic_bench_failing.log",
               reset_log="logic_reset_unknown.log", run_status=0):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text(
        '#!/bin/sh\nwhile [ $# -gt 0 ]; do [ "$1" = "-o" ] && touch "$2"; shift; done\n'
        f"exit {compile_status}\n")
    (tools / "vvp").write_text(
        f'#!/bin/sh\ncase "$2" in *reset*) cat "{CASES / reset_log}";; *) cat "{CASES / bench_log}";; esac\n'
        f"exit {run_status}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch)
    assert logic.main([str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "conversions = 53", "checks = 17258", "failures = 12", "unknown_outputs = 2"]
    assert (tmp_path / "run" / "sairamp_logic_reset_tb.log").read_text() == case("logic_reset_unknown.log")


def test_command_takes_the_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert logic.main([]) == 0
    assert (tmp_path / "signoff" / "sairamp_logic_tb.log").is_file()


def test_command_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def test_failed_compile_fails(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, compile_status=1)
    assert logic.main([str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err and "failures" not in captured.out


def test_crashed_run_fails(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, run_status=1)
    assert logic.main([str(tmp_path / "run")]) == 1
    assert "did not finish" in capsys.readouterr().err


def test_run_without_finish_fails(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, reset_log="references_garbled.txt")
    assert logic.main([str(tmp_path / "run")]) == 1
    assert "sairamp_logic_reset_tb did not finish" in capsys.readouterr().err


def test_missing_figure_fails_the_command(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, bench_log="logic_bench_missing.log")
    assert logic.main([str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "no line 'failures = N'" in captured.err and captured.out == ""
