import numpy as np

ZERO_CODE = 150
FULL_SCALE_CODE = 400
DISCHARGE_NA = 300.0
IDEAL_GAIN = ZERO_CODE / DISCHARGE_NA   # counts per nA

# Slack for ceil, so that a current exactly on a code boundary is not pushed up one code by rounding.
_CEIL_SLACK = 1e-9


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a value that is not finite")
    return array


def _pairs(currents_na, codes):
    currents = _vector(currents_na, "currents")
    codes = _vector(codes, "codes")
    if currents.size != codes.size:
        raise ValueError(f"{currents.size} currents but {codes.size} codes")
    return currents, codes


def ideal_code(currents_na, discharge_na=DISCHARGE_NA):
    if not discharge_na > 0:
        raise ValueError("discharge current must be positive")
    currents = _vector(np.atleast_1d(currents_na), "currents")
    codes = ZERO_CODE + np.ceil(ZERO_CODE * currents / discharge_na - _CEIL_SLACK)
    return np.clip(codes, ZERO_CODE, FULL_SCALE_CODE).astype(int)


def code_error(currents_na, codes, discharge_na=DISCHARGE_NA):
    currents, codes = _pairs(currents_na, codes)
    if not np.all(codes == np.round(codes)):
        raise ValueError("codes must be whole counts")
    return int(np.max(np.abs(codes.astype(int) - ideal_code(currents, discharge_na))))


def monotonic(currents_na, codes):
    currents, codes = _pairs(currents_na, codes)
    order = np.argsort(currents, kind="stable")
    if np.any(np.diff(currents[order]) == 0):
        raise ValueError("two codes were given for the same current")
    return int(np.all(np.diff(codes[order]) > 0))


def gain(currents_na, codes):
    currents, codes = _pairs(currents_na, codes)
    if np.ptp(currents) == 0:
        raise ValueError("a gain needs at least two different currents")
    slope, _ = np.polyfit(currents, codes, 1)
    return float(slope)
