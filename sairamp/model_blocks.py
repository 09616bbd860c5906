import math
import re
from pathlib import Path

import numpy as np

CLOCK = 40e-9


class BlockError(ValueError):
    pass


# READING
def read_figures(log, names):
    """{name: value} of the lines 'name = number' that a deck printed; each must be there once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (\S*)\s*$", log)
        if len(lines) != 1:
            raise BlockError(f"{len(lines)} lines '{name} = number' in the log")
        try:
            value = float(lines[0])
        except ValueError:
            raise BlockError(f"{name} = {lines[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        found[name] = value
    return found


def read_columns(path, vectors):
    """time (or sweep) and each vector of an ngspice wrdata file, which writes a pair of columns
    (scale, value) for every vector."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 3:
        raise BlockError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, not {2 * vectors} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise BlockError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def read_sweep(path, start):
    """(rises of ctiain above start, currents) of a DC sweep of ctiain's level."""
    levels, (currents,) = read_columns(path, 1)
    return tuple(float(level) for level in levels - start), tuple(float(current) for current in currents)


# CHARGE OF A SWITCHING EVENT
def charge(time, current):
    """The running integral of a current, trapezoidal."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def line_at(time, values, window, at):
    chosen = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(chosen) < 3:
        raise BlockError(f"fewer than three points between {window[0]:.3g} and {window[1]:.3g} s")
    slope, offset = np.polyfit(time[chosen], values[chosen], 1)
    return slope * at + offset


def step_charge(time, current, event, before=(150e-9, 10e-9), after=(60e-9, 300e-9)):
    """Charge that an event at time event adds to a held node: the step at the event between lines
    fitted to the integral of the node's current before and after it, so that the steady currents
    on either side drop out."""
    total = charge(time, current)
    earlier = line_at(time, total, (event - before[0], event - before[1]), event)
    later = line_at(time, total, (event + after[0], event + after[1]), event)
    return later - earlier


def loop_charge(time, ctiain, ctiaout, close, c_total, c_int, current, window=(200e-9, 390e-9)):
    """Charge that the closing of the loop adds to ctiain, from the charge balance of ctiain while a
    current leaves it: c_total dV(ctiain) - c_int dV(ctiaout) = -current t + Q, averaged over a
    window after the closing."""
    start = close - 1e-9
    times = np.linspace(close + window[0], close + window[1], 20)
    moved_in = np.interp(times, time, ctiain) - np.interp(start, time, ctiain)
    moved_out = np.interp(times, time, ctiaout) - np.interp(start, time, ctiaout)
    return float(np.mean(c_total * moved_in - c_int * moved_out + current * (times - close)))


# COMPARATOR
def edge_samples(time, difference, edges):
    """The comparator's input just before each rising clock edge, as the latch sees it."""
    return np.interp(np.asarray(edges) * CLOCK - 1e-9, time, difference)


def deciding_edge(time, decision, after, rising, threshold):
    """The clock edge that made the first change of the decision after a time. The output follows
    its edge within a few ns, so that edge is the last one before the change."""
    low, high = decision[:-1] < threshold, decision[1:] >= threshold
    changes = (low & high) if rising else (~low & ~high)
    found = np.nonzero(changes & (time[1:] > after))[0]
    if found.size == 0:
        raise BlockError(f"the comparator made no {'rising' if rising else 'falling'} decision after {after:.3g} s")
    return int(math.floor(time[1:][found[0]] / CLOCK))


def ramp_fit(time, difference, first, last):
    """(slope per clock, value at edge 0) of the input at the edges first to last."""
    edges = np.arange(first, last + 1)
    if edges.size < 3:
        raise BlockError("a ramp needs three edges or more")
    return np.polyfit(edges, edge_samples(time, difference, edges), 1)


def comparator(time, difference, decision, schedule, threshold):
    """Offset (V), delay and lag (counts) of a clocked comparator.

    difference is the input (ctiaout less vth) and decision the buffered output. schedule gives the
    release of a slow rising ramp (up), its turn into a slow falling one (turn, ending at down_end),
    the releases of the fast ramps (lag0 ...) and the first enabled clock of each ramp (up_clock,
    down_clock, lag0_clock ...), all in s. The offset is the mean of the input, from its fitted
    line, at the edges that decided the rising and the falling change. A fast ramp's deciding edge
    k and its crossing tc (in clocks) satisfy k - 1 < tc + delay <= k, so the delay lies in the
    intersection of those intervals over the ramps, taken at its middle (at the mean of k - tc less
    half a clock where they do not meet). The lag is the delay with the offset's share, offset over
    the ramp's slope, taken out.
    """
    settle = 8
    up_first = math.ceil(schedule["up"] / CLOCK) + settle
    up_slope, up_zero = ramp_fit(time, difference, up_first, math.floor(schedule["turn"] / CLOCK) - 1)
    turn_first = math.ceil(schedule["turn"] / CLOCK) + settle
    down_slope, down_zero = ramp_fit(time, difference, turn_first, math.floor(schedule["down_end"] / CLOCK) - 1)
    if up_slope <= 0 or down_slope >= 0:
        raise BlockError("the offset's ramps do not rise and fall")
    up_edge = deciding_edge(time, decision, schedule["up_clock"], True, threshold)
    down_edge = deciding_edge(time, decision, schedule["down_clock"], False, threshold)
    if not up_first <= up_edge < schedule["turn"] / CLOCK or not turn_first <= down_edge < schedule["down_end"] / CLOCK:
        raise BlockError("a decision of the offset's ramps fell outside its ramp")
    offset = 0.5 * (up_slope * up_edge + up_zero + down_slope * down_edge + down_zero)

    lows, highs, slopes = [], [], []
    runs = sorted(name for name in schedule if re.fullmatch(r"lag\d+", name))
    if len(runs) < 2:
        raise BlockError("the lag needs two fast ramps or more")
    for name in runs:
        first = math.ceil(schedule[name] / CLOCK) + settle
        slope, zero = ramp_fit(time, difference, first, first + 22)
        if slope <= 0:
            raise BlockError(f"the ramp {name} does not rise")
        crossing = -zero / slope
        edge = deciding_edge(time, decision, schedule[f"{name}_clock"], True, threshold)
        if not crossing - 1 < edge < crossing + 20:
            raise BlockError(f"the ramp {name} was decided at edge {edge}, far from its crossing at {crossing:.2f}")
        lows.append(edge - 1 - crossing)
        highs.append(edge - crossing)
        slopes.append(slope)
    if max(lows) < min(highs):
        delay = 0.5 * (max(lows) + min(highs))
    else:
        delay = float(np.mean(highs)) - 0.5
    slope = float(np.mean(slopes))
    return {"offset_v": float(offset), "delay_counts": float(delay), "lag_counts": float(delay - offset / slope),
            "slope_v": slope}
