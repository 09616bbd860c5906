import argparse
import math
import os
import re
import sys
from pathlib import Path

from sairamp import transfer

CONVERSIONS = 5
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_log(path, conversions=CONVERSIONS):
    """The currents (nA), codes and forward-ramp ratios that the channel bench printed."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            printed[match[1].lower()] = match[2]
    values = {"currents": [], "codes": [], "ratios": []}
    for index in range(1, conversions + 1):
        for key, name in (("currents", f"current{index}_na"), ("codes", f"code{index}"), ("ratios", f"ramp_ratio{index}")):
            if name not in printed:
                raise ValueError(f"{path}: no line '{name} = number'")
            try:
                number = float(printed[name])
            except ValueError:
                raise ValueError(f"{path}: {name} = {printed[name]} is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{path}: {name} is not finite")
            values[key].append(number)
    return values


def worst_ratio(ratios):
    """The forward-ramp ratio furthest from 1."""
    if not ratios:
        raise ValueError("no forward-ramp ratios")
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def figures(values):
    currents, codes = values["currents"], values["codes"]
    return {
        "code_error_counts": transfer.code_error(currents, codes),
        "monotonic": transfer.monotonic(currents, codes),
        "gain_counts_per_na": transfer.gain(currents, codes),
        "forward_ramp_ratio": worst_ratio(values["ratios"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the channel bench from its log")
    parser.add_argument("log", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    args = parser.parse_args(argv)
    try:
        values = read_log(args.log)
        found = figures(values)
    except ValueError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 2
    ideal = transfer.ideal_code(values["currents"])
    print(f"{'current_na':>11} {'code':>5} {'ideal':>6}")
    for current, code, target in zip(values["currents"], values["codes"], ideal):
        print(f"{current:11.2f} {code:5.0f} {target:6d}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
