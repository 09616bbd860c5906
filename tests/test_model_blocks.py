"""Measures of the model's block runs: a switch's charge, the loop's closing, the comparator."""
import math

import numpy as np
import pytest

from sairamp import model_blocks

T = 40e-9


def test_figures_are_read_once_each():
    log = "x = 1.5\ny_mv = -2e-3\nnoise\n"
    assert model_blocks.read_figures(log, ["x", "y_mv"]) == {"x": 1.5, "y_mv": -0.002}
    for bad, message in (("x = 1\nx = 2\n", "2 lines"), ("x = \n", "1 lines|0 lines|not a number"),
                         ("x = nan\n", "not finite"), ("", "0 lines")):
        with pytest.raises(model_blocks.BlockError, match=message):
            model_blocks.read_figures(bad, ["x"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.40 1e-9\n 0.41 2e-9\n 0.42 4e-9\n")
    rises, currents = model_blocks.read_sweep(path, 0.40)
    assert rises == pytest.approx((0.0, 0.01, 0.02)) and currents == pytest.approx((1e-9, 2e-9, 4e-9))
    path.write_text(" 0.40 1e-9 0.40\n 0.41 2e-9 0.41\n 0.42 4e-9 0.42\n")
    with pytest.raises(model_blocks.BlockError, match="columns"):
        model_blocks.read_sweep(path, 0.40)
    path.write_text(" 0.40 1e-9\n 0.41 two\n 0.42 4e-9\n")
    with pytest.raises(model_blocks.BlockError, match="not a table"):
        model_blocks.read_sweep(path, 0.40)
    with pytest.raises(model_blocks.BlockError, match="no such file"):
        model_blocks.read_sweep(tmp_path / "absent.txt", 0.40)


def pulse_current(charge, before, after, event=600e-9):
    """A held node's current: before, then a 2 ns pulse of the given charge, then after."""
    time = np.arange(0, 1200e-9, 0.5e-9)
    current = np.where(time < event, before, after)
    current = current + np.where((time >= event) & (time < event + 2e-9), charge / 2e-9, 0.0)
    return time, current


@pytest.mark.parametrize("charge", [5e-15, -3e-15])
def test_step_charge_of_an_event_between_two_steady_currents(charge):
    time, current = pulse_current(charge, 2e-9, -300e-9)
    # the current's step falls on a sample, which the trapezoid splits: 0.08 fC of the 12 fC count
    assert model_blocks.step_charge(time, current, 600e-9) == pytest.approx(charge, abs=0.1e-15)


def test_step_charge_needs_points_on_both_sides():
    time, current = pulse_current(1e-15, 0.0, 0.0)
    with pytest.raises(model_blocks.BlockError, match="fewer than three points"):
        model_blocks.step_charge(time, current, 1150e-9)


def test_loop_charge_from_the_balance_of_ctiain():
    # 18 pF on ctiain, 16 pF of C_int, 300 nA out of ctiain, and -4 fC when the loop closes
    close, charge = 1400e-9, -4e-15
    time = np.arange(0, 1800e-9, 0.5e-9)
    after = time >= close
    ctiain = np.where(after, 0.42 - 1.5e-3, 0.42)
    moved = (18e-12 * (ctiain - 0.42) + 300e-9 * np.where(after, time - close, 0) - np.where(after, charge, 0)) / 16e-12
    ctiaout = 0.72 + moved
    found = model_blocks.loop_charge(time, ctiain, ctiaout, close, 18e-12, 16e-12, 300e-9)
    assert found == pytest.approx(charge, abs=0.01e-15)


SCHEDULE = {"up": 400e-9, "turn": 2000e-9, "down_end": 3600e-9, "lag0": 4400e-9, "lag1": 6410e-9, "lag2": 8420e-9,
            "lag3": 10430e-9, "up_clock": 870e-9, "down_clock": 2470e-9, "lag0_clock": 5110e-9, "lag1_clock": 7110e-9,
            "lag2_clock": 9110e-9, "lag3_clock": 11150e-9}


def comparator_run(offset, lag, slow=0.3e-3, fast=0.75e-3):
    """Input and decisions of a comparator that decides high at edge k when its input a lag of
    clocks earlier stood above offset, on the ramps of the model's comparator deck."""
    time = np.arange(0, 12000e-9, 0.25e-9)
    clocks = time / T
    difference = np.full_like(time, -20e-3)
    up, turn, end = (SCHEDULE[name] / T for name in ("up", "turn", "down_end"))
    rising = (clocks >= up) & (clocks < turn)
    difference[rising] = -6e-3 + slow * (clocks[rising] - up)
    falling = (clocks >= turn) & (clocks < end)
    difference[falling] = -6e-3 + slow * (turn - up) - slow * (clocks[falling] - turn)
    windows = [(SCHEDULE["up_clock"], SCHEDULE["turn"]), (SCHEDULE["down_clock"], SCHEDULE["down_end"])]
    for index in range(4):
        start = SCHEDULE[f"lag{index}"] / T
        ramp = (clocks >= start) & (clocks < start + 40)
        difference[ramp] = -21e-3 + fast * (clocks[ramp] - start)
        windows.append((SCHEDULE[f"lag{index}_clock"], SCHEDULE[f"lag{index}"] + 1600e-9))
    decision = np.zeros_like(time)
    level = 0.0
    for edge in range(int(time[-1] / T)):
        if any(first <= edge * T < last for first, last in windows):
            level = 1.2 if np.interp((edge - lag) * T, time, difference) > offset else 0.0
        decision[(time >= edge * T + 2e-9) & (time < (edge + 1) * T + 2e-9)] = level
    return time, difference, decision


@pytest.mark.parametrize("offset, lag", [(-0.5e-3, 3.6), (0.4e-3, 2.2)])
def test_comparator_offset_and_delay_of_a_known_comparator(offset, lag):
    time, difference, decision = comparator_run(offset, lag)
    found = model_blocks.comparator(time, difference, decision, SCHEDULE, 0.6)
    assert found["offset_v"] == pytest.approx(offset, abs=0.16e-3)
    assert found["delay_counts"] == pytest.approx(lag + offset / 0.75e-3, abs=0.15)
    assert found["lag_counts"] == pytest.approx(lag, abs=0.3)
    assert found["slope_v"] == pytest.approx(0.75e-3, rel=1e-6)


def test_comparator_that_never_decides_fails():
    time, difference, decision = comparator_run(0.0, 3.0)
    with pytest.raises(model_blocks.BlockError, match="no rising decision"):
        model_blocks.comparator(time, difference, np.zeros_like(decision), SCHEDULE, 0.6)


def test_comparator_deck_takes_the_corners_levels():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model as bench
    text = bench.with_levels(bench.deck("model_comparator.sp", "* header", "* cells"), 0.392013, 0.667506)
    assert ".param vref_level=0.392013 vth_level=0.667506" in text and bench.LEVELS_LINE not in text
    with pytest.raises(SystemExit, match="has no line"):
        bench.with_levels("* a deck without the line\n", 0.4, 0.7)
