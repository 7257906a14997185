#!/usr/bin/env python3
# ============================================================================
# encoder_spice.py        gate netlist to transistor-level SPICE subcircuit
# ============================================================================
"""Write the routed encoder as a SPICE subcircuit of kit cells.

Usage: encoder_spice.py NETLIST.json KIT_CELLS.spice OUTPUT.spice

NETLIST.json is the flow's final Verilog as read by Yosys.
"""

import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PORTS = {
    "clk":   ["CLK"],
    "rst_n": ["RST_N"],
    "pd":    ["PD"],
    "therm": [f"T{k}" for k in range(1, 8)],
    "code":  [f"D{k}" for k in range(3)],
}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
ORDER = ["CLK", "RST_N", "PD", "T7", "T6", "T5", "T4", "T3", "T2", "T1", "D2", "D1", "D0", "VDD", "VSS"]


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Port order and device count of every .subckt in the kit's cell netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = (words[2:], 0)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            ports, devices = found[current]
            found[current] = (ports, devices + 1)
    return found


def clock_leaves(module, port_bits):
    """CLK_LEAF1 and on for the tree's nets at the input register, whose
    flip-flops capture on the falling edge, in order of their first register."""
    leaves = {}
    for _, cell in sorted(module["cells"].items()):
        bits = cell["connections"].get("CLK_N")
        if bits and len(bits) == 1 and bits[0] not in port_bits and bits[0] not in leaves:
            leaves[bits[0]] = f"CLK_LEAF{len(leaves) + 1}"
    return leaves


def subcircuit(design, ports_of, top="atrex_encoder", empty=()):
    """The subcircuit text. Cells named in empty hold no device and are left out."""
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
    missing = [port for port in PORTS if port not in module["ports"]]
    if missing:
        raise NetlistError(f"the netlist has no port {', '.join(missing)}")
    leaves = clock_leaves(module, set(names))
    names.update(leaves)

    def net(bit):
        if isinstance(bit, str) and bit not in names:
            raise NetlistError(f"a pin is tied to the undefined value {bit}")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # Cells
    lines = []
    index = 0
    for _, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports_of:
            raise NetlistError(f"cell {kind} is not in the kit's netlist")
        if kind in empty:
            continue
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif pin in OUTPUTS:
                # a dummy load of the clock tree drives nothing
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {kind} is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        index += 1
    if not lines:
        raise NetlistError("the netlist holds no cell")

    header = ["* atrex_encoder, written by scripts/encoder_spice.py from the encoder flow's routed netlist"]
    if leaves:
        header.append(f"* clock tree leaves at the input register: {', '.join(leaves.values())}")
    header.append(f".subckt {top} {' '.join(ORDER)}")
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            design = json.load(stream)
        with open(argv[2]) as stream:
            cells = kit_cells(stream.read())
        ports_of = {name: ports for name, (ports, _) in cells.items()}
        empty = {name for name, (_, devices) in cells.items() if devices == 0}
        text = subcircuit(design, ports_of, empty=empty)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"encoder_spice: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
