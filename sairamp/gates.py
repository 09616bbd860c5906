import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_pin_orders(stdcell_spice):
    orders = {}
    for line in Path(stdcell_spice).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        raise ValueError(f"no .subckt found in {stdcell_spice}")
    return orders


def port_nets(module):
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise ValueError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
    return names, order


def write_subckt(netlist, top, pin_orders, name):
    module = netlist["modules"][top]
    names, ports = port_nets(module)

    def net(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit!r} on a cell pin; map it to a tie cell first")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {name} vdd vss {' '.join(ports)}"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pin_orders:
            raise ValueError(f"cell {cell_name} of type {kind} is not in the kit netlist")
        pins = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {cell_name} ({kind}) is unconnected")
        extra = set(cell["connections"]) - set(pin_orders[kind])
        if extra:
            raise ValueError(f"{cell_name} connects pins {sorted(extra)} that {kind} does not have")
        lines.append(f"X{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("stdcell_spice", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sairamp_logic")
    parser.add_argument("--name", default="sairamp_logic_gates")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        text = write_subckt(netlist, args.top, read_pin_orders(args.stdcell_spice), args.name)
    except (OSError, KeyError, ValueError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1

    cells = len(re.findall(r"^X", text, flags=re.M))
    Path(args.output).write_text(text)
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
