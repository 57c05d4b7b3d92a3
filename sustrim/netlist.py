"""Names in the comparator pair's netlist, which is hierarchical as a schematic and flat once extracted."""


def is_flat(netlist_text, cell="cmp_pair"):
    """True when the netlist holds the cell but none of the levels below it, as an extraction does."""
    text = netlist_text.lower()
    if f".subckt {cell} " not in text:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return ".subckt comparator " not in text


def inner(instance, path, flat):
    """ngspice's name of a net inside an instance: x1.xa.n in a schematic, x1.xa_n in a flat extraction."""
    if not path or path.startswith(".") or path.endswith("."):
        raise ValueError(f"{path!r} is not a net path")
    return f"{instance}.{path.replace('.', '_')}" if flat else f"{instance}.{path}"


# the pair's mode and trim inputs in port order
PAIR_CONTROLS = ["mod_a", "ln_a", "mod_b", "ln_b", "shift_a", "shift_b", "half_a", "half_b",
                 "code_a4", "code_a3", "code_a2", "code_a1", "code_a0", "code_b4", "code_b3", "code_b2", "code_b1",
                 "code_b0"]


def control_sources(names, level=lambda name: 0):
    """Deck lines that drive each control net from its own source through 1 kOhm, as the controller's outputs
    would, at level(name) volts; the sources are named v<name> so that a deck can alter them."""
    lines = []
    for name in names:
        lines.append(f"v{name} {name}_source 0 dc {level(name)}")
        lines.append(f"r{name} {name}_source {name} 1k")
    return "\n".join(lines)
