import argparse
import os
import sys
from pathlib import Path

from sairamp import channel, transfer

CONVERSIONS = 6
CLOCK_NS = 40.0
SHORT_RESET, LONG_RESET = 25, 125

# Each mid-scale conversion and the conversion that it follows at once.
CASES = {
    "after_overrange": (2, 1),
    "after_reversed": (4, 3),
    "after_small_reversed": (6, 5),
}


def read_log(path, conversions=CONVERSIONS):
    """One dict a conversion (current_na, code, ovr, gap_ns) from the recovery bench's log."""
    words = {"current_na": "current{}_na", "code": "code{}", "ovr": "ovr{}", "gap_ns": "gap{}_ns"}
    found = channel.read_numbers(path, [word.format(index) for index in range(1, conversions + 1)
                                        for word in words.values()])
    return [{key: found[word.format(index)] for key, word in words.items()} for index in range(1, conversions + 1)]


def check_sequence(conversions):
    """Fails unless the deck drove the cases: an overrange first, reversed currents reading 150, the
    large one (about -470 nA) over twice the small one (about -150 nA), mid-scale currents inside the
    range, and every start on the first edge after done."""
    if len(conversions) != CONVERSIONS:
        raise ValueError(f"{len(conversions)} conversions, not {CONVERSIONS}")
    first = conversions[0]
    if first["code"] != transfer.FULL_SCALE_CODE or first["ovr"] != 1:
        raise ValueError(f"the first conversion read {first['code']:.0f} with ovr {first['ovr']:.0f}, not an overrange")
    for index in (3, 5):
        reversed_conversion = conversions[index - 1]
        if not reversed_conversion["current_na"] < 0:
            raise ValueError(f"conversion {index} had {reversed_conversion['current_na']:.1f} nA, not a reversed current")
        if reversed_conversion["code"] != transfer.ZERO_CODE:
            raise ValueError(f"the reversed conversion {index} read {reversed_conversion['code']:.0f}, not 150")
    large, small = conversions[2]["current_na"], conversions[4]["current_na"]
    if not large < 2 * small:
        raise ValueError(f"the reversed currents {large:.1f} and {small:.1f} nA are not the large one and then the "
                         "small one")
    for case, (index, _) in CASES.items():
        current = conversions[index - 1]["current_na"]
        if not 0.2 * transfer.DISCHARGE_NA < current < 1.4 * transfer.DISCHARGE_NA:
            raise ValueError(f"{case}: {current:.1f} nA is not a mid-scale current")
    for index, conversion in enumerate(conversions, start=1):
        if index == 1:
            clocks = SHORT_RESET
        else:
            after_overrange = conversions[index - 2]["ovr"] == 1
            clocks = 1 + (LONG_RESET if after_overrange else SHORT_RESET)
        if abs(conversion["gap_ns"] / CLOCK_NS - clocks) > 0.5:
            raise ValueError(f"conversion {index}: its forward ramp began {conversion['gap_ns']:.0f} ns after "
                             f"the previous done, not {clocks} clocks")


def figures(conversions):
    """Signed code error against the ideal transfer of each mid-scale conversion."""
    check_sequence(conversions)
    found = {}
    for case, (index, _) in CASES.items():
        conversion = conversions[index - 1]
        ideal = int(transfer.ideal_code([conversion["current_na"]])[0])
        found[f"{case}_current_na"] = conversion["current_na"]
        found[f"{case}_code"] = conversion["code"]
        found[f"{case}_ideal"] = ideal
        found[f"{case}_error_counts"] = conversion["code"] - ideal
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the recovery bench from its log")
    parser.add_argument("log", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    args = parser.parse_args(argv)
    try:
        found = figures(read_log(args.log))
    except ValueError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
