"""Readers and arithmetic behind the datasheet: a sign-off run's records, the model bench's files, and the
figures that the datasheet derives from them."""

import json
import math
import re
from dataclasses import asdict, dataclass, fields

import numpy as np

from sustrim import model

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({NUMBER})$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|measured|not measured)(?: on the [a-z ]+?)?( \(stretch\))?$")
CELL_NAME = re.compile(r"^\* (\S+?)(, extracted by Magic)?$")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


# printed figures

def parse_figures(text, source):
    """Figures of a bench's log, one `name = number` a line; any other line fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise ValueError(f"{source}, line {number}: {line!r} is not 'name = number'")
        name, value = found.groups()
        if name in figures:
            raise ValueError(f"{source}, line {number}: {name} is printed twice")
        figures[name] = _number(float(value), f"{source} {name}")
    if not figures:
        raise ValueError(f"{source} holds no figure")
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{source} gives no {', '.join(missing)}")
    return [figures[name] for name in names]


# values.csv

@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    netlist: str


def parse_where(where, corners):
    """Splits `tt sample 3` or `ss_hot ramp_us=0.1` into the corner and the rest."""
    corner, _, rest = where.partition(" ")
    if corner not in corners:
        raise ValueError(f"{where!r} names no corner of {', '.join(corners)}")
    if rest and not re.fullmatch(r"sample \d+|[A-Za-z_]\w*=\S+", rest):
        raise ValueError(f"{where!r} is neither a sample nor a swept setting")
    return corner, rest


def read_values(text, corners):
    lines = text.splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise ValueError(f"values.csv does not start with {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split(",")
        if len(parts) != len(VALUES_HEADER) or not all(parts[:3]) or not parts[4]:
            raise ValueError(f"values.csv, line {number}: {line!r} does not hold five fields")
        row, where, value, unit, netlist = parts
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"values.csv, line {number}: {value!r} is not a number")
        corner, _ = parse_where(where, corners)
        values.append(Value(row, corner, where, _number(float(value), f"values.csv line {number}"), unit, netlist))
    if not values:
        raise ValueError("values.csv holds no value")
    return values


def row_values(values, spec, corners):
    """Values of one row by corner, each corner of the row complete with its samples or settings.

    A bench may print a figure more than once (once per mode), so a corner or sample can hold several
    values. Returns {corner: [value, ...]}; a corner that the row does not run at is absent.
    """
    name = spec["name"]
    wanted = spec.get("corners", corners)
    found = {}
    for value in values:
        if value.row != name:
            continue
        if value.corner not in wanted:
            raise ValueError(f"row {name} has a value at {value.where}, a corner it does not run at")
        found.setdefault(value.corner, []).append(value)
    for corner in wanted:
        at_corner = found.get(corner)
        if not at_corner:
            raise ValueError(f"row {name} has no value at {corner}")
        wheres = {value.where for value in at_corner}
        if "samples" in spec:
            expected = {f"{corner} sample {index}" for index in range(1, spec["samples"] + 1)}
        elif "at" in spec:
            count = math.prod(len(levels) for levels in spec["at"].values())
            if len(wheres) != count or corner in wheres:
                raise ValueError(f"row {name} at {corner} has values at {', '.join(sorted(wheres))}, "
                                 f"not at {count} swept settings")
            expected = wheres
        else:
            expected = {corner}
        if wheres != expected:
            raise ValueError(f"row {name} at {corner} has values at {', '.join(sorted(wheres))}, "
                             f"not at {', '.join(sorted(expected))}")
    return {corner: [value.value for value in found[corner]] for corner in wanted}


def corner_figure(values, low=None, high=None):
    """What the table shows at one corner: the greatest against an upper limit or none, the least against a
    lower limit, and the span against both."""
    if not values:
        raise ValueError("no value to show")
    least, greatest = min(values), max(values)
    if low is not None and high is not None:
        return format_number(least) if least == greatest else f"{format_number(least)} to {format_number(greatest)}"
    if low is not None:
        return format_number(least)
    return format_number(greatest)


def format_number(value):
    text = f"{_number(value, 'figure'):.4g}"
    if "e" in text:
        raise ValueError(f"{value!r} needs an exponent; give it in a unit that does not")
    return "0" if text == "-0" else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{format_number(low)} to {format_number(high)}"
    if high is not None:
        return f"≤ {format_number(high)}"
    if low is not None:
        return f"≥ {format_number(low)}"
    return "reported"


# table.md

def read_table(text):
    """Signoff's own table: {about: (limit, unit, status)}, with the status as met, missed, reported or not
    measured, and a stretch mark."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEADER or set(_cells(lines[1])) != {"---"}:
        raise ValueError(f"table.md does not start with | {' | '.join(TABLE_HEADER)} |")
    rows = {}
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ValueError(f"table.md: {line!r} does not hold {len(TABLE_HEADER)} cells")
        found = STATUS.match(cells[7])
        if not found:
            raise ValueError(f"table.md: status {cells[7]!r} is not met, missed, measured or not measured")
        word = {"measured": "reported"}.get(found.group(1), found.group(1))
        rows[cells[0]] = (cells[1], cells[3], word + (", stretch" if found.group(2) else ""))
    return rows


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"table.md: {line!r} is not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


# cells of a bench run

def cell_sources(text, source):
    """Cells that a run simulated, from its cells.spice: {cell: True when extracted}."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise ValueError(f"{source} does not start with '* The cells of bench'")
    cells = {}
    for line, following in zip(lines[1:], lines[2:]):
        if not following.startswith(".subckt "):
            continue
        found = CELL_NAME.match(line)
        if not found or following.split()[1] != found.group(1):
            raise ValueError(f"{source}: {line!r} does not name the subcircuit below it")
        cells[found.group(1)] = bool(found.group(2))
    return cells


def netlist_label(cells, logic=None):
    """Model, schematic or extracted layout, from the cells that a run simulated.

    Signoff calls a run schematic while any of its cells is, so a run with some cells extracted names them.
    """
    if not cells:
        if logic is None:
            raise ValueError("a run without analog cells needs its logic named")
        return logic
    drawn = sorted(name for name, extracted in cells.items() if extracted)
    if len(drawn) == len(cells):
        return "extracted layout"
    if drawn:
        return "schematic, extracted " + ", ".join(drawn)
    return "schematic"


# pending rows and parts

def read_pending(text):
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValueError(f"pending, line {number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


# model bench files

def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def parameters_text(params, note=None):
    """The text of parameters.json that read_parameters takes: asdict(params) with arrays and tuples as lists,
    and the note first when there is one."""
    data = _plain(asdict(params))
    return json.dumps({"note": note, **data} if note is not None else data, indent=1) + "\n"


def read_parameters(text, source):
    """Rebuilds model.Parameters from the model bench's parameters.json.

    The file is dataclasses.asdict(Parameters) with arrays and tuples as lists. A top-level `note`, a
    string, is returned beside the parameters; any other key that Parameters lacks fails, and so does a
    missing one.
    """
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{source} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{source} is not a JSON object")
    note = data.pop("note", None)
    if note is not None and not isinstance(note, str):
        raise ValueError(f"{source}: note is not text")

    def record(kind, value, name):
        wanted = [field.name for field in fields(kind)]
        if not isinstance(value, dict):
            raise ValueError(f"{source}: {name} is not an object")
        missing = [key for key in wanted if key not in value]
        extra = [key for key in value if key not in wanted]
        if missing or extra:
            raise ValueError(f"{source}: {name} lacks {missing} or has unknown {extra}")
        return value

    top = record(model.Parameters, data, "the file")
    arrays = {}
    for side in ("array_p", "array_n"):
        entry = record(model.Array, top[side], side)
        arrays[side] = model.Array(np.asarray(entry["nets"], dtype=float), entry["parasitic"])
    comparators = {}
    for state in ("a_mod", "b_mod", "a_ln"):
        entry = record(model.Comparator, top[state], state)
        comparators[state] = model.Comparator(entry["threshold"], entry["noise"], _pairs(entry["decision"], state, source))
    plain = {key: top[key] for key in top if key not in arrays and key not in comparators}
    plain["tracking"] = _pairs(plain["tracking"], "tracking", source)
    parameters = model.Parameters(**plain, **arrays, **comparators)
    try:
        model.check_parameters(parameters)
    except ValueError as error:
        raise ValueError(f"{source}: {error}") from None
    return parameters, note


def _pairs(value, name, source):
    if not isinstance(value, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in value):
        raise ValueError(f"{source}: {name} is not a list of pairs")
    return tuple((_number(first, name), _number(second, name)) for first, second in value)


def read_model_figures(text, source):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{source} is not JSON: {error}") from None
    if not isinstance(data, dict) or not data:
        raise ValueError(f"{source} is not an object of figures")
    note = data.pop("note", None)
    if note is not None and not isinstance(note, str):
        raise ValueError(f"{source}: note is not text")
    return {name: _number(value, f"{source} {name}") for name, value in data.items()}, note


# derived figures

def worst_corner(figures):
    """The corner of the least figure, {corner: figure}; the first listed wins a tie."""
    if not figures:
        raise ValueError("no corner to pick from")
    checked = {corner: _number(value, f"figure at {corner}") for corner, value in figures.items()}
    return min(checked, key=checked.get)


def enob(sndr_db):
    return (_number(sndr_db, "SNDR") - 1.76) / 6.02


def walden(power_w, bits, rate_hz):
    """Energy per conversion step, P / (2^ENOB fs), in J."""
    if not _number(power_w, "power") > 0 or not _number(rate_hz, "rate") > 0:
        raise ValueError("power and rate must be positive")
    return power_w / (2.0 ** _number(bits, "ENOB") * rate_hz)


def settling_tau(track_s, bits=10):
    """Largest time constant that settles a full-scale differential step to half an LSB in the track time."""
    return _number(track_s, "track time") / ((bits + 1) * math.log(2))


def largest_source(tau_s, bench_ohms, load_f, track_s, bits=10, top_ohms=0.0, sampled_f=0.0):
    """Largest source resistance per input that still settles within the track time.

    tau_s was measured with bench_ohms in series with the side's input, whose load is load_f, and with the
    top plates held by a near-ideal source. The top-plate switch of top_ohms carries the current of the
    whole sampled capacitance sampled_f, so another source R gives
    tau_s + top_ohms sampled_f + (R - bench_ohms) load_f.
    """
    tau = _number(tau_s, "time constant")
    load = _number(load_f, "load")
    if not tau > 0 or not load > 0 or _number(bench_ohms, "bench source") < 0:
        raise ValueError("time constant and load must be positive, and the bench source not negative")
    if _number(top_ohms, "top-plate switch") < 0 or _number(sampled_f, "sampled capacitance") < 0:
        raise ValueError("the top-plate switch and the sampled capacitance must not be negative")
    tau += top_ohms * sampled_f
    spare = settling_tau(track_s, bits) - tau
    if spare <= 0:
        raise ValueError(f"a time constant of {tau:g} s does not settle in {track_s:g} s even from the bench source")
    return bench_ohms + spare / load


def spectrum_dbfs(codes, full_scale=model.CODES / 2):
    """One-sided amplitude spectrum of a code record in dB against a full-scale sine, DC left out.

    Bin k of a sine of amplitude A codes reads 20 log10(A / full_scale). Returns (bins, dBFS) for bins 1 to
    N/2.
    """
    values = model.check_codes(codes).astype(float)
    if values.size < 16 or values.size % 2:
        raise ValueError(f"a record of {values.size} codes is too short or odd")
    amplitude = np.abs(np.fft.rfft(values)) / (values.size / 2)
    amplitude[-1] /= 2.0
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude[1:] / full_scale)
    return np.arange(1, amplitude.size), level
