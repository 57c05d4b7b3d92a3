#!/usr/bin/env python3
"""Write the Yosys gate netlist of sar_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys

INPUTS = ["clk", "rst_n", "cal_en", "test[2]", "test[1]", "test[0]", "da", "db", "winb"]
OUTPUTS = (["latch_a", "latch_b", "mod_a", "ln_a", "mod_b", "ln_b", "shift_a", "shift_b",
            "half_a", "half_b"]
           + [f"code_a[{i}]" for i in range(4, -1, -1)]
           + [f"code_b[{i}]" for i in range(4, -1, -1)]
           + ["smp", "top", "dvalid", "caldone"]
           + [f"dout[{i}]" for i in range(9, -1, -1)]
           + [f"bit_p[{i}]" for i in range(21, -1, -1)]
           + [f"bit_n[{i}]" for i in range(21, -1, -1)])
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def spice_name(port):
    return port.replace("[", "").replace("]", "")


def kit_pins(path):
    pins = {}
    name = None
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                name = fields[1]
                pins[name] = fields[2:]
            elif line.startswith("+") and name:
                pins[name] += line[1:].split()
            else:
                name = None
    return pins


def convert(netlist, pins, top="sar_ctrl", subckt="sar_ctrl_gates"):
    module = netlist["modules"][top]
    nets = {}

    # port bits first, so every port keeps its own name
    port_bits = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            label = name if len(port["bits"]) == 1 else f"{name}[{index}]"
            port_bits[label] = bit
    wanted = INPUTS + OUTPUTS
    missing = sorted(set(wanted) - set(port_bits))
    extra = sorted(set(port_bits) - set(wanted))
    if missing or extra:
        raise ValueError(f"port list differs from the documented order: missing {missing}, extra {extra}")
    for label in wanted:
        bit = port_bits[label]
        if isinstance(bit, str):
            raise ValueError(f"port {label} is tied to constant {bit}")
        if bit in nets:
            raise ValueError(f"ports {nets[bit]} and {label} share one net")
        nets[bit] = spice_name(label)

    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nets:
                label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                nets[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\"))

    def net_of(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit not in nets:
            nets[bit] = f"n{bit}"
        return nets[bit]

    names = [spice_name(p) for p in wanted] + ["VDD", "VSS"]
    lines = [f".subckt {subckt} " + " ".join(names[:9])]
    lines += ["+ " + " ".join(names[i:i + 10]) for i in range(9, len(names), 10)]
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {kind} has no subcircuit in the kit's spice")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{kind} pin {pin} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0]))
            elif kind.endswith("__conb_1") and pin in ("HI", "LO"):
                nodes.append(f"unused{count}")
            else:
                raise ValueError(f"{kind} pin {pin} is not connected in {name}")
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.json) as source:
        netlist = json.load(source)
    try:
        text = convert(netlist, kit_pins(args.kit_spice))
    except ValueError as error:
        sys.exit(f"gates_spice: {error}")
    with open(args.output, "w") as target:
        target.write("* sar_ctrl mapped by yosys onto sky130_fd_sc_hd, written by flow/gates_spice.py\n")
        target.write(text)


if __name__ == "__main__":
    main()
