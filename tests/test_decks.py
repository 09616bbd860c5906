"""Decks of the command benches and the runs that take them."""
import math
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import conversions  # noqa: E402


def pwl_times(line):
    values = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    return [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value) for value in values[0::2]]


def test_ns_keeps_one_nanosecond_steps_past_ten_microseconds():
    assert conversions.ns(14.46e-6) != conversions.ns(14.461e-6)
    assert conversions.ns(40e-9) == "40.000n"


def test_start_pulses_rise_in_time_at_every_start():
    starts = [240e-9, 10480e-9]
    times = pwl_times(conversions.start_pulses(starts))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(times) == 1 + 4 * len(starts)


def test_operating_point_is_taken_in_the_reset_state():
    rig = (Path(conversions.ROOT) / "benches/rig.spice").read_text()
    forced = re.search(r"(?m)^\.ic v\(xchannel\.rst_buffered\).*$", rig)[0]
    assert "v(xchannel.rst_buffered)={vdd}" in forced and "v(xchannel.hold_buffered)={vdd}" in forced
    assert "v(ctiain)" not in rig


def test_plain_deck_takes_header_and_netlist_after_its_title(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(
        ".subckt top a b\nxcore a b core\n.ends top\n.subckt core a b\nr1 a b 1k\n.ends core\n")
    deck.write_text("bench title\n.include ../spice/top.spice\nv1 a 0 1\n.end\n")
    text = conversions.plain_deck(deck, "* header", "* cells\n.SUBCKT core a b\nc1 a b 1p\n.ends\n")
    lines = text.split("\n")
    assert lines[:2] == ["bench title", "* header"]
    assert text.count(".subckt top") == 1 and "xcore a b core" in text
    # the netlist's own core stands, the included copy is left out
    assert "r1 a b 1k" not in text and "c1 a b 1p" in text
    assert text.index("v1 a 0 1") > text.index(".ends top")


def test_plain_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include nowhere.spice\n")
    with pytest.raises(SystemExit, match="nowhere.spice is missing"):
        conversions.plain_deck(deck, "* header", "* cells")


def test_test_mode_deck_ends_two_clocks_after_the_second_code():
    deck = conversions.test_mode_deck("* header", "* cells")
    control = deck.split(".control")[1].split("\n")
    assert control[2:8] == ["stop when time gt 11480n when v(done) gt 0.6", "run", "delete all",
                            "let run_end = time[length(time) - 1] + 80n", "stop when time gt $&run_end", "resume"]
    assert control.count("run") == 1


def test_power_deck_averages_from_start_to_done():
    deck = conversions.analog_power_deck("* header", "* cells")
    assert "avg i(vvdd) from=240n to=$&done_at" in deck
    assert "td=" not in deck.split(".control")[0]


DECK = "* t\n.option reltol=1e-4\n.tran 20n 1u\n.control\nset num_threads=1\nrun\nmeas tran x find v(a) at=1n\n.endc\n"


def test_fast_step_control_comes_before_the_analysis_and_the_run():
    lines = conversions.with_steps(DECK, conversions.ATTEMPTS[0]).split("\n")
    assert lines.index(".options reltol=2e-4 chgtol=1e-13") == lines.index(".tran 20n 1u") - 1
    assert lines.index("set xtrtol=7") == lines.index("run") - 1
    assert lines.count("set xtrtol=7") == 1


def test_careful_step_control_leaves_the_deck_as_written():
    assert conversions.with_steps(DECK, conversions.CAREFUL) == DECK
    assert ".options gmin=1e-11\n.tran 20n 1u\n" in conversions.with_steps(DECK, conversions.CAREFUL_GMIN)


def test_step_controls_go_from_fast_to_careful():
    assert conversions.ATTEMPTS == (conversions.FAST, conversions.FAST_FINE_CHARGE, conversions.CAREFUL,
                                    conversions.CAREFUL_GMIN)
    lines = conversions.with_steps(DECK, conversions.FAST_FINE_CHARGE).split("\n")
    assert ".options reltol=2e-4" in lines and "set xtrtol=7" in lines and "chgtol" not in "\n".join(lines)


def test_deck_without_analysis_is_unchanged():
    assert conversions.with_steps("* t\n.end\n", conversions.ATTEMPTS[0]) == "* t\n.end\n"


def test_a_collapsed_step_is_told_from_other_stops():
    assert conversions.stopped_early("doAnalyses: TRAN:  Timestep too small; time = 1.16e-05")
    assert not conversions.stopped_early("Error: measure  done_at0  when(WHEN) : out of interval")
    assert not conversions.stopped_early("")


def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_run_that_collapses_is_run_again_at_the_header_charge_tolerance(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 'if grep -q chgtol "$2"; then echo "doAnalyses: TRAN:  Timestep too small"; else echo "x = 1.5"; fi\n')
    assert conversions.run_deck(DECK, tmp_path, "deck", ["x"]) == ({"x": 1.5}, 2)
    assert (tmp_path / "deck.attempt1.log").is_file()


def test_run_that_collapses_under_both_fast_controls_is_run_again_with_the_careful_one(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 'if grep -q xtrtol "$2"; then echo "doAnalyses: TRAN:  Timestep too small"; else echo "x = 1.5"; fi\n')
    assert conversions.run_deck(DECK, tmp_path, "deck", ["x"]) == ({"x": 1.5}, 3)
    assert (tmp_path / "deck.attempt2.log").is_file()


def test_run_that_collapses_every_time_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "doAnalyses: TRAN:  Timestep too small"\n')
    with pytest.raises(SystemExit, match="ngspice failed on deck"):
        conversions.run_deck(DECK, tmp_path, "deck", ["x"])


def test_run_given_fewer_attempts_starts_with_the_first_of_them(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 'if grep -q xtrtol "$2"; then echo "doAnalyses: TRAN:  Timestep too small"; else echo "x = 2"; fi\n')
    assert conversions.run_deck(DECK, tmp_path, "deck", ["x"], attempts=conversions.ATTEMPTS[2:]) == ({"x": 2.0}, 1)
    assert not (tmp_path / "deck.attempt1.log").exists()


def test_mismatch_pair_shares_the_step_control_of_its_more_careful_deck(tmp_path, monkeypatch, capsys):
    # The mismatch-free deck (no _mismatch model section) stops under the fast control, the sample
    # does not; both must end on the careful control, with unequal codes kept apart.
    fake_ngspice(tmp_path, monkeypatch, '''if grep -q "mos_ss_mismatch" "$2"; then low=212; high=340; else low=213; high=339
  if grep -q xtrtol "$2"; then echo "doAnalyses: TRAN:  Timestep too small"; exit 0; fi; fi
for i in 0 1; do echo "ovr$i = 0"; echo "crossing$i = 100"; done
echo "code0 = $low"; echo "code1 = $high"; echo "hold_error_mv = 0.1"
''')
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_ss_mismatch\n.option reltol=1e-4\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    conversions.main("mc")
    out = capsys.readouterr().out
    assert "step_control = 3" in out
    assert "xtrtol" not in (tmp_path / "sample.sp").read_text()
    assert "sample_code_low = 212" in out and "nominal_code_low = 213" in out


def corner_times(source):
    return [float(value[:-1]) * 1e-12 for value in re.findall(r"(\d+p) 0", source)]


def test_edge_points_cover_each_back_ramp_and_nothing_else():
    starts = [240e-9, 19520e-9]
    times = corner_times(conversions.edge_source(conversions.clocked_windows(starts)))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(times) == 2 * 8 * (432 - 174 + 1)
    first = starts[0] + 174 * conversions.CLOCK
    assert times[0] == pytest.approx(first) and times[1] == pytest.approx(first + 0.5e-9)
    outside = [time for time in times if not any(a - 1e-12 < time < b + 22e-9 for a, b in conversions.clocked_windows(starts))]
    assert outside == []
    falling = [time for time in times if round(time * 1e12) % 40000 == 20000]
    assert len(falling) == 2 * (432 - 174 + 1)


def test_edge_window_ends_at_the_next_start():
    first, second = conversions.clocked_windows([240e-9, 8720e-9])
    assert first == pytest.approx((240e-9 + 174 * conversions.CLOCK, 8720e-9))
    assert second == pytest.approx((8720e-9 + 174 * conversions.CLOCK, 8720e-9 + 432 * conversions.CLOCK))


def test_committed_edge_files_match_their_conversions():
    for name, starts in conversions.EDGE_FILES.items():
        assert (Path(conversions.ROOT) / name).read_text() == conversions.edge_source(conversions.clocked_windows(starts))
    # The ovr deck holds its third start high over several edges, so its edges follow the logic, not the pulse.
    for name in ("test_mode", "power_analog", "channel"):
        deck = (Path(conversions.ROOT) / f"benches/{name}.sp").read_text()
        edges = re.search(r"(?m)^\.include (edges_\w+\.spice)$", deck)[1]
        assert start_edges(deck) == pytest.approx(conversions.EDGE_FILES[f"benches/{edges}"])


def start_edges(deck):
    """The clock edges (k * 40 ns) inside each high interval of a deck's vstart_plan."""
    text = re.search(r"(?ms)^vstart_plan start_plan 0 pwl\((.*?)\)", deck)[1].replace("+", " ")
    values = text.split()
    times = [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value) for value in values[0::2]]
    high = [value == "{vdd}" for value in values[1::2]]
    edges = []
    for (time, level), (later, next_level) in zip(zip(times, high), zip(times[1:], high[1:])):
        if level and next_level:
            edges.append(math.ceil(time / conversions.CLOCK) * conversions.CLOCK)
    return edges
