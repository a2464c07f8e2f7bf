# Deck rendering shared by every deck kind
import re
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, search, spice

DECKS = Path(__file__).parent
CELLS = Path(__file__).parent.parent / "cells"
LIMITS = "signoff/qualtick.limits.toml"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    dvth: float

    @property
    def speed(self):
        """Rough slow-down against tt at 0.7 V, used only to size idle time in decks."""
        factor = (0.7 - 0.25) / max(self.vdd - 0.25 - self.dvth, 0.05)
        return max(1.0, factor ** 1.5) * (1.0 if self.temp > -10 else 1.3)


# DC start methods in the order tried. A point at reltol=1e-2 is no settled state: at 0.50 V, -40 C it
# placed a slow net of DFFHQNx1 (CLK low, D low, 0 stored) where D rise setup at 5 and 80 ps came out
# 14.0 ps, against 17.25 ps from two 10 ms idles started from opposite rails (the cold replay), so a
# state with no Newton or gmin point goes on to the continuation and then the long idle.
DC_METHODS = {
    "newton": "",
    "gmin": ".options noopiter",
}


def load_corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    kit.check_kit(data.get("kit", ""))
    corners = {}
    for entry in data["corner"]:
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["temp"]), float(entry.get("params", {}).get("dvth", 0.0)))
    return corners


def corner(name, path=LIMITS):
    corners = load_corners(path)
    if name not in corners:
        raise kit.KitError(f"unknown corner '{name}'; the specification has {', '.join(corners)}")
    return corners[name]


def load_cell(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(found.stem for found in Path(folder).glob("*.toml")))
        raise kit.KitError(f"unknown cell '{name}'; the cells described are {known or 'none'}")
    cell = tomllib.loads(path.read_text())
    cell["name"] = name
    return cell


def indices(cell, header):
    """Written index of the cell's tables: the header's, with the load index scaled as the kit scales
    it for stronger cells."""
    found = dict(header.indices())
    scale = cell.get("load_scale", 1)
    found["load"] = [round(load * scale, 6) for load in found["load"]]
    return found


def clock_pin(cell):
    return next(p["name"] for p in cell["pin"] if p.get("clock"))


def input_pins(cell):
    """Inputs in the order the capacitance deck toggles them: data and side pins, then the clock."""
    pins = [p["name"] for p in cell["pin"] if p["direction"] == "input"]
    return [p for p in pins if p != clock_pin(cell)] + [clock_pin(cell)]


def rest_levels(cell):
    """Level of every input while it is not the one being driven."""
    return {p["name"]: p.get("rest", 0) for p in cell["pin"] if p["direction"] == "input"}


def output_pin(cell):
    return next(p for p in cell["pin"] if p["direction"] == "output")


class LogicError(ValueError):
    pass


def evaluate(text, values):
    """Value of a Liberty function string such as "CLK & IQ" or "(SE * SI) + (!SE * D)"."""
    cleaned = []
    for token in re.findall(r"[A-Za-z_][A-Za-z_0-9]*|\S", text):
        # two operands side by side are an AND in Liberty
        if cleaned and (token[0].isalnum() or token in "_(!") and (cleaned[-1][0].isalnum() or cleaned[-1] in "_)'"):
            cleaned.append("&")
        cleaned.append(token)
    position = 0

    def peek():
        return cleaned[position] if position < len(cleaned) else None

    def take():
        nonlocal position
        position += 1
        return cleaned[position - 1]

    def operand():
        token = take() if peek() is not None else None
        if token == "!":
            value = 1 - operand()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in '{text}'")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and re.match(r"[A-Za-z_]", token):
            if token not in values:
                raise LogicError(f"'{text}' needs the level of {token}")
            value = int(values[token])
        else:
            raise LogicError(f"'{text}' does not parse at {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = operand()
        while peek() in ("&", "*"):
            take()
            value &= operand()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = either()
    if position != len(cleaned):
        raise LogicError(f"'{text}' has text left over at {cleaned[position]!r}")
    return result


def state_names(cell):
    group = cell.get(cell["storage"], {})
    state = group.get("state", ["IQ", "IQN"])
    return state if isinstance(state, list) else [state]


LEVELS = {"L": 0, "H": 1}


def forced_state(cell, levels):
    """Both state variables of a flop whose clear or preset is asserted at these levels, else None."""
    group = cell.get("ff", {}) if cell.get("storage") == "ff" else {}
    if "clear" not in group and "preset" not in group:
        return None
    values = rest_levels(cell)
    values.update(dict(levels))
    clear = "clear" in group and evaluate(group["clear"], values)
    preset = "preset" in group and evaluate(group["preset"], values)
    if clear and preset:
        try:
            return LEVELS[group["clear_preset_var1"]], LEVELS[group["clear_preset_var2"]]
        except KeyError as missing:
            raise LogicError(f"{cell['name']}: clear and preset together need clear_preset_var1 and var2 "
                             f"as L or H ({missing})")
    if clear or preset:
        return (1, 0) if preset else (0, 1)
    return None


def stored_value(cell, stored, levels):
    """The stored value once an asserted clear or preset has acted."""
    forced = forced_state(cell, levels)
    return stored if forced is None else forced[0]


def next_value(cell, stored, levels):
    """The value a flop captures at its clock edge with these input levels (a latch or gate: stored)."""
    if cell.get("storage") != "ff":
        return stored
    values = rest_levels(cell)
    values.update(dict(levels))
    return evaluate(cell["ff"]["next_state"], values)


def output_level(cell, stored, levels=()):
    """Level of the output pin while the cell stores the value stored, with the given input levels;
    an asserted clear or preset sets both state variables."""
    names = state_names(cell)
    values = dict(levels)
    values[names[0]] = stored
    if len(names) > 1:
        values[names[1]] = 1 - stored
    forced = forced_state(cell, levels)
    if forced is not None:
        values[names[0]], values[names[1]] = forced
    pin = output_pin(cell)
    return evaluate(pin.get("function") or pin["state_function"], values)


def after_edge(cell, stored, levels, pin, level):
    """The stored value once pin has moved to level from the given input levels: a flop captures at
    its clock's rise from the levels before it, an asserted clear or preset forces, and an open latch
    or gate takes its data."""
    before = dict(levels)
    after = dict(before)
    after[pin] = level
    if cell.get("storage") == "ff" and pin == cell["ff"]["clocked_on"] and before.get(pin) == 0 and level == 1:
        stored = next_value(cell, stored, before.items())
    stored = stored_value(cell, stored, after.items())
    passed = transparent_value(cell, after.items())
    return stored if passed is None else passed


def holds(cell, stored, levels):
    """Whether the cell can rest with these input levels and this stored value: no asserted clear,
    preset or open latch would change it."""
    if stored_value(cell, stored, levels) != stored:
        return False
    passed = transparent_value(cell, levels)
    return passed is None or passed == stored


def sum_of_products(names, ones, ignored=()):
    """Liberty expression over names, true on every state in ones and false on every other state not
    in ignored; states are tuples of 0 and 1 in the order of names. Prime terms by merging, the terms
    that alone cover a state, then the term that covers most of what is left, fewest literals first."""
    terms, primes = set(ones) | set(ignored), set()
    while terms:
        merged, used = set(), set()
        for a in terms:
            for b in terms:
                apart = [k for k, (x, y) in enumerate(zip(a, b)) if x != y]
                if len(apart) == 1 and None not in (a[apart[0]], b[apart[0]]):
                    merged.add(a[:apart[0]] + (None,) + a[apart[0] + 1:])
                    used |= {a, b}
        primes |= terms - used
        terms = merged

    def covers(term, state):
        return all(x is None or x == y for x, y in zip(term, state))

    def text(term):
        return when_text([(name, x) for name, x in zip(names, term) if x is not None])

    chosen = {term for state in ones for term in primes
              if covers(term, state) and sum(covers(other, state) for other in primes) == 1}
    left = {state for state in ones if not any(covers(term, state) for term in chosen)}
    chosen = list(chosen)
    while left:
        best = min(primes, key=lambda term: (-sum(covers(term, state) for state in left),
                                             sum(x is not None for x in term), text(term)))
        chosen.append(best)
        left = {state for state in left if not covers(best, state)}
    return " + ".join(sorted(text(term) for term in chosen))


def transparent_value(cell, levels):
    """The value a latch passes through at these input levels, or None while it holds."""
    rule = cell.get("transparent")
    if rule is None:
        return None
    levels = dict(levels)
    if not evaluate(rule["when"], levels):
        return None
    return evaluate(rule["value"], levels)


def state_label(levels, stored):
    """Input levels and stored value as one word, such as 010 for CLK low, D high, 0 stored."""
    return "".join(str(level) for _, level in levels) + str(stored)


def when_text(levels, negate="!", join=" * "):
    """Liberty `when` (or with ~ and &, SDF condition) of a set of pin levels."""
    terms = [f"{'' if level else negate}{pin}" for pin, level in levels]
    if not terms:
        return ""
    return terms[0] if len(terms) == 1 else "(" + join.join(terms) + ")"


def side_when(side):
    """The `when` of a side state, such as !SE."""
    return when_text(sorted((side or {}).items()))


def ps(value):
    # ngspice's meas drops a scale suffix that follows an exponent, so times are never written as 1e+06p
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text + "p"


class Wave:
    """Piecewise-linear pin drive that follows the kit's normalised driver waveform."""

    def __init__(self, header, vdd):
        self.times = header.waveform_time
        self.shares = header.waveform_voltage
        self.vdd = vdd
        self.half = self.time_at(0.5)

    def time_at(self, share):
        for (t0, v0), (t1, v1) in zip(zip(self.times, self.shares), zip(self.times[1:], self.shares[1:])):
            if v0 <= share <= v1:
                return t0 + (share - v0) / (v1 - v0) * (t1 - t0)
        raise ValueError(f"share {share} outside the driver waveform")

    def source(self, name, node, initial, edges):
        """edges: (50 % time, new level 0 or 1, slew) as deck expressions, in time order."""
        points = [("0", f"{initial * self.vdd:.6g}")]
        level = initial
        for t50, new, slew in edges:
            if new == level:
                raise ValueError(f"{name}: edge at {t50} does not change the level")
            for t, share in zip(self.times, self.shares):
                value = share if new else 1.0 - share
                points.append((f"{{{t50}+({t - self.half:.6g})*{slew}}}", f"{value * self.vdd:.6g}"))
            level = new
        body = "\n+ ".join(f"{t} {v}" for t, v in points)
        return f"{name} {node} 0 PWL(\n+ {body})"

    def start(self, slew):
        return self.half * slew

    def end(self, slew):
        return (self.times[-1] - self.half) * slew


def render(template, **values):
    text = (DECKS / template).read_text()
    return string.Template(text).substitute(values)


def template_values(cell, corner, netlist, default_tolerance=False):
    return dict(
        cell=cell["name"],
        corner=corner.name,
        vdd=f"{corner.vdd:g}",
        dvth=f"{corner.dvth:g}",
        temp=f"{corner.temp:g}",
        models=str(kit.model_path(corner.process)),
        netlist=str(Path(netlist).resolve()),
        ports=" ".join(cell["ports"]),
        kit_name=cell["kit_name"],
        options="" if default_tolerance else ".options abstol=1e-11",
    )


def make_deck(name, text, corner, netlist):
    return spice.Deck(name=name, text=text, netlist=Path(netlist), process=corner.process)


def control(points):
    """One ngspice session over every index point: alterparam, reset, tran, meas, echo."""
    lines = []
    for values, steps in points:
        for key, value in values.items():
            lines.append(f"alterparam {key} = {value}")
        lines.append("reset")
        lines.extend(steps)
    return "\n".join(lines)


def start_check(output, level, vdd):
    """Lines that fail the deck when the output does not start at the level of the stored value."""
    return [
        "let start_v = -1",
        f"meas tran start_v find v({output}) at=0.5p",
        f"let wrong = abs(start_v - {level * vdd:g}) gt {search.RAIL_SHARE * vdd:g}",
        "if $&wrong eq 1",
        f'  echo "RESULT kind start output $&start_v code {search.WRONG_START} status fail"',
        "end",
    ]


def cell_nodes(cell, netlist):
    """Nets inside the cell's own subcircuit, which set its stored state."""
    nodes, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell["kit_name"]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Nn":
            nodes.update(f for f in fields[1:5] if f not in cell["ports"])
        elif inside and fields[0][0] in "RrCcBb":
            nodes.update(f for f in fields[1:3] if f not in cell["ports"] and f != "0")
    return sorted(nodes)
