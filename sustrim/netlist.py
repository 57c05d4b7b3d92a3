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
