"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts each gate finger as its own MOSFET. The schematic's devices are multi-finger
(ng), and PSP computes a finger's narrow-width effects from w / ng, so a device of ng equal
fingers in parallel is the same device as ng separate ones; ngspice runs it about as fast as one.
Fingers merge when they have the same model, gate, bulk, length, finger width and pair of
source and drain nets (either way round), and must agree in every other parameter. Widths and junction areas and perimeters add up, each
finger's source and drain taken in the merged device's orientation. A device whose four
terminals are one net carries no current and holds no charge, and is left out. Capacitors and
every other line pass unchanged.

    python3 -m sairamp.fingers EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: value}) of an X line of a kit MOSFET, else None."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word in MOS_MODELS]
    if not words or not words[0].upper().startswith("X") or not models:
        return None
    at = models[0]
    if at != 5:
        raise ValueError(f"a MOSFET line without four nets: {line!r}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"a MOSFET parameter without a value: {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"a MOSFET without {key}: {line!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist text with the parallel fingers of each device merged."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        if line.startswith("+"):
            raise ValueError(f"a continuation line, which the merge does not read: {line!r}")
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue
        ng = int(value(parameters.get("ng", "1")))
        width = value(parameters["w"]) / ng
        key = (model, gate, bulk, frozenset((drain, source)), round(value(parameters["l"]), 12), round(width, 12))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model,
                           "l": parameters["l"], "w": 0.0, "ng": 0, "gate": gate, "bulk": bulk,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "rest": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += value(parameters["w"])
        group["ng"] += ng
        for own, theirs in (("ad", "as"), ("pd", "ps")):
            group[own] += value(parameters.get(theirs if flipped else own, "0"))
            group[theirs] += value(parameters.get(own if flipped else theirs, "0"))
        for key_name, text_value in parameters.items():
            if key_name not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"):
                if group["rest"].setdefault(key_name, text_value) != text_value:
                    raise ValueError(f"{name}: {key_name}={text_value} differs from the fingers it joins")
        if value(parameters.get("m", "1")) != 1:
            raise ValueError(f"{name}: m other than 1 is not merged")
    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        extra = " ".join(f"{key}={text}" for key, text in group["rest"].items())
        lines.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                     f"{group['model']} w={group['w']:.6g} l={group['l']} ng={group['ng']} "
                     f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
                     + (f" {extra}" if extra else ""))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sairamp.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
        if not re.search(r"(?im)^\.subckt\s", text):
            raise ValueError(f"{source}: no .subckt")
        merged = merge(text)
    except (OSError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 2
    target.write_text(f"* generated by python3 -m sairamp.fingers from {source}\n" + merged)
    before = sum(1 for line in text.splitlines() if parse_mos(line))
    after = sum(1 for line in merged.splitlines() if parse_mos(line))
    print(f"fingers: {before} MOSFETs in, {after} out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
