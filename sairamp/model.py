import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# CONVERSION
CLOCK = 40e-9
FORWARD_COUNTS = 150          # clocks of the forward ramp
DISCHARGE_RATIO = 0.3         # I_dis / I_ref
ZERO_CODE = 150
FULL_SCALE = 400

# LOGIC
# The code is the first deciding edge less DELAY_COUNTS; decisions before FIRST_DECISION are ignored,
# and no trip by LAST_DECISION gives full scale with ovr.
DELAY_COUNTS = 7
FIRST_DECISION = ZERO_CODE + DELAY_COUNTS
LAST_DECISION = FULL_SCALE + DELAY_COUNTS - 1

# Terms of the crossing, in counts, in the order of the error budget
TERMS = ("discharge", "test_ratio", "conductance", "leakage", "injection", "hold", "ota", "comparator_offset",
         "comparator_lag")
NOISE_BLOCKS = ("bolometers", "bridge_bias", "references", "ota", "comparator", "discharge", "switches", "reset_ktc",
                "other")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Current:
    """A current into ctiain against ctiain's rise above vref_f (V), from a DC sweep."""
    levels: tuple
    amperes: tuple

    def __call__(self, rise):
        return float(np.interp(rise, self.levels, self.amperes))


@dataclass(frozen=True)
class Parameters:
    i_ref: float                 # reference current from the bench
    i_back: float                # net current out of ctiain in the back ramp, leakage included
    c_total: float               # ctiain at vref_f, with ctiaout held (C_int + C_p)
    c_ramp: float                # the same 0.1 V above vref_f, along the forward ramp
    c_int: float
    z_back: float                # real part of ctiain's impedance in the closed loop, (1 + C_L / C_int) / gm
    ota_offset: float            # ctiain less vref_f in the loop at zero output current
    hold_error: float            # ctiaout less vth while S_hold holds it
    comparator_offset: float     # mean of a slow rising and falling decision, at ctiaout
    comparator_lag: float        # counts at the back ramp's slope, the offset's share taken out
    q_fine: float                # charge into ctiain when the fine reset switch opens
    q_loop: float                # charge into ctiain when the loop closes at count 150
    q_bridge_on: float           # steering at count 0 and count 150, the discharge steered in at 150
    q_bridge_off: float
    q_test_on: tuple             # (low, high)
    q_test_off: tuple
    leakage: Current             # nothing steered in
    bridge_zero: Current         # bridge steered in, balanced at zero scene
    bridge_zero_dump: float      # the bolometer difference current with the bridge in vdump
    bridge_scene: Current        # the same under a scene near full scale
    bridge_scene_dump: float
    test_low: Current
    test_high: Current
    noise: dict = field(default_factory=dict)   # {block: variance in V^2 at the comparator input}

    # DERIVED
    @property
    def i_dis(self):
        return DISCHARGE_RATIO * self.i_ref

    @property
    def count_charge(self):
        """Charge of one count: the back ramp's current over a clock."""
        return self.i_back * CLOCK

    @property
    def count_volts(self):
        """ctiaout's rise over a clock of the back ramp, one count at the comparator."""
        return self.count_charge / self.c_int


# IDEAL TRANSFER
def ideal_crossing(current, i_dis):
    return ZERO_CODE * (1 + current / i_dis)


def ideal_code(current, i_dis):
    return int(min(max(math.ceil(ideal_crossing(current, i_dis) - 1e-9), ZERO_CODE), FULL_SCALE))


# INPUTS
def bridge_current(params, current):
    """The bridge's current into ctiain against ctiain's rise, for a conversion whose bolometer
    difference current, measured with the bridge in vdump, is current. The followers' output
    conductance moves it from that value as ctiain leaves vdump's level; the change is taken from
    the sweeps at zero scene and near full scale, in proportion to the current."""
    span = params.bridge_scene_dump - params.bridge_zero_dump
    share = (current - params.bridge_zero_dump) / span

    def into(rise):
        zero = params.bridge_zero(rise) - params.bridge_zero_dump
        scene = params.bridge_scene(rise) - params.bridge_scene_dump
        return current + zero + share * (scene - zero) - params.leakage(rise)
    return into


def test_current(params, level):
    """The test source's current into ctiain at level 'low' or 'high', leakage taken out."""
    sweep = {"low": params.test_low, "high": params.test_high}[level]
    return lambda rise: sweep(rise) - params.leakage(rise)


# FORWARD RAMP
def forward_charge(params, into, steps=30):
    """(signal charge, leakage charge) over the forward ramp. ctiain rises at the current over
    c_ramp, and each current follows ctiain's level; midpoint steps of five clocks."""
    rise, signal, leak = 0.0, 0.0, 0.0
    step = FORWARD_COUNTS * CLOCK / steps
    for _ in range(steps):
        middle = rise + 0.5 * step * (into(rise) + params.leakage(rise)) / params.c_ramp
        signal += into(middle) * step
        leak += params.leakage(middle) * step
        rise += step * (into(middle) + params.leakage(middle)) / params.c_ramp
    return signal, leak


# CROSSING
def terms(params, into, nominal_current, q_on, q_off, start_current):
    """Each error term of the crossing in counts, beside the ideal forward charge of
    nominal_current over the forward ramp at the ideal discharge current. start_current is the
    source's own current at vref_f: the bridge's as measured, the test source's as it is.

    The charge balance at the trip, with ctiain back near vref_f and ctiaout at vth plus the
    comparator's offset, against the opening of the fine switch:

        I_back T_back = Q_signal + Q_leak + Q_inj + C_int (vth - vhold) - C_total (V_os,ota - I_back Z)
    """
    signal, leak = forward_charge(params, into)
    ideal = nominal_current * FORWARD_COUNTS * CLOCK
    counts = params.count_charge
    return {
        "discharge": ideal / counts - FORWARD_COUNTS * nominal_current / params.i_dis,
        "test_ratio": (start_current - nominal_current) * FORWARD_COUNTS * CLOCK / counts,
        "conductance": (signal - start_current * FORWARD_COUNTS * CLOCK) / counts,
        "leakage": leak / counts,
        "injection": (params.q_fine + q_on + q_off + params.q_loop) / counts,
        "hold": -params.c_int * params.hold_error / counts,
        "ota": params.c_total * (params.i_back * params.z_back - params.ota_offset) / counts,
        "comparator_offset": params.comparator_offset / params.count_volts,
        "comparator_lag": params.comparator_lag,
    }


def crossing(params, nominal_current, parts):
    """Counts from count 0 to the comparator's first high decision, before its edge is found."""
    return ideal_crossing(nominal_current, params.i_dis) + sum(parts.values())


def code_from_crossing(counts):
    """(code, ovr) of the logic for a decision first high at the edge ceil(counts)."""
    edge = max(math.ceil(counts - 1e-9), FIRST_DECISION)
    if edge > LAST_DECISION:
        return FULL_SCALE, 1
    return edge - DELAY_COUNTS, 0


def bridge_conversion(params, current):
    """(code, ovr, crossing in counts, terms) for a bolometer difference current in A."""
    parts = terms(params, bridge_current(params, current), current, params.q_bridge_on, params.q_bridge_off, current)
    counts = crossing(params, current, parts)
    return (*code_from_crossing(counts), counts, parts)


def test_conversion(params, level):
    """(code, ovr, crossing in counts, terms) of a test-mode conversion, level 'low' or 'high'."""
    index = ("low", "high").index(level)
    nominal = params.i_ref * (1, 3)[index] / 8
    into = test_current(params, level)
    parts = terms(params, into, nominal, params.q_test_on[index], params.q_test_off[index], into(0.0))
    counts = crossing(params, nominal, parts)
    return (*code_from_crossing(counts), counts, parts)


# NOISE
def noise_counts(params):
    """rms noise of the crossing in counts, from the blocks' variances at the comparator input."""
    return math.sqrt(sum(params.noise.values())) / params.count_volts


def noisy_codes(params, current, repeats, generator):
    """Codes of repeated conversions of one bridge current with the model's temporal noise."""
    _, _, counts, _ = bridge_conversion(params, current)
    sigma = noise_counts(params)
    return [code_from_crossing(counts + sigma * generator.standard_normal())[0] for _ in range(repeats)]


# FIGURES
def agreement_counts(model_codes, transistor_codes):
    """The largest distance between the model's and the transistors' codes at the same inputs."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError("the model and the transistors need codes at the same inputs")
    return max(abs(int(ours) - int(theirs)) for ours, theirs in zip(model_codes, transistor_codes))


def transition_level(params, code, low=-50e-9, high=700e-9, steps=32):
    """The bridge current at which the model's code first reaches code, by bisection."""
    if bridge_conversion(params, low)[0] >= code or bridge_conversion(params, high)[0] < code:
        raise ValueError(f"code {code} is not reached between {low * 1e9:.0f} and {high * 1e9:.0f} nA")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if bridge_conversion(params, middle)[0] >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def inl(codes, levels):
    """INL of each transition in counts, against the straight line through the first and the last."""
    codes, levels = np.asarray(codes, dtype=float), np.asarray(levels, dtype=float)
    if codes.size < 3 or codes.size != levels.size:
        raise ValueError("INL needs three transitions or more, one level for each code")
    step = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if not step > 0:
        raise ValueError("the transitions do not rise")
    return (levels - (levels[0] + (codes - codes[0]) * step)) / step


def worst(values):
    """The largest magnitude of a list of deviations, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def temporal_noise(spreads):
    """rms over the inputs of the code's standard deviation at each input."""
    spreads = np.asarray(spreads, dtype=float)
    if spreads.size == 0 or np.any(spreads < 0):
        raise ValueError("temporal noise needs the code's spread at one input or more")
    return float(np.sqrt(np.mean(spreads ** 2)))


# PARAMETER FILE
SCALARS = ("i_ref", "i_back", "c_total", "c_ramp", "c_int", "z_back", "ota_offset", "hold_error", "comparator_offset",
           "comparator_lag", "q_fine", "q_loop", "q_bridge_on", "q_bridge_off", "bridge_zero_dump",
           "bridge_scene_dump")
PAIRS = ("q_test_on", "q_test_off")
SWEEPS = ("leakage", "bridge_zero", "bridge_scene", "test_low", "test_high")
POSITIVE = ("i_ref", "i_back", "c_total", "c_ramp", "c_int")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def parameters_from(data):
    if not isinstance(data, dict):
        raise ParameterError("the parameters must be a table")
    values = {}
    for name in SCALARS:
        if name not in data:
            raise ParameterError(f"no parameter {name}")
        values[name] = _number(data[name], name)
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{name} must be positive")
    if values["z_back"] < 0:
        raise ParameterError("z_back must not be negative")
    for name in PAIRS:
        pair = data.get(name)
        if not isinstance(pair, list) or len(pair) != 2:
            raise ParameterError(f"{name} must be a pair (low, high)")
        values[name] = tuple(_number(value, name) for value in pair)
    levels = data.get("levels")
    if not isinstance(levels, list) or len(levels) < 2:
        raise ParameterError("levels must list two or more rises of ctiain")
    levels = tuple(_number(value, "levels") for value in levels)
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ParameterError("levels must rise")
    for name in SWEEPS:
        sweep = data.get(name)
        if not isinstance(sweep, list) or len(sweep) != len(levels):
            raise ParameterError(f"{name} must give one current at each level")
        values[name] = Current(levels, tuple(_number(value, name) for value in sweep))
    if values["bridge_scene_dump"] <= values["bridge_zero_dump"]:
        raise ParameterError("the scene's bridge current must be above the zero-scene one")
    noise = data.get("noise")
    if not isinstance(noise, dict) or not noise:
        raise ParameterError("noise must give the variance of each block")
    values["noise"] = {}
    for block, variance in noise.items():
        if block not in NOISE_BLOCKS:
            raise ParameterError(f"noise of an unknown block {block!r}")
        values["noise"][block] = _number(variance, f"noise.{block}")
        if values["noise"][block] < 0:
            raise ParameterError(f"noise.{block} is negative")
    return Parameters(**values)


def read_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"cannot read parameters {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameters {path} are not JSON: {error}") from None
    return parameters_from(data)


def parameters_to(params):
    data = {name: getattr(params, name) for name in SCALARS}
    data.update({name: list(getattr(params, name)) for name in PAIRS})
    data["levels"] = list(params.leakage.levels)
    data.update({name: list(getattr(params, name).amperes) for name in SWEEPS})
    data["noise"] = dict(params.noise)
    return data
