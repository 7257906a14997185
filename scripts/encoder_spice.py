#!/usr/bin/env python3
# ============================================================================
# encoder_spice.py        gate netlist to transistor-level SPICE subcircuit
# ============================================================================
"""Write the synthesised encoder as a SPICE subcircuit of kit cells.

Usage: encoder_spice.py NETLIST.json KIT_CELLS.spice OUTPUT.spice
"""

import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PORTS = {"clk": ["CLK"], "rst_n": ["RST_N"], "therm": [f"T{k}" for k in range(1, 8)], "code": [f"D{k}" for k in range(3)]}
ORDER = ["CLK", "RST_N", "T7", "T6", "T5", "T4", "T3", "T2", "T1", "D2", "D1", "D0", "VDD", "VSS"]


class NetlistError(Exception):
    pass


def kit_ports(text):
    """Port order of every .subckt in the kit's cell netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def subcircuit(design, ports_of, top="atrex_encoder"):
    module = design.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")

    # Port bits
    names = {"0": "VSS", "1": "VDD"}
    for port, spec in module["ports"].items():
        wanted = PORTS.get(port)
        if wanted is None or len(wanted) != len(spec["bits"]):
            raise NetlistError(f"port {port} with {len(spec['bits'])} bits is not a port of the encoder")
        for bit, name in zip(spec["bits"], wanted):
            names[bit] = name

    def net(bit):
        if isinstance(bit, str) and bit not in names:
            raise NetlistError(f"a pin is tied to the undefined value {bit}")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # Cells
    lines = []
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of:
            raise NetlistError(f"cell {kind} is not in the kit's netlist")
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            else:
                raise NetlistError(f"pin {pin} of {kind} is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError("the netlist holds no cell")

    header = [
        "* atrex_encoder, written by scripts/encoder_spice.py from the Yosys netlist",
        f".subckt {top} {' '.join(ORDER)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            design = json.load(stream)
        with open(argv[2]) as stream:
            ports_of = kit_ports(stream.read())
        text = subcircuit(design, ports_of)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"encoder_spice: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
