import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

C_INT = 16.0e-12
C_TOTAL = 16.7e-12
INTERVAL = 16e-6  # from the opening of S_rst to the latest trip

VREF_F_SPECTRUM = "references_vref_f.txt"
HOLD_SPECTRA = {"reset": "references_hold_reset.txt", "forward": "references_hold_forward.txt"}


def read_spectrum(path):
    """Frequency and noise power density (V^2/Hz) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a two-column spectrum ({error})") from None
    if data.shape[1] < 2 or len(data) < 10:
        raise ValueError(f"{path}: not a two-column spectrum of ten or more points")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise and densities be finite and not negative")
    return frequency, density


def difference_weight(frequency, interval):
    """|H|^2 of x(t + interval) - x(t), 4 sin^2(pi f interval).

    Above 1 / interval a log grid can't follow the ripple, so its mean of 2 is taken there.
    """
    phase = np.pi * frequency * interval
    return np.where(frequency * interval < 1, 4 * np.sin(phase) ** 2, 2.0)


def integrate(frequency, values):
    """Trapezoid rule."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def sampled_difference_rms(frequency, density, interval, gain=1.0):
    """rms of gain * (x(t + interval) - x(t))."""
    return gain * math.sqrt(integrate(frequency, density * difference_weight(frequency, interval)))


def whole_rms(frequency, density):
    """rms over the whole spectrum, weight 1."""
    return math.sqrt(integrate(frequency, density))


def reference_noise(vref_f, holds):
    """{figure: uV rms}: vref_f as a 16 us difference scaled to the comparator, vth - vhold whole in
    each state, and the larger of those."""
    figures = {"vref_f_noise_uv": sampled_difference_rms(*vref_f, INTERVAL, C_TOTAL / C_INT) * 1e6}
    for state, spectrum in holds.items():
        figures[f"hold_{state}_noise_uv"] = whole_rms(*spectrum) * 1e6
    figures["hold_noise_uv"] = max(figures[f"hold_{state}_noise_uv"] for state in holds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise of the references from the references bench's spectra")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        holds = {state: read_spectrum(folder / name) for state, name in HOLD_SPECTRA.items()}
        figures = reference_noise(read_spectrum(folder / VREF_F_SPECTRUM), holds)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
