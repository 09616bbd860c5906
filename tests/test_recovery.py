import pytest

from sairamp import recovery

# overrange, mid-scale, -470 nA, mid-scale, -150 nA, mid-scale, each started on the first edge after done
CONVERSIONS = [
    dict(current_na=1885.0, code=400, ovr=1, gap_ns=1003.2),
    dict(current_na=235.0, code=268, ovr=0, gap_ns=5040.2),
    dict(current_na=-470.0, code=150, ovr=0, gap_ns=1040.0),
    dict(current_na=235.0, code=268, ovr=0, gap_ns=1040.0),
    dict(current_na=-150.0, code=150, ovr=0, gap_ns=1040.0),
    dict(current_na=235.0, code=268, ovr=0, gap_ns=1040.0),
]


def write_log(path, conversions, skip=None):
    lines = ["Circuit: sairamp recovery"]
    for index, conversion in enumerate(conversions, start=1):
        for name, value in (("current", conversion["current_na"]), ("code", conversion["code"]),
                            ("ovr", conversion["ovr"]), ("gap", conversion["gap_ns"])):
            word = f"{name}{index}" + {"current": "_na", "gap": "_ns"}.get(name, "")
            if word != skip:
                lines.append(f"{word} = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(index, **values):
    conversions = [dict(conversion) for conversion in CONVERSIONS]
    conversions[index - 1].update(values)
    return conversions


def test_ideal_codes_read_no_error(tmp_path):
    found = recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", CONVERSIONS)))
    for case in recovery.CASES:
        assert found[f"{case}_ideal"] == 268
        assert found[f"{case}_error_counts"] == 0


def test_each_case_takes_its_own_conversion(tmp_path):
    conversions = changed(2, code=260)
    conversions[3]["code"] = 270
    conversions[5]["code"] = 262
    found = recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", conversions)))
    assert found["after_overrange_error_counts"] == -8
    assert found["after_reversed_error_counts"] == 2
    assert found["after_small_reversed_error_counts"] == -6


def test_error_follows_the_measured_current(tmp_path):
    found = recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(2, current_na=301.0))))
    assert found["after_overrange_ideal"] == 301
    assert found["after_overrange_error_counts"] == 268 - 301


def test_first_conversion_must_overrange(tmp_path):
    with pytest.raises(ValueError, match="overrange"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(1, code=399, ovr=0))))


def test_reversed_conversion_must_be_reversed(tmp_path):
    with pytest.raises(ValueError, match="reversed"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(3, current_na=20.0))))


def test_reversed_currents_in_the_wrong_order_fail(tmp_path):
    conversions = changed(3, current_na=-150.0)
    conversions[4]["current_na"] = -470.0
    with pytest.raises(ValueError, match="large one"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", conversions)))


def test_reversed_currents_of_one_size_fail(tmp_path):
    with pytest.raises(ValueError, match="large one"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(5, current_na=-470.0))))


def test_late_start_fails(tmp_path):
    with pytest.raises(ValueError, match="clocks"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(4, gap_ns=1080.0))))


def test_short_reset_after_overrange_fails(tmp_path):
    with pytest.raises(ValueError, match="126 clocks"):
        recovery.figures(recovery.read_log(write_log(tmp_path / "run.log", changed(2, gap_ns=1040.0))))


def test_missing_line_fails(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", CONVERSIONS, skip="gap5_ns")
    assert recovery.main([str(log)]) == 2
    assert "gap5_ns" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    log = write_log(tmp_path / "run.log", changed(4, code="x"))
    with pytest.raises(ValueError, match="not a number"):
        recovery.read_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such log"):
        recovery.read_log(tmp_path / "absent.log")
