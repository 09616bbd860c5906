import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T_FORWARD = 6e-6
# Back ramp at full scale, the longest, and the trip's distance from the opening of S_rst.
T_BACK = 10e-6
T_CONVERSION = T_FORWARD + T_BACK

SPECTRA = {
    "forward": "noise_forward.raw",
    "hold": "noise_hold.raw",
    "threshold": "noise_threshold.raw",
    "reference": "noise_reference.raw",
    "coarse": "noise_coarse.raw",
    "back": "noise_back.raw",
    "preamp": "noise_preamp.raw",
}
FIGURES = ("ctotal_pf", "cint_pf", "preamp_gain")
# The latch in its integration state, on its own grid to 100 GHz: the fall of x1 and x2 over the
# phase, the pair's current, the capacitance of each side and the pair's transconductance.
LATCH_SPECTRUM = "noise_latch.raw"
LATCH_FIGURES = ("latch_dv_v", "latch_i_ua", "latch_c_ff", "latch_gm_us")

# Blocks of the budget table, by instance path in the bench.
GROUPS = (
    ("bolometers", r"^(ract|rblind)$"),
    ("bridge_bias", r"^xchannel\.xbridge\."),
    ("references", r"^xchannel\.xbias\."),
    ("ota", r"^xchannel\.xcore\.xota\."),
    # the clock device, the latch pair, the cross-coupled pairs, the resets and the SR stage
    ("latch", r"^xchannel\.xcore\.xcmp\.xm(nc|nl|nx|px|pr|pa|na|ps|ns)\d*$"),
    ("comparator", r"^xchannel\.xcore\.xcmp\."),
    ("discharge", r"^xchannel\.xdischarge\."),
    ("switches", r"^xchannel\.xcore\.xswitch\."),
)


def read_raw(path, gain=False):
    """Frequency and {device: noise power density} from an ngspice ASCII noise file.

    Each device's total is the vector whose name no other vector extends, and the totals must
    add up to the file's onoise_spectrum. With gain, also the squared gain from the input source,
    onoise_spectrum over inoise_spectrum.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such spectrum")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
        data = np.array(numbers).reshape(points, count)
    except (StopIteration, IndexError, ValueError) as error:
        raise ValueError(f"{path}: not an ngspice ASCII noise file ({error})") from None
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no frequency or onoise_spectrum vector")
    frequency = data[:, 0]
    if points < 10 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: frequencies must rise over ten or more points and values be finite")

    parts = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(parts)
    totals = [name for name in parts
              if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_" and index > 7)]
    devices = {name[len("onoise_"):]: data[:, names.index(name)] for name in totals}
    total = data[:, names.index("onoise_spectrum")]
    added = sum(devices.values()) if devices else np.zeros_like(total)
    if np.any(total < 0) or not np.allclose(added, total, rtol=1e-6, atol=1e-40):
        raise ValueError(f"{path}: the device spectra do not add up to onoise_spectrum")
    if not gain:
        return frequency, devices
    referred = data[:, names.index("inoise_spectrum")] if "inoise_spectrum" in names else np.zeros_like(total)
    if np.any(referred <= 0) or np.any(total <= 0):
        raise ValueError(f"{path}: inoise_spectrum and onoise_spectrum must be positive for a gain")
    return frequency, devices, total / referred


def instance(device):
    """xchannel.xbias.xmfr from n.xchannel.xbias.xmfr.nsg13_lv_nmos, ract from ract."""
    parts = device.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return device


# The extracted core is flat: its devices are x0, x1, ... and its inner nets keep their
# schematic paths with "_" for ".". A device joins a block by the nets on its terminals.
CORE = "xchannel.xcore."
SWITCH_NETS = {"rst", "rst_fine", "hold"}
LATCH_NETS = {"cmp", "clk", "cmp_x1", "cmp_x2", "cmp_o1", "cmp_o2", "xcmp_lat", "xcmp_set", "xcmp_reset",
              "xcmp_s1", "xcmp_s2", "xcmp_out_n"}
COMPARATOR_NETS = {"cmp_pre1", "cmp_pre2", "ibias_cmp"}


def core_blocks(netlist_text):
    """{instance path: block} for the devices of an extracted sairamp_core netlist."""
    body = re.search(r"(?ims)^\.subckt\s+sairamp_core\s.*?^\.ends", netlist_text)
    if not body:
        return {}
    blocks = {}
    for line in body.group(0).splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = {word.lower() for word in words[1:] if "=" not in word}
        if any(net.startswith("sairamp_") for net in nets):
            # an instance of a block (the schematic core): its devices go by their paths
            continue
        if nets & SWITCH_NETS or any(net.startswith("xswitch_") for net in nets):
            block = "switches"
        elif nets & LATCH_NETS:
            block = "latch"
        elif nets & COMPARATOR_NETS or any(net.startswith("xcmp_") for net in nets):
            block = "comparator"
        elif "ibias_ota" in nets or any(net.startswith("xota_") for net in nets):
            block = "ota"
        else:
            block = "core"
        blocks[CORE + words[0].lower()] = block
    return blocks


def group_of(device, core=None):
    name = instance(device)
    if core and name in core:
        return core[name]
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    if name.startswith(CORE):
        # a device of the core that neither its schematic path nor the extracted netlist places
        # would be weighted as a charge into ctiain whatever its block
        raise ValueError(f"{name}: a device of the core in no block")
    return "other"


def band_power(frequency, density, weight=1.0):
    values = density * weight
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def difference_weight(frequency, interval):
    """|H|^2 of x(t + interval) - x(t), 4 sin^2(pi f interval), taken at its mean of 2 where a log grid can't follow it."""
    return np.where(frequency * interval < 1, 4 * np.sin(np.pi * frequency * interval) ** 2, 2.0)


def sampled_pair(frequency, later, earlier, interval):
    """Power of a(t + interval) - b(t) for two spectra of one source that move in phase."""
    correlation = np.where(frequency * interval < 1, np.cos(2 * np.pi * frequency * interval), 0.0)
    return later + earlier - 2 * np.sqrt(later * earlier) * correlation


def integration_weight(frequency, interval):
    """|H|^2 of the mean over interval, sinc^2(f interval), taken at its mean where a log grid can't follow it."""
    x = np.pi * frequency * interval
    return np.where(frequency * interval < 1, np.sinc(frequency * interval) ** 2, 0.5 / np.maximum(x, 1e-30) ** 2)


def latch_time(figures):
    """The integration phase's length if the pair's current at the operating point moved x1 and x2 by their fall."""
    return figures["latch_c_ff"] * 1e-15 * figures["latch_dv_v"] / (figures["latch_i_ua"] * 1e-6)


def latch_contributions(latch, figures, core=None):
    """{device: variance in V^2 at the comparator input} of the latch's own devices.

    Each device's noise as a current into x1, averaged over the integration phase and referred to
    pre1 less pre2 by the pair's transconductance, then to the input by the preamplifier's gain.
    The other devices reach x1 and x2 through pre1 and pre2 and are counted in the preamplifier.
    """
    frequency, devices, gain = latch
    weight = integration_weight(frequency, latch_time(figures))
    transconductance = figures["latch_gm_us"] * 1e-6
    parts = {}
    for device, density in devices.items():
        if group_of(device, core) == "latch":
            parts[device] = band_power(frequency, density / gain, weight) / transconductance ** 2 / figures["preamp_gain"] ** 2
    return parts


def read_figures(log, names=FIGURES):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = ([0-9.eE+-]+)\s*$", log)
        if not match:
            raise ValueError(f"the run printed no '{name} = number'")
        value = float(match[1])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} is not a positive number")
        found[name] = value
    return found


def contributions(spectra, figures, core=None, latch=None):
    """{device: variance in V^2 at the comparator input} for each mechanism of the charge balance.

    forward: the charge on ctiain over the forward ramp, less what ctiaout moves through C_int.
    references: vref_f as a sampled difference over the conversion, vth at the trip against
        ctiaout at the opening of the reset switch, and the step of vhc less vhold when ctiaout
        leaves the coarse hold line for vhold. Only part of that step stays on vhold, so counting all
        of it is a bound.
    back: ctiaout less what vref_f moves, the discharge over the back ramp and the OTA once, at the trip.
    comparator: the preamplifier's output noise over its gain.
    latch: the latch's own devices over its integration phase (latch_contributions), when given.
    """
    frequency = spectra["forward"][0]
    for name, (other, _) in spectra.items():
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise ValueError(f"the {name} spectrum has another frequency grid")
    ratio = figures["ctotal_pf"] / figures["cint_pf"]
    forward_weight = difference_weight(frequency, T_FORWARD)
    back_weight = difference_weight(frequency, T_BACK)
    conversion_weight = difference_weight(frequency, T_CONVERSION)
    zero = np.zeros_like(frequency)

    def spectrum(name, device):
        return spectra[name][1].get(device, zero)

    parts = {}
    devices = set().union(*(devices for _, devices in spectra.values()))
    for device in devices:
        group = group_of(device, core)
        if group in ("comparator", "latch"):
            parts[device] = {"comparator": band_power(frequency, spectrum("preamp", device)) / figures["preamp_gain"] ** 2}
            continue
        hold, threshold, reference = (spectrum(name, device) for name in ("hold", "threshold", "reference"))
        forward = ratio ** 2 * band_power(frequency, spectrum("forward", device), forward_weight)
        references = ratio ** 2 * band_power(frequency, reference, conversion_weight)
        references += band_power(frequency, sampled_pair(frequency, threshold, hold, T_CONVERSION))
        references += band_power(frequency, spectrum("coarse", device))
        back = band_power(frequency, spectrum("back", device), 1.0 if group == "ota" else back_weight)
        parts[device] = {"forward": forward, "references": references, "back": back}
    if latch is not None:
        for device, variance in latch_contributions(latch, figures, core).items():
            parts.setdefault(device, {})["latch"] = variance
    return parts


def budget(parts, figures, temperature_c, core=None):
    """rms in V by mechanism, by block and in all, with the reset's kT/C."""
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError("temperature below absolute zero")
    capacitance_total, capacitance_int = figures["ctotal_pf"] * 1e-12, figures["cint_pf"] * 1e-12
    reset = BOLTZMANN * kelvin * capacitance_total / capacitance_int ** 2
    mechanisms = {"forward": 0.0, "references": 0.0, "back": 0.0, "comparator": 0.0, "latch": 0.0}
    groups = {group: 0.0 for group, _ in GROUPS} | {"core": 0.0, "other": 0.0}
    devices = {}
    for device, shares in parts.items():
        for mechanism, variance in shares.items():
            mechanisms[mechanism] += variance
        devices[device] = sum(shares.values())
        groups[group_of(device, core)] += devices[device]
    mechanisms["reset_ktc"] = reset
    total = sum(mechanisms.values())
    rms = lambda table: {name: math.sqrt(value) for name, value in table.items()}
    return rms(mechanisms), rms(groups), rms(devices), math.sqrt(total)


def analyse(folder, log, temperature, cells):
    """(figures, rms by mechanism, by block and by device, and the total) of a noise bench's run in
    folder, whose log and cell netlists are given as text."""
    folder = Path(folder)
    figures = read_figures(log, FIGURES + LATCH_FIGURES)
    spectra = {name: read_raw(folder / file) for name, file in SPECTRA.items()}
    latch = read_raw(folder / LATCH_SPECTRUM, gain=True)
    core = core_blocks(cells)
    mechanisms, groups, devices, total = budget(contributions(spectra, figures, core, latch), figures, temperature, core)
    return figures, mechanisms, groups, devices, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator-input noise from the noise bench's spectra")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--devices", type=int, default=12, help="how many of the largest devices to print")
    args = parser.parse_args(argv)
    temperature = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise ValueError("no temperature: give --temp or set SIGNOFF_TEMP")
        folder = Path(args.folder)
        log = folder / "run.log"
        if not log.is_file():
            raise ValueError(f"{log}: no such log")
        # signoff writes the run's cell netlists beside the deck; the extracted core's devices
        # find their blocks there
        cells = folder / "cells.spice"
        figures, mechanisms, groups, devices, total = analyse(folder, log.read_text(), float(temperature),
                                                              cells.read_text() if cells.is_file() else "")
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    print(f"latch_t_ns = {latch_time(figures) * 1e9:.4f}")
    for name, value in mechanisms.items():
        print(f"{name}_uv = {value * 1e6:.3f}")
    for name, value in groups.items():
        print(f"block_{name}_uv = {value * 1e6:.3f}")
    largest = sorted(devices.items(), key=lambda item: -item[1])[:args.devices]
    for device, value in largest:
        print(f"# {instance(device):40s} {value * 1e6:9.3f} uV")
    print(f"vn_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
