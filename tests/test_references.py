import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sairamp import references

CASES = Path(__file__).parent / "cases"
BOLTZMANN_300K = 1.380649e-23 * 300


def rc_spectrum(resistance, capacitance, frequency):
    """Thermal noise of a resistor on a capacitor."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return 4 * BOLTZMANN_300K * resistance / (1 + (frequency / corner) ** 2)


def test_white_noise_difference_doubles_the_band_power():
    frequency = np.linspace(1, 1e6, 200001)
    density = np.full_like(frequency, 1e-16)
    rms = references.sampled_difference_rms(frequency, density, 16e-6)
    assert rms == pytest.approx(math.sqrt(2 * 1e-16 * 1e6), rel=0.01)


def test_filtered_reference_difference_matches_its_time_constant():
    resistance, capacitance, interval = 5e6, 20e-12, 16e-6
    frequency = np.logspace(0, 9, 20001)
    rms = references.sampled_difference_rms(frequency, rc_spectrum(resistance, capacitance, frequency), interval)
    variance = 2 * BOLTZMANN_300K / capacitance * (1 - math.exp(-interval / (resistance * capacitance)))
    assert rms == pytest.approx(math.sqrt(variance), rel=0.03)


def test_whole_spectrum_of_a_resistor_on_a_capacitor_is_kt_over_c():
    frequency = np.logspace(0, 10, 20001)
    rms = references.whole_rms(frequency, rc_spectrum(100e3, 10e-12, frequency))
    assert rms == pytest.approx(math.sqrt(BOLTZMANN_300K / 10e-12), rel=0.02)


def test_vref_f_is_scaled_to_the_comparator_and_the_worse_hold_state_is_taken():
    frequency = np.linspace(1, 1e6, 20001)
    quiet = (frequency, np.full_like(frequency, 1e-16))
    loud = (frequency, np.full_like(frequency, 4e-16))
    for reset, forward in ((quiet, loud), (loud, quiet)):
        figures = references.reference_noise(quiet, {"reset": reset, "forward": forward})
        assert figures["hold_noise_uv"] == pytest.approx(20.0, rel=0.01)
        assert min(figures["hold_reset_noise_uv"], figures["hold_forward_noise_uv"]) == pytest.approx(10.0, rel=0.01)
    assert figures["vref_f_noise_uv"] == pytest.approx(math.sqrt(2) * 10.0 * 16.7 / 16, rel=0.01)


def test_bench_spectra_give_figures(tmp_path, capsys):
    shutil.copytree(CASES / "references_nominal", tmp_path / "run")
    assert references.main([str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_noise_uv"]) == pytest.approx(20.0, rel=0.02)
    assert float(printed["hold_forward_noise_uv"]) == pytest.approx(10.0, rel=0.02)
    assert float(printed["vref_f_noise_uv"]) > 0


def test_missing_spectrum_fails(tmp_path, capsys):
    shutil.copytree(CASES / "references_nominal", tmp_path / "run")
    (tmp_path / "run" / "references_hold_forward.txt").unlink()
    assert references.main([str(tmp_path / "run")]) == 1
    assert "no such spectrum" in capsys.readouterr().err


def test_garbled_spectrum_fails(tmp_path, capsys):
    shutil.copytree(CASES / "references_nominal", tmp_path / "run")
    shutil.copy(CASES / "references_garbled.txt", tmp_path / "run" / "references_vref_f.txt")
    assert references.main([str(tmp_path / "run")]) == 1
    assert "not a two-column spectrum" in capsys.readouterr().err


def test_falling_frequencies_fail(tmp_path):
    path = tmp_path / "references_vref_f.txt"
    np.savetxt(path, np.column_stack([np.logspace(9, 1, 50), np.ones(50)]))
    with pytest.raises(ValueError):
        references.read_spectrum(path)
