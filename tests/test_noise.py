import math

import numpy as np
import pytest

from sairamp import noise


def write(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]))
    return path


def test_white_noise_difference_doubles_the_band_power():
    frequency = np.linspace(1, 1e6, 200001)
    density = np.full_like(frequency, 1e-16)
    variance = noise.weighted_variance(frequency, density, 6e-6)
    assert variance == pytest.approx(2 * 1e-16 * 1e6, rel=0.01)


def test_integrated_current_gives_charge_variance():
    frequency = np.logspace(1, 9, 8001)
    current_density, capacitance, interval = 1e-26, 8e-12, 6e-6
    density = current_density / (2 * math.pi * frequency * capacitance) ** 2
    variance = noise.weighted_variance(frequency, density, interval)
    assert variance == pytest.approx(current_density * interval / 2 / capacitance ** 2, rel=0.05)


def test_longer_interval_weighs_more_low_frequency_noise():
    frequency = np.logspace(1, 9, 8001)
    density = 1e-10 / frequency ** 2
    assert noise.weighted_variance(frequency, density, 10e-6) > noise.weighted_variance(frequency, density, 6e-6)


def test_reset_noise_at_room_temperature():
    flat = (np.logspace(1, 9, 100), np.zeros(100))
    parts = noise.comparator_noise(flat, flat, 27)
    assert parts["reset_ktc"] == pytest.approx(23.7e-6, rel=0.01)
    assert parts["total"] == pytest.approx(parts["reset_ktc"])


def test_forward_and_back_add_in_power(tmp_path):
    frequency = np.logspace(1, 9, 2001)
    forward = write(tmp_path / "noise_forward.txt", frequency, np.full_like(frequency, 1e-18))
    back = write(tmp_path / "noise_back.txt", frequency, np.full_like(frequency, 4e-18))
    parts = noise.comparator_noise(noise.read_spectrum(forward), noise.read_spectrum(back), 27)
    assert parts["back"] / parts["forward"] == pytest.approx(2 / (8.7 / 8.0), rel=0.01)
    assert parts["total"] ** 2 == pytest.approx(parts["forward"] ** 2 + parts["back"] ** 2 + parts["reset_ktc"] ** 2)


def test_missing_spectrum_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path), "--temp", "27"]) == 2
    assert "no such spectrum" in capsys.readouterr().err


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_forward.txt"
    path.write_text("frequency density\n1 x\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_falling_frequencies_fail(tmp_path):
    frequency = np.logspace(9, 1, 50)
    path = write(tmp_path / "noise_forward.txt", frequency, np.ones(50))
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(tmp_path)]) == 2
    assert "temperature" in capsys.readouterr().err
