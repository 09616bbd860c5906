import math

import numpy as np
import pytest

from sairamp import reference_loops

FREQUENCY = np.logspace(1, 10, 1441)


def two_node_network(gain, pole_inner, pole_output, frequency=FREQUENCY):
    """Node voltages of two injection runs for a loop T = gain / ((1 + s/p1) (1 + s/p2)).

    Each node has 1 uS to ground and a capacitor for its pole, and a transconductance couples each
    node into the other. The feedback is negative for a positive gain.
    """
    s = 2j * math.pi * frequency
    conductance = 1e-6
    y11 = conductance * (1 + s / (2 * math.pi * pole_inner))
    y22 = conductance * (1 + s / (2 * math.pi * pole_output))
    y21 = np.full_like(s, 1e-5)
    y12 = np.full_like(s, -gain * conductance ** 2 / 1e-5)
    determinant = y11 * y22 - y12 * y21
    z11, z12, z21, z22 = y22 / determinant, -y12 / determinant, -y21 / determinant, y11 / determinant
    return (frequency, z11, z21), (frequency, z12, z22)


def reference_margin(gain, pole_inner, pole_output):
    """Phase margin of the same T, found by bisection on |T| = 1."""
    def magnitude(f):
        return gain / math.sqrt((1 + (f / pole_inner) ** 2) * (1 + (f / pole_output) ** 2))
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / pole_inner) + math.atan(unity / pole_output)), unity


def write_run(path, run):
    frequency, inner, output = run
    columns = [frequency, inner.real, inner.imag, output.real, output.imag]
    np.savetxt(path, np.column_stack(columns), header="frequency v(inner) v(inner) v(out) v(out)", comments="")


def write_folder(folder, margins_by_state):
    """Probe runs for every stage, each state with its own second pole."""
    for stage, probe in reference_loops.STAGES.items():
        for state, number in reference_loops.STATES.items():
            inner, output = two_node_network(1000, 1e3, margins_by_state[state])
            write_run(folder / f"loop_{stage}_{number}_{probe}_inner.txt", inner)
            write_run(folder / f"loop_{stage}_{number}_{probe}_out.txt", output)


@pytest.mark.parametrize("pole_output", [3e6, 1e6, 300e3])
def test_two_pole_loop_margin(pole_output):
    frequency, ratio = reference_loops.return_ratio(*two_node_network(1000, 1e3, pole_output))
    margin, unity = reference_loops.phase_margin(frequency, ratio)
    expected_margin, expected_unity = reference_margin(1000, 1e3, pole_output)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_low_frequency_gain_is_read():
    frequency, ratio = reference_loops.return_ratio(*two_node_network(1000, 1e3, 1e6))
    assert abs(ratio[0]) == pytest.approx(1000, rel=0.01)


def test_positive_feedback_fails():
    frequency, ratio = reference_loops.return_ratio(*two_node_network(-1000, 1e3, 1e6))
    with pytest.raises(ValueError, match="negative feedback"):
        reference_loops.phase_margin(frequency, ratio)


def test_swapped_runs_fail():
    inner, output = two_node_network(1000, 1e3, 1e6)
    frequency, ratio = reference_loops.return_ratio(output, inner)
    with pytest.raises(ValueError):
        reference_loops.phase_margin(frequency, ratio)


def test_worst_state_is_taken_in_any_order(tmp_path):
    poles = [3e6, 1e6, 300e3]
    for order in (poles, poles[::-1]):
        write_folder(tmp_path, dict(zip(reference_loops.STATES, order)))
        figures = reference_loops.stage_figures(tmp_path, "vhold")
        assert figures["vhold_phase_margin"] == pytest.approx(reference_margin(1000, 1e3, 300e3)[0], abs=0.3)


def test_bench_folder_gives_every_stage(tmp_path, capsys):
    write_folder(tmp_path, {"reset": 1e6, "fine": 1e6, "forward": 1e6})
    assert reference_loops.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for stage in ("vref", "vhold", "vth"):
        assert float(printed[f"{stage}_phase_margin"]) == pytest.approx(reference_margin(1000, 1e3, 1e6)[0], abs=0.3)


def test_missing_run_fails(tmp_path, capsys):
    write_folder(tmp_path, {"reset": 1e6, "fine": 1e6, "forward": 1e6})
    (tmp_path / "loop_vth_2_th_out.txt").unlink()
    assert reference_loops.main([str(tmp_path)]) == 1
    assert "no such probe run" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "loop_vref_0_ref_inner.txt"
    path.write_text("frequency v(xbias.ar)\n1 x\n")
    with pytest.raises(ValueError):
        reference_loops.read_probe(path)
