"""Times written into the command benches' decks."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import conversions  # noqa: E402


def pwl_times(line):
    values = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    return [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value) for value in values[0::2]]


def test_ns_keeps_one_nanosecond_steps_past_ten_microseconds():
    assert conversions.ns(14.46e-6) != conversions.ns(14.461e-6)
    assert conversions.ns(40e-9) == "40.000n"


def test_start_pulses_rise_in_time_at_every_start():
    starts = [edge * conversions.CLOCK for edge in conversions.START_EDGES]
    times = pwl_times(conversions.start_pulses(starts))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(times) == 1 + 4 * len(starts)


def test_first_start_waits_for_the_references():
    assert conversions.START_EDGES[0] * conversions.CLOCK > conversions.WAKE
