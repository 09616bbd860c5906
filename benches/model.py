import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conversions  # noqa: E402
from sairamp import channel, model, model_blocks, noise  # noqa: E402

CAREFUL = (conversions.CAREFUL, conversions.CAREFUL_GMIN)
# The steering and comparator decks measure charges of a few fC and lags in fractions of a count, so
# their fast control keeps the header's charge tolerance.
BLOCK_ATTEMPTS = (conversions.FAST_FINE_CHARGE, *CAREFUL)
CURRENT_FIGURES = ("iref_na", "vref_v", "vref_f_v", "vdump_v", "vth_v", "hold_error_mv", "bridge_zero_na", "bridge_scene_na",
                   "ctotal_0", "ctotal_0.1", "discharge_na", "z_back_kohm", "cint_pf", "ota_offset_mv")
SWEEP_FILES = {"leakage": "model_leakage.txt", "bridge_zero": "model_bridge_zero.txt",
               "bridge_scene": "model_bridge_scene.txt", "test_low": "model_test_low.txt",
               "test_high": "model_test_high.txt"}
STEERING_EVENTS = ("fine_open", "steer_in", "steer_out", "loop_close")
COMPARATOR_SCHEDULE = ("up", "turn", "down_end", "lag0", "lag1", "lag2", "lag3", "up_clock", "down_clock", "lag0_clock",
                       "lag1_clock", "lag2_clock", "lag3_clock")
# Noise blocks of the noise bench that the model keeps apart; the latch joins the comparator.
NOISE_GROUPS = {"bolometers": "bolometers", "bridge_bias": "bridge_bias", "references": "references", "ota": "ota",
                "latch": "comparator", "comparator": "comparator", "discharge": "discharge", "switches": "switches",
                "core": "other", "other": "other"}


def deck(name, header, netlist):
    return conversions.plain_deck(ROOT / "benches" / name, header, netlist)


def run(folder, name, text, wanted, attempts=CAREFUL):
    folder.mkdir(parents=True, exist_ok=True)
    found, runs = conversions.run_deck(text, folder, name, wanted, attempts=attempts)
    print(f"{name}_attempts = {runs}")
    return found


def checked(step, *args):
    try:
        return step(*args)
    except (model_blocks.BlockError, model.ParameterError, ValueError) as error:
        raise SystemExit(f"{step.__name__}: {error}") from None


# BLOCK RUNS
def currents(folder, header, netlist):
    found = run(folder, "model_currents", deck("model_currents.sp", header, netlist), CURRENT_FIGURES)
    start = found["vref_f_v"]
    sweeps = {name: checked(model_blocks.read_sweep, folder / file, start) for name, file in SWEEP_FILES.items()}
    levels = sweeps["leakage"][0]
    if any(sweep[0] != levels for sweep in sweeps.values()):
        raise SystemExit("the sweeps of model_currents.sp do not share their levels")
    return found, levels, {name: list(sweep[1]) for name, sweep in sweeps.items()}


def steering(folder, header, netlist, found):
    schedule = run(folder, "model_steering", deck("model_steering.sp", header, netlist), STEERING_EVENTS,
                   attempts=BLOCK_ATTEMPTS)
    events = {name: value * 1e-9 for name, value in schedule.items()}
    runs = {}
    for name in ("bridge", "test_low", "test_high"):
        time, vectors = checked(model_blocks.read_columns, folder / f"model_steering_{name}.txt", 4)
        runs[name] = (time, *vectors)
    charges = {}
    for name, (time, current, _, _, _) in runs.items():
        charges[name] = [checked(model_blocks.step_charge, time, current, events[event])
                         for event in ("fine_open", "steer_in", "steer_out")]
    time, _, ctiain, vref_f, ctiaout = runs["bridge"]
    q_loop = checked(model_blocks.loop_charge, time, ctiain, ctiaout, events["loop_close"], found["ctotal_0"] * 1e-12,
                     found["cint_pf"] * 1e-12, found["discharge_na"] * 1e-9)
    kick = np.interp(events["loop_close"] + 390e-9, time, vref_f) - np.interp(events["loop_close"] - 1e-9, time, vref_f)
    print(f"vref_f_kick_uv = {kick * 1e6:.3f}")
    return charges, q_loop


LEVELS_LINE = ".param vref_level=0.42 vth_level=0.72"


def with_levels(text, vref, vth):
    """The comparator deck with the corner's vref and vth in place of its tt levels."""
    if text.count(LEVELS_LINE) != 1:
        raise SystemExit(f"model_comparator.sp has no line '{LEVELS_LINE}'")
    return text.replace(LEVELS_LINE, f".param vref_level={vref:.6f} vth_level={vth:.6f}")


def comparator(folder, header, netlist, vdd, levels):
    text = with_levels(deck("model_comparator.sp", header, netlist), levels["vref_v"], levels["vth_v"])
    schedule = run(folder, "model_comparator", text, COMPARATOR_SCHEDULE, attempts=BLOCK_ATTEMPTS)
    time, (ctiaout, vth, decision) = checked(model_blocks.read_columns, folder / "model_comparator.txt", 3)
    return checked(model_blocks.comparator, time, ctiaout - vth, decision,
                   {name: value * 1e-9 for name, value in schedule.items()}, 0.5 * vdd)


def noise_variances(folder, header, netlist, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck("noise.sp", header, netlist)
    conversions.run_deck(text, folder, "noise", ["ctotal_pf"], attempts=CAREFUL)
    try:
        _, mechanisms, groups, _, total = noise.analyse(folder, (folder / "noise.log").read_text(), temperature, netlist)
    except ValueError as error:
        raise SystemExit(f"noise: {error}") from None
    variances = {}
    for group, rms in groups.items():
        block = NOISE_GROUPS[group]
        variances[block] = variances.get(block, 0.0) + rms ** 2
    variances["reset_ktc"] = mechanisms["reset_ktc"] ** 2
    print(f"noise_total_uv = {total * 1e6:.3f}")
    return variances


def parameters(folder, header, netlist, vdd, temperature):
    """The model's parameters from the block runs at this corner, written to model_parameters.json."""
    found, levels, sweeps = currents(folder, header, netlist)
    charges, q_loop = steering(folder, header, netlist, found)
    compared = comparator(folder, header, netlist, vdd, found)
    variances = noise_variances(folder / "noise", header, netlist, temperature)
    data = {
        "i_ref": found["iref_na"] * 1e-9,
        "i_back": found["discharge_na"] * 1e-9,
        "c_total": found["ctotal_0"] * 1e-12,
        "c_ramp": found["ctotal_0.1"] * 1e-12,
        "c_int": found["cint_pf"] * 1e-12,
        "z_back": found["z_back_kohm"] * 1e3,
        "ota_offset": found["ota_offset_mv"] * 1e-3,
        "hold_error": found["hold_error_mv"] * 1e-3,
        "comparator_offset": compared["offset_v"],
        "comparator_lag": compared["lag_counts"],
        "q_fine": charges["bridge"][0],
        "q_loop": q_loop,
        "q_bridge_on": charges["bridge"][1],
        "q_bridge_off": charges["bridge"][2],
        "q_test_on": [charges["test_low"][1], charges["test_high"][1]],
        "q_test_off": [charges["test_low"][2], charges["test_high"][2]],
        "bridge_zero_dump": found["bridge_zero_na"] * 1e-9,
        "bridge_scene_dump": found["bridge_scene_na"] * 1e-9,
        "levels": list(levels),
        **sweeps,
        "noise": variances,
    }
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    params = checked(model.read_parameters, folder / "model_parameters.json")
    print(f"comparator_delay_counts = {compared['delay_counts']:.4f}")
    print_parameters(params)
    return params


def print_parameters(params):
    print(f"discharge_ratio = {params.i_back / params.i_ref:.6f}")
    print(f"test_low_ratio = {params.test_low(0.0) / params.i_ref:.6f}")
    print(f"test_high_ratio = {params.test_high(0.0) / params.i_ref:.6f}")
    print(f"c_total_pf = {params.c_total * 1e12:.4f}")
    print(f"c_ramp_pf = {params.c_ramp * 1e12:.4f}")
    print(f"c_int_pf = {params.c_int * 1e12:.4f}")
    print(f"ota_z_kohm = {params.z_back * 1e-3:.4f}")
    print(f"ota_offset_mv = {params.ota_offset * 1e3:.5f}")
    print(f"hold_error_mv = {params.hold_error * 1e3:.5f}")
    print(f"comparator_offset_mv = {params.comparator_offset * 1e3:.4f}")
    print(f"comparator_lag_counts = {params.comparator_lag:.4f}")
    for name in ("q_fine", "q_loop", "q_bridge_on", "q_bridge_off"):
        print(f"{name}_fc = {getattr(params, name) * 1e15:.3f}")
    for index, level in enumerate(("low", "high")):
        print(f"q_test_on_{level}_fc = {params.q_test_on[index] * 1e15:.3f}")
        print(f"q_test_off_{level}_fc = {params.q_test_off[index] * 1e15:.3f}")
    print(f"leakage_pa = {params.leakage(0.0) * 1e12:.3f}")
    print(f"count_mv = {params.count_volts * 1e3:.5f}")
    for block, variance in params.noise.items():
        print(f"noise_{block}_uv = {math.sqrt(variance) * 1e6:.3f}")
    print(f"noise_counts_rms = {model.noise_counts(params):.4f}")


def print_terms(label, parts):
    print(f"# {label}: " + ", ".join(f"{name} {value:+.3f}" for name, value in parts.items()))


# THE MODEL AGAINST THE TRANSISTORS
def transistor_codes(folder, header, netlist):
    """The channel bench's five conversions as transistors."""
    words = [word for index in range(1, channel.CONVERSIONS + 1)
             for word in (f"current{index}_na", f"code{index}", f"ramp_ratio{index}")]
    return run(folder / "channel", "channel", deck("channel.sp", header, netlist), words, attempts=conversions.ATTEMPTS)


def agreement(found, params):
    """The model at the bridge currents of the transistor run, against its codes."""
    ours, theirs = [], []
    print(f"# {'current_na':>10} {'transistors':>11} {'model':>6} {'ideal':>6} {'crossing':>9}")
    for index in range(1, channel.CONVERSIONS + 1):
        current = found[f"current{index}_na"] * 1e-9
        transistors = round(found[f"code{index}"])
        code, _, counts, parts = model.bridge_conversion(params, current)
        ours.append(code)
        theirs.append(transistors)
        print(f"# {current * 1e9:10.2f} {transistors:11d} {code:6d} {model.ideal_code(current, params.i_dis):6d} {counts:9.3f}")
        print_terms(f"{current * 1e9:.1f} nA", parts)
        print(f"model_code{index} = {code}")
        print(f"transistor_code{index} = {transistors}")
    for level in ("low", "high"):
        code, _, counts, parts = model.test_conversion(params, level)
        print_terms(f"test {level}", parts)
        print(f"model_test_{level} = {code}")
    print(f"agreement_counts = {model.agreement_counts(ours, theirs)}")


# LINEARITY
def linearity(folder, params, inputs=40, repeats=200, seed=20261222):
    """INL from the transition levels of every code, and the temporal noise of the code."""
    codes = np.arange(model.ZERO_CODE + 1, model.FULL_SCALE + 1)
    try:
        levels = np.array([model.transition_level(params, code) for code in codes])
        deviations = model.inl(codes, levels)
    except ValueError as error:
        raise SystemExit(f"linearity: {error}") from None
    count = params.i_dis / model.ZERO_CODE
    errors = (levels - (codes - model.ZERO_CODE - 1) * count) / count
    with open(folder / "linearity.csv", "w") as handle:
        handle.write("code,transition_na,inl_counts,error_counts\n")
        for code, level, deviation, error in zip(codes, levels, deviations, errors):
            handle.write(f"{code},{level * 1e9:.6f},{deviation:.6f},{error:.6f}\n")

    # Temporal noise: inputs spread over the range with their ideal crossings at evenly spaced
    # fractions of a count, so that the quantization's phase is sampled too.
    generator = np.random.default_rng(seed)
    spreads = []
    for index in range(inputs):
        crossing = 160 + (230 * index) // inputs + (index + 0.5) / inputs
        current = (crossing / model.ZERO_CODE - 1) * params.i_dis
        spreads.append(np.std(model.noisy_codes(params, current, repeats, generator)))
    gain = (codes[-1] - codes[0]) / ((levels[-1] - levels[0]) * 1e9)
    print(f"gain_counts_per_na = {gain:.6f}")
    print(f"gain_error_pct = {abs(gain / (1e-9 / count) - 1) * 100:.4f}")
    print(f"first_transition_na = {levels[0] * 1e9:.4f}")
    print(f"transfer_error_counts = {model.worst(errors):.4f}")
    print(f"noise_rms_crossing_counts = {model.noise_counts(params):.4f}")
    print(f"inl_counts = {abs(model.worst(deviations)):.4f}")
    print(f"noise_counts = {model.temporal_noise(spreads):.4f}")


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if mode == "linearity":
        linearity(folder, parameters(folder, header, netlist, vdd, temperature))
        return

    params = parameters(folder, header, netlist, vdd, temperature)
    agreement(transistor_codes(folder, header, netlist), params)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("agreement", "linearity"):
        raise SystemExit("usage: model.py agreement|linearity")
    main(sys.argv[1])
