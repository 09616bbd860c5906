import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

STAGES = {"vref": "ref", "vhold": "hold", "vth": "th", "vhc": "coarse"}
STATES = {"reset": 0, "fine": 1, "forward": 2}


def read_probe(path):
    """Frequency and the complex voltages of the inner node and the output from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such probe run")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a probe run ({error})") from None
    if data.shape[1] != 5 or len(data) < 10:
        raise ValueError(f"{path}: expected frequency and two complex voltages on ten or more rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise and voltages be finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def return_ratio(inner_run, output_run):
    """Frequency and T = -y12 y21 / (y11 y22) from the runs injecting at the inner node and at the output."""
    frequency, z11, z21 = inner_run
    frequency_out, z12, z22 = output_run
    if len(frequency) != len(frequency_out) or not np.allclose(frequency, frequency_out):
        raise ValueError("the two probe runs have different frequencies")
    determinant = z11 * z22 - z12 * z21
    y11, y12, y21, y22 = z22 / determinant, -z12 / determinant, -z21 / determinant, z11 / determinant
    return frequency, -y12 * y21 / (y11 * y22)


def phase_margin(frequency, ratio):
    """(phase margin in degrees, unity-gain frequency) at the first fall of |T| through 1."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise ValueError(f"no loop gain: |T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz")
    if ratio[0].real <= 0:
        raise ValueError("T is not positive at the lowest frequency, so the loop is not a negative feedback")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("|T| never falls to 1")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = low / (low - high)
    log_unity = np.log10(frequency[index - 1]) + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    unity_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + unity_phase, 10 ** log_unity


def stage_figures(folder, stage):
    """{name: value} for one follower in every state, and its worst margin."""
    probe = STAGES[stage]
    figures = {}
    margins = []
    for state, number in STATES.items():
        inner = read_probe(Path(folder) / f"loop_{stage}_{number}_{probe}_inner.txt")
        output = read_probe(Path(folder) / f"loop_{stage}_{number}_{probe}_out.txt")
        frequency, ratio = return_ratio(inner, output)
        margin, unity = phase_margin(frequency, ratio)
        figures[f"{stage}_{state}_margin_deg"] = margin
        figures[f"{stage}_{state}_unity_mhz"] = unity / 1e6
        figures[f"{stage}_{state}_gain_db"] = 20 * math.log10(abs(ratio[0]))
        margins.append(margin)
    figures[f"{stage}_phase_margin"] = min(margins)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins of the follower loops from the probe runs")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = {}
        for stage in STAGES:
            figures.update(stage_figures(arguments.folder, stage))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
