import pytest

from sairamp import channel


def write_log(path, currents, codes, ratios):
    lines = ["Circuit: sairamp channel"]
    for index, (current, code, ratio) in enumerate(zip(currents, codes, ratios), start=1):
        lines += [f"current{index}_na = {current}", f"code{index} = {code}", f"ramp_ratio{index} = {ratio}"]
    path.write_text("\n".join(lines) + "\n")
    return path


CURRENTS = [50.0, 150.0, 250.0, 350.0, 425.0]


def test_ideal_channel_reads_clean(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [175, 225, 275, 325, 363], [1.0] * 5)
    found = channel.figures(channel.read_log(log))
    assert found["code_error_counts"] == 0
    assert found["monotonic"] == 1
    assert found["gain_counts_per_na"] == pytest.approx(0.5, rel=0.01)


def test_half_gain_is_seen(tmp_path):
    codes = [150 + round(0.25 * current) for current in CURRENTS]
    found = channel.figures(channel.read_log(write_log(tmp_path / "run.log", CURRENTS, codes, [1.0] * 5)))
    assert found["gain_counts_per_na"] == pytest.approx(0.25, rel=0.02)
    assert found["code_error_counts"] > 40


def test_swapped_codes_are_not_monotonic(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [175, 275, 225, 325, 363], [1.0] * 5)
    assert channel.figures(channel.read_log(log))["monotonic"] == 0


def test_worst_ratio_in_both_orders():
    assert channel.worst_ratio([1.02, 0.7, 1.1]) == 0.7
    assert channel.worst_ratio([0.7, 1.02, 1.4]) == 1.4
    assert channel.worst_ratio([1.4, 0.9, 0.7]) == 1.4


def test_missing_ramp_without_two_step_is_worst(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [175, 225, 275, 325, 363], [1.0, 0.98, 0.04, 1.01, 1.0])
    assert channel.figures(channel.read_log(log))["forward_ramp_ratio"] == pytest.approx(0.04)


def test_missing_line_fails(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", CURRENTS[:4], [175, 225, 275, 325], [1.0] * 4)
    assert channel.main([str(log)]) == 2
    assert "current5_na" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [175, 225, "x", 325, 363], [1.0] * 5)
    with pytest.raises(ValueError):
        channel.read_log(log)


def test_missing_log_fails(tmp_path):
    assert channel.main([str(tmp_path / "run.log")]) == 2
