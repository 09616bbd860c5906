import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
C_INT = 8.0e-12
C_TOTAL = 8.7e-12
T_FORWARD = 6e-6
T_BACK = 10e-6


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
    """|H|^2 of x(t + interval) - x(t), 4 sin^2(pi f interval), taken at its mean of 2 where a log grid can't follow it."""
    phase = np.pi * frequency * interval
    return np.where(frequency * interval < 1, 4 * np.sin(phase) ** 2, 2.0)


def weighted_variance(frequency, density, interval):
    """Variance of a sampled difference over the interval, by the trapezoid rule."""
    values = density * difference_weight(frequency, interval)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def comparator_noise(forward, back, temperature_c):
    """{name: rms in V} at the comparator input, and the total."""
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError("temperature below absolute zero")
    scale = (C_TOTAL / C_INT) ** 2
    parts = {
        "forward": weighted_variance(*forward, T_FORWARD) * scale,
        "back": weighted_variance(*back, T_BACK),
        "reset_ktc": BOLTZMANN * kelvin * C_TOTAL / C_INT ** 2,
    }
    parts["total"] = sum(parts.values())
    return {name: math.sqrt(value) for name, value in parts.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator-input noise from the noise bench's spectra")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args(argv)
    temperature = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise ValueError("no temperature: give --temp or set SIGNOFF_TEMP")
        folder = Path(args.folder)
        noise = comparator_noise(read_spectrum(folder / "noise_forward.txt"), read_spectrum(folder / "noise_back.txt"),
                                 float(temperature))
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    for name in ("forward", "back", "reset_ktc"):
        print(f"{name}_uv = {noise[name] * 1e6:.3f}")
    print(f"vn_uv = {noise['total'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
