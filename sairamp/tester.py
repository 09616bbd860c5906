import argparse
import csv
import math
import sys
import tomllib

LEVELS = ("low", "high")
CODE_RANGE = (0, 511)


class InputError(Exception):
    pass


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read limits {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"limits {path} is not valid TOML: {error}") from error

    keys = [("levels", "low_na"), ("levels", "high_na"), ("nominal", "gain_counts_per_na"),
            ("nominal", "offset_counts"), ("limits", "gain_error_pct"), ("limits", "offset_error_counts"),
            ("limits", "spread_counts")]
    values = {}
    for table, key in keys:
        value = limits.get(table, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"limits {path} needs a number for {table}.{key}")
        values[key] = float(value)
    if values["high_na"] <= values["low_na"]:
        raise InputError(f"limits {path}: levels.high_na must be above levels.low_na")
    if values["gain_counts_per_na"] <= 0:
        raise InputError(f"limits {path}: nominal.gain_counts_per_na must be positive")
    for key in ("gain_error_pct", "offset_error_counts", "spread_counts"):
        if values[key] <= 0:
            raise InputError(f"limits {path}: limits.{key} must be positive")
    return values


def read_codes(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read codes {path}: {error.strerror}") from error
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"codes {path} is not a readable CSV file: {error}") from error

    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise InputError(f"codes {path} is empty")
    header = [cell.strip().lower() for cell in rows[0]]
    for column in ("level", "code"):
        if header.count(column) != 1:
            raise InputError(f"codes {path} needs exactly one '{column}' column, header is {rows[0]}")
    level_column = header.index("level")
    code_column = header.index("code")

    codes = {level: [] for level in LEVELS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise InputError(f"codes {path} line {number}: {len(row)} fields, header has {len(header)}")
        level = row[level_column].strip().lower()
        if level not in codes:
            raise InputError(f"codes {path} line {number}: unknown level '{row[level_column].strip()}'")
        text = row[code_column].strip()
        try:
            code = float(text)
        except ValueError:
            raise InputError(f"codes {path} line {number}: code '{text}' is not a number") from None
        if not code.is_integer():
            raise InputError(f"codes {path} line {number}: code {text} is not a whole number")
        if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
            raise InputError(f"codes {path} line {number}: code {text} is outside the 9-bit range")
        codes[level].append(code)

    for level in LEVELS:
        if not codes[level]:
            raise InputError(f"codes {path} has no row for level '{level}'")
    return codes


def evaluate(codes, limits):
    """Gain and offset from {level: [code, ...]}, each level the mean of its rows, and the reason
    for a FAIL or None."""
    spreads = {level: max(codes[level]) - min(codes[level]) for level in LEVELS}
    low_code, high_code = (sum(codes[level]) / len(codes[level]) for level in LEVELS)
    gain = (high_code - low_code) / (limits["high_na"] - limits["low_na"])
    offset = low_code - gain * limits["low_na"]
    gain_error_pct = abs(gain / limits["gain_counts_per_na"] - 1) * 100
    offset_error = abs(offset - limits["offset_counts"])

    wide = [level for level in LEVELS if spreads[level] > limits["spread_counts"]]
    if wide:
        level = wide[0]
        reason = (f"{level} level rows spread {spreads[level]:g} counts ({min(codes[level]):g} to "
                  f"{max(codes[level]):g}), more than {limits['spread_counts']:g}: repeats of one level disagree")
    elif high_code <= low_code:
        reason = f"high level reads {high_code:g}, not above low level {low_code:g}: levels swapped or dead"
    elif gain_error_pct > limits["gain_error_pct"]:
        reason = f"gain error {gain_error_pct:.3g}% exceeds {limits['gain_error_pct']:g}%"
    elif offset_error > limits["offset_error_counts"]:
        reason = f"offset error {offset_error:.4g} counts exceeds {limits['offset_error_counts']:g} counts"
    else:
        reason = None

    figures = {
        "gain_counts_per_na": gain,
        "offset_counts": offset,
        "gain_error_pct": gain_error_pct,
        "offset_error_counts": offset_error,
        "spread_low_counts": spreads["low"],
        "spread_high_counts": spreads["high"],
    }
    return figures, reason


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sairamp.tester",
                                     description="Test-mode gain and offset of a sairamp channel.")
    parser.add_argument("codes", help="CSV file with columns level,code (level low or high)")
    parser.add_argument("--limits", required=True, help="TOML file with test levels, nominals and limits")
    args = parser.parse_args(argv)

    try:
        limits = read_limits(args.limits)
        codes = read_codes(args.codes)
    except InputError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2

    figures, reason = evaluate(codes, limits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if reason:
        print(f"FAIL: {reason}")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
