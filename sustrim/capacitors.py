"""The capacitor array as the netlist draws it, valued with the PDK's own MIM capacitor model."""

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# the MIM model's area, width bias and mismatch terms as the kit writes them
FORMULA = {
    "wc": re.compile(r"wc\s*=\s*\{?\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*1e6\s*\}?"),
    "lc": re.compile(r"lc\s*=\s*\{?\s*l\s*\+\s*sw_cap_mim_dw\s*\*\s*1e6\s*\}?"),
    "area": re.compile(r"carea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\s*\*"),
    "mismatch": re.compile(r"mismatch_factor\s*\*\s*mc_mm_switch\s*\*\s*agauss\(\s*0\s*,\s*1(?:\.0)?\s*,\s*1\s*\)\s*\*"
                           r"\s*sw_mm_cmim\s*/\s*sqrt\(\s*wc\s*\*\s*lc"),
}


@dataclass
class ArrayNetlist:
    top: str
    ground: str
    units: dict          # bottom net -> [(w_um, l_um), ...]
    top_wire: float      # F from the top plate to ground
    bottom_wires: dict   # bottom net -> F to ground

    def unit_size(self):
        """The (w_um, l_um) of every unit, since the model draws one unit size."""
        sizes = {size for units in self.units.values() for size in units}
        if len(sizes) != 1:
            raise ValueError(f"the array holds units of {len(sizes)} sizes, and the model draws one unit size")
        return sizes.pop()

    def unit_counts(self):
        """Units on each bottom net, in the netlist's order of the nets."""
        return [len(units) for units in self.units.values()]


@dataclass
class MimModel:
    area: float          # F/um^2
    bias_um: float       # added to w and to l
    mismatch_um: float   # relative sigma times sqrt(area in um^2)

    def unit(self, w, l):
        """Nominal capacitance (F) and relative sigma of one capacitor of w by l um."""
        if not (w > 0 and l > 0):
            raise ValueError(f"a capacitor of {w!r} by {l!r} um has no area")
        width, length = w + self.bias_um, l + self.bias_um
        return self.area * width * length, self.mismatch_um / math.sqrt(width * length)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text, lower=True):
    """Lines with continuations joined and comments removed, in lower case unless asked otherwise."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines] if lower else lines


def read_array(text, cell="cdac_array"):
    """Capacitor units and wire estimates of every bottom-plate net of the array subcircuit.

    The first port is the top plate and the last the ground. Every other element must be a unit capacitor
    from the top plate to one bottom net, or a plain capacitor from a plate to ground.
    """
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if len(ports) < 3:
        raise ValueError(f"{cell} has ports {ports}, not a top plate, bottom nets and a ground")
    top, bottoms, ground = ports[0], ports[1:-1], ports[-1]
    units = {net: [] for net in bottoms}
    bottom_wires = {net: 0.0 for net in bottoms}
    top_wire = 0.0
    for line in lines[start + 1:]:
        words = line.split()
        if words[0] == ".ends":
            break
        if words[0].startswith("x"):
            if len(words) < 4 or words[3] != UNIT_MODEL:
                raise ValueError(f"{cell} holds {words[0]}, which is not a {UNIT_MODEL}")
            nodes = set(words[1:3])
            others = nodes - {top}
            if top not in nodes or len(others) != 1 or next(iter(others)) not in units:
                raise ValueError(f"{words[0]} joins {words[1]} and {words[2]}, not the top plate and a bottom net")
            params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if set(params) & {"m", "mult", "mf"}:
                raise ValueError(f"{words[0]} carries a multiplier, so its units would share one mismatch draw")
            if "w" not in params or "l" not in params:
                raise ValueError(f"{words[0]} gives no w and l")
            units[next(iter(others))].append((spice_number(params["w"]), spice_number(params["l"])))
        elif words[0].startswith("c"):
            if len(words) < 4 or ground not in words[1:3]:
                raise ValueError(f"{words[0]} is not a capacitor to {ground}")
            node = words[2] if words[1] == ground else words[1]
            value = spice_number(words[3])
            if node == top:
                top_wire += value
            elif node in bottom_wires:
                bottom_wires[node] += value
            else:
                raise ValueError(f"{words[0]} hangs on {node}, which is not a port of {cell}")
        else:
            raise ValueError(f"{cell} holds {words[0]}, which the reader does not value")
    else:
        raise ValueError(f"the subcircuit {cell} has no .ends")
    empty = [net for net, found in units.items() if not found]
    if empty:
        raise ValueError(f"no capacitor reaches {', '.join(empty)}")
    return ArrayNetlist(top, ground, units, top_wire, bottom_wires)


def evaluate(expression, params):
    """Value of a parameter expression, with GAUSS and AGAUSS at their mean of zero."""
    text = expression.strip().replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ValueError(f"{expression!r} is not an expression") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise ValueError(f"{expression!r} uses {node.id}, which is not defined")
            return params[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in ("gauss", "agauss")):
            return 0.0
        raise ValueError(f"{expression!r} holds something other than arithmetic")

    result = value(tree)
    if not math.isfinite(result):
        raise ValueError(f"{expression!r} is not a finite number")
    return result


def parameters(text, known=None):
    """Every .param of a SPICE file that can be valued, in order; names in lower case."""
    found = dict(known or {})
    for line in logical_lines(text):
        if not line.startswith(".param"):
            continue
        body = line[len(".param"):]
        for name, expression in re.findall(r"(\w+)\s*=\s*(.+?)(?=\s+\w+\s*=(?!=)|$)", body):
            # a kit file defines many terms on others that it does not hold; those are left out, so a
            # term that is needed and cannot be valued is reported as missing
            try:
                found[name] = evaluate(expression, found)
            except ValueError:
                found.pop(name, None)
    return found


def read_mim_model(header):
    """The MIM unit model of the files that a simulation header includes, at the header's corner."""
    header = Path(header)
    if not header.is_file():
        raise ValueError(f"{header} is missing")
    known = parameters(header.read_text())
    formula = None
    for line in logical_lines(header.read_text(), lower=False):
        if not line.lower().startswith(".include"):
            continue
        path = Path(line.split(None, 1)[1].strip().strip("'\""))
        if not path.is_file():
            raise ValueError(f"the header includes {path}, which is missing")
        text = path.read_text(errors="replace")
        if "sw_cap_mim" in text.lower() or "sw_mm_cmim" in text.lower():
            known = parameters(text, known)
        subckt = re.search(rf"^\.subckt\s+{UNIT_MODEL}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if subckt:
            formula = " ".join(logical_lines(subckt.group(0)))
    if formula is None:
        raise ValueError(f"no file that the header includes defines {UNIT_MODEL}")
    for term, pattern in FORMULA.items():
        if not pattern.search(formula):
            raise ValueError(f"the {term} term of {UNIT_MODEL} is not written as the reader expects")
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim", "mismatch_factor"):
        if name not in known:
            raise ValueError(f"{name} is defined in no file that the header includes")
    area, bias = known["sw_cap_mim_ca"], known["sw_cap_mim_dw"] * 1e6
    mismatch = known["sw_mm_cmim"] * known["mismatch_factor"]
    if not area > 0 or not mismatch > 0:
        raise ValueError(f"the MIM model gives {area:g} F/um^2 and a mismatch term of {mismatch:g}")
    return MimModel(area, bias, mismatch)


def net_values(array, model):
    """Nominal capacitance and sigma (F) of every bottom net, units drawn independently."""
    values = {}
    for net, sizes in array.units.items():
        nominal, variance = 0.0, 0.0
        for w, l in sizes:
            capacitance, sigma = model.unit(w, l)
            nominal += capacitance
            variance += (capacitance * sigma) ** 2
        values[net] = (nominal, math.sqrt(variance))
    return values
