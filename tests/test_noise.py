import math

import numpy as np
import pytest

from sairamp import noise

FREQUENCY = np.logspace(1, 9, 8001)
FIGURES = {"ctotal_pf": 16.7, "cint_pf": 16.0, "preamp_gain": 5.0}


def write_raw(path, frequency, vectors, total=None):
    """An ngspice ASCII noise file with the given vectors besides frequency and onoise_spectrum."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *vectors]
    if total is None:
        total = sum(values for name, values in vectors.items() if not name.endswith(("_thermal", "_flicker")))
    columns = [frequency, np.zeros_like(frequency), total, *vectors.values()]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def spectra_with(**devices):
    """Every spectrum of the bench, zero but for {spectrum: {device: density}}."""
    spectra = {name: (FREQUENCY, {}) for name in noise.SPECTRA}
    for name, table in devices.items():
        spectra[name] = (FREQUENCY, table)
    return spectra


def test_device_totals_are_read_without_their_parts(tmp_path):
    frequency = np.logspace(1, 9, 20)
    path = write_raw(tmp_path / "n.raw", frequency, {
        "onoise_n.xchannel.xbias.xmfr.nsg13_lv_nmos": np.full(20, 3e-16),
        "onoise_n.xchannel.xbias.xmfr.nsg13_lv_nmos_flicker": np.full(20, 1e-16),
        "onoise_n.xchannel.xbias.xmfr.nsg13_lv_nmos_thermal": np.full(20, 2e-16),
        "onoise_ract": np.full(20, 5e-16),
    })
    read, devices = noise.read_raw(path)
    assert np.allclose(read, frequency)
    assert set(devices) == {"n.xchannel.xbias.xmfr.nsg13_lv_nmos", "ract"}
    assert devices["ract"][0] == pytest.approx(5e-16)


def test_device_totals_must_add_up(tmp_path):
    frequency = np.logspace(1, 9, 20)
    path = write_raw(tmp_path / "n.raw", frequency, {"onoise_ract": np.full(20, 5e-16)}, total=np.full(20, 1e-15))
    with pytest.raises(ValueError, match="add up"):
        noise.read_raw(path)


def test_garbled_or_missing_spectrum_fails(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text("Title: x\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\nValues:\n 0 1\n")
    with pytest.raises(ValueError):
        noise.read_raw(path)
    with pytest.raises(ValueError, match="no such spectrum"):
        noise.read_raw(tmp_path / "absent.raw")


def test_instance_names():
    assert noise.instance("n.xchannel.xbias.xmfr.nsg13_lv_nmos") == "xchannel.xbias.xmfr"
    assert noise.instance("ract") == "ract"
    assert noise.group_of("n.xchannel.xcore.xota.xmp1.nsg13_lv_pmos") == "ota"
    assert noise.group_of("rblind") == "bolometers"


def test_white_noise_difference_doubles_the_band_power():
    frequency = np.linspace(1, 1e6, 200001)
    density = np.full_like(frequency, 1e-16)
    variance = noise.band_power(frequency, density, noise.difference_weight(frequency, 6e-6))
    assert variance == pytest.approx(2 * 1e-16 * 1e6, rel=0.01)


def test_forward_current_gives_its_charge_over_c_int():
    current, total = 1e-26, FIGURES["ctotal_pf"] * 1e-12
    density = current / (2 * math.pi * FREQUENCY * total) ** 2
    parts = noise.contributions(spectra_with(forward={"n.xchannel.xbridge.xmny.nsg13_hv_nmos": density}), FIGURES)
    variance = parts["n.xchannel.xbridge.xmny.nsg13_hv_nmos"]["forward"]
    assert variance == pytest.approx(current * noise.T_FORWARD / 2 / (FIGURES["cint_pf"] * 1e-12) ** 2, rel=0.05)


def test_discharge_integrates_over_the_back_ramp_and_the_ota_counts_once():
    current, cint = 1e-26, FIGURES["cint_pf"] * 1e-12
    density = current / (2 * math.pi * FREQUENCY * cint) ** 2
    parts = noise.contributions(spectra_with(back={"n.xchannel.xdischarge.xmd0.nsg13_lv_nmos": density}), FIGURES)
    assert parts["n.xchannel.xdischarge.xmd0.nsg13_lv_nmos"]["back"] == pytest.approx(
        current * noise.T_BACK / 2 / cint ** 2, rel=0.05)

    flat = np.where(FREQUENCY < 1e6, 1e-16, 0.0)
    parts = noise.contributions(spectra_with(back={"n.xchannel.xcore.xota.xmp1.nsg13_lv_pmos": flat,
                                                  "n.xchannel.xdischarge.xmd0.nsg13_lv_nmos": flat}), FIGURES)
    ota = parts["n.xchannel.xcore.xota.xmp1.nsg13_lv_pmos"]["back"]
    discharge = parts["n.xchannel.xdischarge.xmd0.nsg13_lv_nmos"]["back"]
    assert ota == pytest.approx(1e-16 * 1e6, rel=0.01)
    assert discharge == pytest.approx(2 * ota, rel=0.02)


def test_shared_slow_reference_noise_cancels_and_private_noise_counts_whole():
    slow = np.where(FREQUENCY < 100, 1e-12, 0.0)
    shared = noise.contributions(spectra_with(hold={"n.xchannel.xbias.xrth.nr": slow},
                                              threshold={"n.xchannel.xbias.xrth.nr": slow}), FIGURES)
    private = noise.contributions(spectra_with(threshold={"n.xchannel.xbias.xmft.nsg13_lv_pmos": slow}), FIGURES)
    assert shared["n.xchannel.xbias.xrth.nr"]["references"] < 0.01 * noise.band_power(FREQUENCY, slow)
    assert private["n.xchannel.xbias.xmft.nsg13_lv_pmos"]["references"] == pytest.approx(
        noise.band_power(FREQUENCY, slow))


def test_filtered_reference_counts_as_a_difference_over_the_conversion():
    flat = np.where(FREQUENCY < 1e6, 1e-16, 0.0)
    parts = noise.contributions(spectra_with(reference={"n.xchannel.xbias.xrf.nr": flat}), FIGURES)
    ratio = FIGURES["ctotal_pf"] / FIGURES["cint_pf"]
    assert parts["n.xchannel.xbias.xrf.nr"]["references"] == pytest.approx(2 * ratio ** 2 * 1e-16 * 1e6, rel=0.02)


def test_coarse_hold_line_counts_whole_and_adds_to_the_hold_pair():
    flat = np.where(FREQUENCY < 1e6, 1e-16, 0.0)
    device = "n.xchannel.xbias.xmfc.nsg13_lv_pmos"
    alone = noise.contributions(spectra_with(coarse={device: flat}), FIGURES)[device]["references"]
    assert alone == pytest.approx(1e-16 * 1e6, rel=0.02)
    both = noise.contributions(spectra_with(coarse={device: flat}, threshold={device: flat}), FIGURES)
    assert both[device]["references"] == pytest.approx(2 * alone, rel=0.02)


def test_comparator_noise_is_referred_through_the_preamplifier_gain():
    flat = np.where(FREQUENCY < 1e6, 1e-16, 0.0)
    parts = noise.contributions(spectra_with(preamp={"n.xchannel.xcore.xcmp.xmn1.nsg13_lv_nmos": flat}), FIGURES)
    assert parts["n.xchannel.xcore.xcmp.xmn1.nsg13_lv_nmos"]["comparator"] == pytest.approx(
        1e-16 * 1e6 / FIGURES["preamp_gain"] ** 2, rel=0.01)


def test_reset_noise_and_totals():
    mechanisms, groups, devices, total = noise.budget({"rblind": {"forward": 4e-9, "references": 0.0, "back": 0.0},
                                                       "n.xchannel.xcore.xota.xmp1.nsg13_lv_pmos":
                                                           {"forward": 0.0, "references": 0.0, "back": 1e-9}},
                                                      FIGURES, 27)
    assert mechanisms["reset_ktc"] == pytest.approx(16.4e-6, rel=0.01)
    assert groups["bolometers"] == pytest.approx(math.sqrt(4e-9))
    assert groups["ota"] == pytest.approx(math.sqrt(1e-9))
    assert total ** 2 == pytest.approx(5e-9 + mechanisms["reset_ktc"] ** 2)


def test_figures_must_be_printed_and_positive():
    assert noise.read_figures("ctotal_pf = 16.7\ncint_pf = 16\npreamp_gain = 5\n") == FIGURES
    with pytest.raises(ValueError, match="preamp_gain"):
        noise.read_figures("ctotal_pf = 16.7\ncint_pf = 16\n")
    with pytest.raises(ValueError, match="positive"):
        noise.read_figures("ctotal_pf = 16.7\ncint_pf = -16\npreamp_gain = 5\n")


def test_grids_must_agree():
    other = (np.logspace(1, 8, 8001), {})
    spectra = spectra_with()
    spectra["back"] = other
    with pytest.raises(ValueError, match="grid"):
        noise.contributions(spectra, FIGURES)


def test_missing_log_or_temperature_fails(tmp_path, monkeypatch, capsys):
    assert noise.main([str(tmp_path), "--temp", "27"]) == 2
    assert "no such log" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(tmp_path)]) == 2
    assert "temperature" in capsys.readouterr().err


EXTRACTED_CORE = """\
.subckt sairamp_core vdd vss vref vref_f vth vhold ctiain ctiaout clk rst rst_fine hold cmp ibias_ota ibias_cmp
X0 xota_tail vref_f xota_fold1 xota_tail sg13_lv_pmos w=5u l=0.4u
X1 ctiaout hold vhold vss sg13_lv_nmos w=4u l=0.13u
X2 xcmp_tail ctiaout xcmp_d1 vss sg13_lv_nmos w=5u l=6u
X3 ctiain xswitch_rst_n ctiain vss sg13_lv_nmos w=0.5u l=0.25u
X4 ctiain ctiaout cap_cmim l=73u w=73u
X5 otaout xota_pcas xota_top2 vdd sg13_lv_pmos w=4u l=0.5u
X6 ibias_ota ibias_ota vdd vdd sg13_lv_pmos w=1u l=1u
X7 ibias_cmp ibias_cmp vdd vdd sg13_lv_pmos w=1u l=2u
X8 vss vss vss vss sg13_lv_nmos w=1u l=4u
C0 ctiain vss 1f
.ends
"""


def test_extracted_core_devices_join_blocks_by_their_nets():
    core = noise.core_blocks(EXTRACTED_CORE)
    assert core == {"xchannel.xcore.x0": "ota", "xchannel.xcore.x1": "switches",
                    "xchannel.xcore.x2": "comparator", "xchannel.xcore.x3": "switches",
                    "xchannel.xcore.x4": "core", "xchannel.xcore.x5": "ota",
                    "xchannel.xcore.x6": "ota", "xchannel.xcore.x7": "comparator",
                    "xchannel.xcore.x8": "core"}
    assert noise.group_of("n.xchannel.xcore.x2.nsg13_lv_nmos", core) == "comparator"
    # schematic names still go by their paths, and no netlist gives no map
    assert noise.group_of("n.xchannel.xcore.xota.xmp1.nsg13_lv_pmos", core) == "ota"
    assert noise.core_blocks("* no core here\n") == {}
    # a core device that no netlist places must not fall silently into "other"
    with pytest.raises(ValueError):
        noise.group_of("n.xchannel.xcore.x99.nsg13_lv_nmos", core)
    assert noise.group_of("n.xchannel.xbuffer_rst.xn0.nsg13_lv_nmos", core) == "other"


LATCH_FIGURES = {"latch_dv_v": 0.5, "latch_i_ua": 10.0, "latch_c_ff": 4.0, "latch_gm_us": 200.0}
LATCH_FREQUENCY = np.logspace(1, 11, 2001)


def test_integration_weight_averages_white_noise_over_its_interval():
    # the mean of white noise of one-sided density S over T has a variance S / (2 T)
    frequency = np.logspace(0, 13, 20001)
    interval = 0.2e-9
    variance = noise.band_power(frequency, np.full_like(frequency, 1e-20), noise.integration_weight(frequency, interval))
    assert variance == pytest.approx(1e-20 / (2 * interval), rel=0.02)


def test_latch_time_is_its_fall_at_the_pair_current():
    # 4 fF moved by 0.5 V at 10 uA takes 0.2 ns; a swapped ratio would read 5 ns or 0.8 ns
    assert noise.latch_time(LATCH_FIGURES) == pytest.approx(0.2e-9, rel=1e-9)


def test_latch_pair_noise_is_referred_through_its_transconductance_and_the_preamplifier():
    figures = FIGURES | LATCH_FIGURES
    current = 4 * noise.BOLTZMANN * 300 * 0.7 * 200e-6
    transimpedance = 1e6 / (1 + 1j * LATCH_FREQUENCY / 3e7)
    squared = np.abs(transimpedance) ** 2
    latch = (LATCH_FREQUENCY, {"n.xchannel.xcore.xcmp.xmnl1.nsg13_lv_nmos": current * squared,
                               "n.xchannel.xcore.xcmp.xmn1.nsg13_lv_nmos": current * squared,
                               "n.xchannel.xbias.xmfr.nsg13_lv_nmos": current * squared}, squared)
    parts = noise.latch_contributions(latch, figures)
    # only the latch's own device counts: the preamplifier and the references reach x1 through pre1
    assert set(parts) == {"n.xchannel.xcore.xcmp.xmnl1.nsg13_lv_nmos"}
    expected = current / (2 * noise.latch_time(figures)) / (200e-6) ** 2 / FIGURES["preamp_gain"] ** 2
    assert parts["n.xchannel.xcore.xcmp.xmnl1.nsg13_lv_nmos"] == pytest.approx(expected, rel=0.03)
    # twice the transconductance refers a quarter of the variance
    stronger = noise.latch_contributions(latch, figures | {"latch_gm_us": 400.0})
    assert stronger["n.xchannel.xcore.xcmp.xmnl1.nsg13_lv_nmos"] == pytest.approx(expected / 4, rel=0.03)


def test_latch_spectrum_needs_its_input_gain(tmp_path):
    path = write_raw(tmp_path / "latch.raw", LATCH_FREQUENCY, {"onoise_n.xchannel.xcore.xcmp.xmnl1.nsg13_lv_nmos":
                                                              np.full(len(LATCH_FREQUENCY), 1e-12)})
    # write_raw leaves inoise_spectrum at zero, which gives no gain
    with pytest.raises(ValueError, match="gain"):
        noise.read_raw(path, gain=True)
    assert len(noise.read_raw(path)) == 2


def test_latch_figures_must_be_printed():
    log = "latch_dv_v = 0.5\nlatch_i_ua = 10\nlatch_c_ff = 4\n"
    with pytest.raises(ValueError, match="latch_gm_us"):
        noise.read_figures(log, noise.LATCH_FIGURES)


def test_extracted_latch_devices_are_told_from_the_preamplifier():
    core = noise.core_blocks(".subckt sairamp_core vdd vss clk cmp cmp_pre1 cmp_pre2\n"
                             "X0 cmp_x1 cmp_pre2 xcmp_lat vss sg13_lv_nmos w=2u l=0.5u\n"
                             "X1 xcmp_lat clk vss vss sg13_lv_nmos w=0.5u l=2u\n"
                             "X2 cmp_pre1 cmp_pre1 vdd vdd sg13_lv_pmos w=1u l=2u\n"
                             "X3 xcmp_d1 ctiaout xcmp_tail vss sg13_lv_nmos w=5u l=6u\n.ends\n")
    assert core == {"xchannel.xcore.x0": "latch", "xchannel.xcore.x1": "latch",
                    "xchannel.xcore.x2": "comparator", "xchannel.xcore.x3": "comparator"}
    assert noise.group_of("n.xchannel.xcore.xcmp.xmnl2.nsg13_lv_nmos") == "latch"
    assert noise.group_of("n.xchannel.xcore.xcmp.xmp3.nsg13_lv_pmos") == "comparator"


def test_block_instances_of_the_schematic_core_are_not_devices():
    core = noise.core_blocks(".subckt sairamp_core vdd vss clk cmp\n"
                             "xcmp vdd vss ctiaout vth clk cmp ibias_cmp cmp_pre1 cmp_pre2 sairamp_comparator\n"
                             "xcint1 ctiain ctiaout cap_cmim w=73u l=73u m=1\n.ends\n")
    assert core == {"xchannel.xcore.xcint1": "core"}
