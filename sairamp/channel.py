import argparse
import os
import sys
from pathlib import Path

from sairamp import model_blocks, transfer

CONVERSIONS = 5


def read_numbers(path, names):
    """{name: value} of the lines 'name = number' that a bench printed, once each, for every name asked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    try:
        return model_blocks.read_figures(path.read_text(errors="replace"), names)
    except model_blocks.BlockError as error:
        raise ValueError(f"{path}: {error}") from None


def read_log(path, conversions=CONVERSIONS):
    """The currents (nA), codes and forward-ramp ratios that the channel bench printed."""
    words = {"currents": "current{}_na", "codes": "code{}", "ratios": "ramp_ratio{}"}
    found = read_numbers(path, [word.format(index) for index in range(1, conversions + 1) for word in words.values()])
    return {key: [found[word.format(index)] for index in range(1, conversions + 1)] for key, word in words.items()}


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
