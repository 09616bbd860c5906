"""The error-and-noise model: known parameters give known codes, and each term moves the code
as its equation says."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from sairamp import model

CASES = Path(__file__).parent / "cases"
COUNT = 0.3e-6 * 40e-9  # charge of one count at the ideal discharge current, 12 fC
COUNT_VOLTS = COUNT / 16e-12  # 0.75 mV on 16 pF


@pytest.fixture
def ideal():
    return model.read_parameters(CASES / "model_parameters_ideal.json")


def with_(params, **changes):
    return dataclasses.replace(params, **changes)


def flat(params, amperes):
    return model.Current(params.leakage.levels, tuple([amperes] * len(params.leakage.levels)))


def test_ideal_parameters_give_the_ideal_staircase(ideal):
    for current, code in ((0.0, 150), (101e-9, 201), (300e-9, 300), (499e-9, 400), (-80e-9, 150)):
        assert model.bridge_conversion(ideal, current)[0] == code == model.ideal_code(current, 0.3e-6)
    assert model.test_conversion(ideal, "low")[0] == 213
    assert model.test_conversion(ideal, "high")[0] == 338


def test_ideal_crossing_adds_the_lag_that_the_logic_takes_off(ideal):
    _, _, counts, parts = model.bridge_conversion(ideal, 101e-9)
    assert counts == pytest.approx(150 * (1 + 101 / 300) + 7)
    assert {name for name, value in parts.items() if abs(value) > 1e-9} == {"comparator_lag"}


def test_logic_clips_at_zero_and_full_scale():
    assert model.code_from_crossing(151.0) == (150, 0)
    assert model.code_from_crossing(157.0) == (150, 0)
    assert model.code_from_crossing(157.2) == (151, 0)
    assert model.code_from_crossing(406.0) == (399, 0)
    assert model.code_from_crossing(406.01) == (400, 1)


def crossing(params, current=300e-9):
    return model.bridge_conversion(params, current)[2]


def test_a_lower_discharge_current_lengthens_the_back_ramp(ideal):
    moved = crossing(with_(ideal, i_back=0.297e-6)) - crossing(ideal)
    assert moved == pytest.approx(150 * 300 / 297 - 150, rel=1e-6)


def test_charge_into_ctiain_delays_the_trip_a_count_for_each_count_of_charge(ideal):
    for name in ("q_fine", "q_loop", "q_bridge_on", "q_bridge_off"):
        assert crossing(with_(ideal, **{name: COUNT})) - crossing(ideal) == pytest.approx(1.0, rel=1e-4)
    assert crossing(with_(ideal, q_fine=-2 * COUNT)) - crossing(ideal) == pytest.approx(-2.0, rel=1e-4)


def test_a_held_output_above_vth_trips_early(ideal):
    assert crossing(with_(ideal, hold_error=COUNT_VOLTS)) - crossing(ideal) == pytest.approx(-1.0, rel=1e-6)


def test_ota_term_and_offset(ideal):
    # (C_int + C_p) I_back Z over a count: 16 pF x 0.3 uA x 1 kOhm / 12 fC
    assert crossing(with_(ideal, z_back=1e3)) - crossing(ideal) == pytest.approx(0.4, rel=1e-6)
    assert crossing(with_(ideal, ota_offset=1e-3)) - crossing(ideal) == pytest.approx(-16e-12 * 1e-3 / COUNT, rel=1e-6)


def test_comparator_offset_and_lag(ideal):
    assert crossing(with_(ideal, comparator_offset=COUNT_VOLTS)) - crossing(ideal) == pytest.approx(1.0, rel=1e-6)
    assert crossing(with_(ideal, comparator_lag=4.5)) - crossing(ideal) == pytest.approx(-2.5, rel=1e-9)


def test_leakage_into_ctiain_adds_its_charge_over_the_forward_ramp(ideal):
    # The bridge's sweeps include the leakage, so the bridge alone still gives its current.
    leaky = with_(ideal, leakage=flat(ideal, 1e-9), bridge_zero=flat(ideal, 1e-9), bridge_scene=flat(ideal, 501e-9))
    parts = model.bridge_conversion(leaky, 300e-9)[3]
    assert parts["leakage"] == pytest.approx(1e-9 * 6e-6 / COUNT)
    assert parts["conductance"] == pytest.approx(0.0, abs=1e-9)


def test_output_conductance_of_the_followers_lowers_the_charge(ideal):
    # 100 nA/V less current as ctiain rises; 300 nA on 16 pF for 6 us rises 0.1125 V, so about
    # g I T^2 / (2 C) = 33.75 fC less charge, 2.8 counts.
    levels = np.array(ideal.leakage.levels)
    sloped = with_(ideal, bridge_zero=model.Current(tuple(levels), tuple(-1e-7 * levels)),
                   bridge_scene=model.Current(tuple(levels), tuple(5e-7 - 1e-7 * levels)))
    parts = model.bridge_conversion(sloped, 300e-9)[3]
    assert parts["conductance"] == pytest.approx(-33.75e-15 / COUNT, rel=0.02)


def test_test_source_ratio(ideal):
    parts = model.test_conversion(with_(ideal, test_low=flat(ideal, 126e-9)), "low")[3]
    assert parts["test_ratio"] == pytest.approx(1e-9 * 6e-6 / COUNT)
    assert model.test_conversion(with_(ideal, q_test_on=(COUNT, 0.0)), "low")[2] == pytest.approx(
        model.test_conversion(ideal, "low")[2] + 1.0)


def test_noise_in_counts_and_repeatable_noisy_codes(ideal):
    noisy = with_(ideal, noise={"ota": (0.6 * COUNT_VOLTS) ** 2, "comparator": (0.8 * COUNT_VOLTS) ** 2})
    assert model.noise_counts(noisy) == pytest.approx(1.0)
    first = model.noisy_codes(noisy, 101e-9, 50, np.random.default_rng(1))
    again = model.noisy_codes(noisy, 101e-9, 50, np.random.default_rng(1))
    assert first == again and len(set(first)) > 1
    assert set(model.noisy_codes(ideal, 101e-9, 20, np.random.default_rng(1))) == {201}


def test_agreement_is_the_largest_distance_in_either_direction():
    assert model.agreement_counts([176, 223, 271], [176, 226, 270]) == 3
    assert model.agreement_counts([176, 226, 270], [176, 223, 271]) == 3
    with pytest.raises(ValueError):
        model.agreement_counts([1, 2], [1])


def test_inl_of_a_displaced_transition_in_both_directions():
    codes = np.arange(151, 161)
    levels = (codes - 151) * 2e-9
    for shift in (0.5, -0.5):
        moved = levels.copy()
        moved[4] += shift * 2e-9
        deviations = model.inl(codes, moved)
        assert model.worst(deviations) == pytest.approx(shift)
    # a gain error alone is no INL
    assert np.max(np.abs(model.inl(codes, levels * 1.1))) == pytest.approx(0.0, abs=1e-12)


def test_transition_levels_of_the_ideal_model(ideal):
    assert model.transition_level(ideal, 201) == pytest.approx(100e-9, abs=1e-15)
    assert model.transition_level(ideal, 151) == pytest.approx(0.0, abs=1e-15)


def test_temporal_noise_is_the_rms_of_the_spreads():
    assert model.temporal_noise([0.3, 0.4]) == pytest.approx(math.sqrt(0.125))
    with pytest.raises(ValueError):
        model.temporal_noise([])


@pytest.mark.parametrize("case, message", [
    ("model_parameters_missing.json", "no parameter i_back"),
    ("model_parameters_garbled.json", "not JSON"),
    ("model_parameters_short_sweep.json", "test_low must give one current at each level"),
    ("model_parameters_absent.json", "cannot read"),
])
def test_a_missing_or_garbled_parameter_file_fails(case, message):
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(CASES / case)


def test_parameters_that_are_not_numbers_or_not_positive_fail(ideal):
    data = model.parameters_to(ideal)
    for name, value in (("c_int", -16e-12), ("z_back", float("nan")), ("i_ref", "1u"), ("q_fine", True)):
        with pytest.raises(model.ParameterError):
            model.parameters_from(dict(data, **{name: value}))
    with pytest.raises(model.ParameterError, match="unknown block"):
        model.parameters_from(dict(data, noise={"moon": 1e-9}))


def test_parameters_survive_their_file(ideal, tmp_path):
    path = tmp_path / "parameters.json"
    import json
    path.write_text(json.dumps(model.parameters_to(ideal)))
    assert model.read_parameters(path) == ideal
