import numpy as np
import pytest

from sairamp.transfer import code_error, gain, ideal_code, monotonic


# IDEAL STAIRCASE
def test_ideal_code_known_points():
    currents = [0.0, 0.1, 100.0, 101.0, 200.0, 250.0, 499.0, 500.0]
    assert ideal_code(currents).tolist() == [150, 151, 200, 201, 250, 275, 400, 400]


def test_ideal_code_clips_both_ends():
    assert ideal_code([-100.0, -0.5, 600.0, 5000.0]).tolist() == [150, 150, 400, 400]


def test_ideal_code_follows_discharge_current():
    assert ideal_code([150.0], discharge_na=150.0).tolist() == [300]
    assert ideal_code([150.0]).tolist() == [225]


def test_ideal_code_on_a_boundary():
    # 150 * 5.94 / 297 is 3.0000000000000004 in floating point
    assert ideal_code([5.94], discharge_na=297.0).tolist() == [153]


def test_ideal_code_rejects_bad_input():
    with pytest.raises(ValueError):
        ideal_code([])
    with pytest.raises(ValueError):
        ideal_code([np.nan])
    with pytest.raises(ValueError):
        ideal_code(["ten"])
    with pytest.raises(ValueError):
        ideal_code([10.0], discharge_na=0.0)


# DISTANCE TO THE STAIRCASE
CURRENTS = [50.0, 150.0, 250.0, 350.0, 425.0]
IDEAL = [175, 225, 275, 325, 363]


def test_code_error_zero_on_ideal():
    assert ideal_code(CURRENTS).tolist() == IDEAL
    assert code_error(CURRENTS, IDEAL) == 0


@pytest.mark.parametrize("deltas, expected", [
    ([3, 0, 0, 0, -1], 3),
    ([-1, 0, 0, 0, 3], 3),
    ([0, -4, 0, 2, 0], 4),
    ([0, 2, 0, -4, 0], 4),
])
def test_code_error_picks_largest_either_order(deltas, expected):
    codes = [code + delta for code, delta in zip(IDEAL, deltas)]
    assert code_error(CURRENTS, codes) == expected


def test_code_error_rejects_bad_input():
    with pytest.raises(ValueError):
        code_error(CURRENTS, IDEAL[:-1])
    with pytest.raises(ValueError):
        code_error(CURRENTS, IDEAL[:-1] + [362.5])
    with pytest.raises(ValueError):
        code_error([], [])
    with pytest.raises(ValueError):
        code_error(CURRENTS, IDEAL[:-1] + [np.inf])


# MONOTONICITY
def test_monotonic_rising():
    assert monotonic(CURRENTS, IDEAL) == 1


def test_monotonic_unsorted_input():
    assert monotonic(CURRENTS[::-1], IDEAL[::-1]) == 1


def test_monotonic_flat_or_falling():
    assert monotonic(CURRENTS, [175, 225, 225, 325, 363]) == 0
    assert monotonic(CURRENTS, [175, 225, 276, 275, 363]) == 0
    assert monotonic(CURRENTS, IDEAL[::-1]) == 0


def test_monotonic_rejects_bad_input():
    with pytest.raises(ValueError):
        monotonic([50.0, 50.0, 100.0], [175, 176, 200])
    with pytest.raises(ValueError):
        monotonic(CURRENTS, IDEAL[:3])
    with pytest.raises(ValueError):
        monotonic(CURRENTS, ["a"] * 5)


# GAIN FIT
def test_gain_exact_line():
    currents = np.array(CURRENTS)
    assert gain(currents, 150 + 0.5 * currents) == pytest.approx(0.5, abs=1e-12)
    assert gain(currents, 150 + 1.0 * currents) == pytest.approx(1.0, abs=1e-12)
    assert gain(currents, 400 - 0.5 * currents) == pytest.approx(-0.5, abs=1e-12)


def test_gain_of_ideal_staircase():
    currents = np.linspace(10.0, 490.0, 97)
    assert gain(currents, ideal_code(currents)) == pytest.approx(0.5, abs=0.005)


def test_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        gain([100.0], [200])
    with pytest.raises(ValueError):
        gain([100.0, 100.0], [200, 201])
    with pytest.raises(ValueError):
        gain([100.0, None], [200, 201])
