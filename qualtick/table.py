# Table lookup and expansion
import math
import sys
from pathlib import Path
from typing import NamedTuple

from . import dataset, kit
from .decks import common

# kit's written index
KIT_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
KIT_LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
KIT_INDICES = {"delay": KIT_SLEWS, "load": KIT_LOADS, "constraint": KIT_SLEWS}

RELATIVE_BOUND = 0.05
TIME_BOUND_PS = 2.0
GROWTH_PER_AXIS = 2


class Kind(NamedTuple):
    name: str
    measure: str
    axes: tuple
    units: tuple
    label: tuple
    written: tuple


SLEW_BY_LOAD = dict(axes=("log", "linear"), units=("ps", "fF"), label=(dataset.LABEL_SLEWS, dataset.LABEL_LOADS),
                    written=(KIT_SLEWS, KIT_LOADS))
SLEW_BY_SLEW = dict(axes=("log", "log"), units=("ps", "ps"), label=(dataset.LABEL_SLEWS, dataset.LABEL_SLEWS),
                    written=(KIT_SLEWS, KIT_SLEWS))
SLEW_ONLY = dict(axes=("log",), units=("ps",), label=(dataset.LABEL_SLEWS,), written=(KIT_SLEWS,))

KINDS = {kind.name: kind for kind in (
    Kind("delay", "time", **SLEW_BY_LOAD),
    Kind("transition", "time", **SLEW_BY_LOAD),
    Kind("setup", "time", **SLEW_BY_SLEW),
    Kind("hold", "time", **SLEW_BY_SLEW),
    Kind("recovery", "time", **SLEW_BY_SLEW),
    Kind("removal", "time", **SLEW_BY_SLEW),
    Kind("internal energy", "energy", **SLEW_BY_LOAD),
    Kind("passive energy", "energy", **SLEW_ONLY),
    Kind("capacitance", "capacitance", **SLEW_ONLY),
)}

TABLE_KINDS = {
    ("timing", "cell_rise"): "delay",
    ("timing", "cell_fall"): "delay",
    ("timing", "rise_transition"): "transition",
    ("timing", "fall_transition"): "transition",
    ("internal_power", "rise_power"): "internal energy",
    ("internal_power", "fall_power"): "internal energy",
    ("passive_power", "rise_power"): "passive energy",
    ("passive_power", "fall_power"): "passive energy",
    ("capacitance", "rise_capacitance"): "capacitance",
    ("capacitance", "fall_capacitance"): "capacitance",
}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class Point(NamedTuple):
    index_1: float
    index_2: float | None
    direct: float
    expanded: float
    error: float
    bound: float
    miss: bool


# Lookup

def _check_index(index, name="index"):
    if len(index) < 2:
        raise ValueError(f"{name} has {len(index)} point(s), a table needs at least 2")
    if not all(math.isfinite(v) for v in index):
        raise ValueError(f"{name} holds a value that is not a finite number")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"{name} is not strictly increasing: {list(index)}")


def _check_values(values, count, name="values"):
    if len(values) != count:
        raise ValueError(f"{name} has {len(values)} entries for {count} index points")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{name} holds a value that is not a finite number")


def _check_table(index_1, index_2, values):
    _check_index(index_1, "index_1")
    _check_index(index_2, "index_2")
    if len(values) != len(index_1):
        raise ValueError(f"values has {len(values)} rows for {len(index_1)} index_1 points")
    for i, row in enumerate(values):
        _check_values(row, len(index_2), f"values row {i}")


def _interval(index, x):
    """Lower end of the interval that holds x, or of the nearest interval outside the index."""
    for k in range(len(index) - 2, -1, -1):
        if x >= index[k]:
            return k
    return 0


def linear(index, values, x):
    """1-D lookup, linear inside the index and extrapolated from the end interval outside it."""
    _check_index(index)
    _check_values(values, len(index))
    k = _interval(index, x)
    t = (x - index[k]) / (index[k + 1] - index[k])
    return (1 - t) * values[k] + t * values[k + 1]


def bilinear(index_1, index_2, values, x, y):
    """2-D lookup as OpenSTA reads an NLDM table: values[i][j], i along index_1, j along index_2."""
    _check_table(index_1, index_2, values)
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    s = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    t = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - s) * (1 - t) * values[i][j] + (1 - s) * t * values[i][j + 1]
            + s * (1 - t) * values[i + 1][j] + s * t * values[i + 1][j + 1])


# Expansion to the written index

def _coordinate(x, axis):
    if axis == "log":
        if x <= 0:
            raise ValueError(f"a log axis holds {x:g}, which is not positive")
        return math.log(x)
    if axis == "linear":
        return x
    raise ValueError(f"axis must be 'log' or 'linear', not {axis!r}")


def expansion_weights(label, written, axis):
    """Weights w[k][m] so that the expanded value at written[k] is sum over m of w[k][m] * value at label[m].

    Each written point takes the quadratic through the three label points nearest to it that include
    the interval holding it; on an even choice the lower three are taken.
    """
    _check_index(label, "label index")
    if len(label) < 3:
        raise ValueError(f"label index has {len(label)} points, the quadratic needs 3")
    u = [_coordinate(p, axis) for p in label]
    weights = []
    for x in written:
        v = _coordinate(x, axis)
        k = _interval(label, x)
        if k == 0:
            start = 0
        elif k + 2 >= len(label):
            start = k - 1
        else:
            # A log-spaced index gives exact ties that rounding would otherwise decide.
            start = k if abs(u[k + 2] - v) < abs(u[k - 1] - v) - 1e-9 else k - 1
        row = [0.0] * len(label)
        for m in range(start, start + 3):
            row[m] = math.prod((v - u[n]) / (u[m] - u[n]) for n in range(start, start + 3) if n != m)
        weights.append(row)
    return weights


def expand_1d(label, values, written, axis="log"):
    """A label table over one axis expanded to the written index."""
    _check_values(values, len(label))
    return [sum(w * v for w, v in zip(row, values)) for row in expansion_weights(label, written, axis)]


def expand(label_1, label_2, values, written_1, written_2, axes=("log", "linear")):
    """A label table expanded along index_2 in each label row, then along index_1 (the tensor product)."""
    _check_table(label_1, label_2, values)
    rows = [expand_1d(label_2, row, written_2, axes[1]) for row in values]
    columns = [expand_1d(label_1, [row[j] for row in rows], written_1, axes[0]) for j in range(len(written_2))]
    return [[columns[j][i] for j in range(len(written_2))] for i in range(len(written_1))]


# Expansion error

def bound(measure, direct, table_largest):
    """Allowed error at one entry: time 5 % or 2 ps, energy 5 % of the entry or of the table's largest magnitude."""
    if measure == "time":
        return max(RELATIVE_BOUND * abs(direct), TIME_BOUND_PS)
    if measure == "energy":
        return RELATIVE_BOUND * max(abs(direct), table_largest)
    if measure == "capacitance":
        return RELATIVE_BOUND * abs(direct)
    raise ValueError(f"measure must be time, energy or capacitance, not {measure!r}")


def _positions(label, written, name):
    missing = [p for p in label if p not in written]
    if missing:
        raise ValueError(f"{name} points {missing} are not on the written index")
    return [written.index(p) for p in label]


def expansion_error(written_1, written_2, direct, label_1, label_2, axes, measure):
    """Records at every written point off the label grid of a direct table expanded from its label points."""
    _check_table(written_1, written_2, direct)
    rows = _positions(label_1, written_1, "label_1")
    columns = _positions(label_2, written_2, "label_2")
    picked = [[direct[i][j] for j in columns] for i in rows]
    expanded = expand(label_1, label_2, picked, written_1, written_2, axes)
    largest = max(abs(v) for row in direct for v in row)
    records = []
    for i, x in enumerate(written_1):
        for j, y in enumerate(written_2):
            if i in rows and j in columns:
                continue
            allowed = bound(measure, direct[i][j], largest)
            error = expanded[i][j] - direct[i][j]
            records.append(Point(x, y, direct[i][j], expanded[i][j], error, allowed, abs(error) > allowed))
    return records


def expansion_error_1d(written, direct, label, axis, measure):
    """Records at every written point off the label points of a direct table over one axis."""
    _check_index(written, "written index")
    _check_values(direct, len(written), "direct")
    points = _positions(label, written, "label")
    expanded = expand_1d(label, [direct[i] for i in points], written, axis)
    largest = max(abs(v) for v in direct)
    records = []
    for i, x in enumerate(written):
        if i in points:
            continue
        allowed = bound(measure, direct[i], largest)
        error = expanded[i] - direct[i]
        records.append(Point(x, None, direct[i], expanded[i], error, allowed, abs(error) > allowed))
    return records


def normalised(point):
    if point.bound > 0:
        return abs(point.error) / point.bound
    return math.inf if point.error else 0.0


# Tables of a label file

def kind_of(group, timing_type, name):
    """Table kind of a label row, or None for leakage, which is not a table."""
    if group == "leakage":
        return None
    if group == "constraint" and name in CONSTRAINT_TABLES:
        prefix = timing_type.split("_")[0]
        if prefix in ("setup", "hold", "recovery", "removal"):
            return prefix
    elif (group, name) in TABLE_KINDS:
        return TABLE_KINDS[group, name]
    raise ValueError("no table kind for " + " ".join(p for p in (group, timing_type, name) if p))


def cell_tables(rows):
    """Direct tables by kind: {kind: [((pin, related_pin, timing_type, table, when), values)]}."""
    keys = {}
    for row in rows:
        kind = kind_of(row[0], row[3], row[4])
        if kind is not None:
            keys.setdefault(kind, {})[row[:6]] = None
    found = {}
    for name, table_keys in keys.items():
        kind = KINDS[name]
        for key in table_keys:
            first, second, values = dataset.table(rows, *key)
            if len(kind.axes) == 1:
                if second != [0.0]:
                    raise ValueError(f"{' '.join(key[:5])} is not a table over slew only")
                values = [row[0] for row in values]
                index = (first,)
            else:
                index = (first, second)
            if any(list(got) != list(want) for got, want in zip(index, kind.written)):
                raise ValueError(f"{' '.join(key[:5])} is not on the kit's written index")
            found.setdefault(name, []).append((key[1:], values))
    return found


def in_use(kind):
    """The label grid of a kind as the dataset step labels it."""
    return dataset.LABEL_GRIDS.get(kind.name, kind.label)


def table_records(kind, values, label=None):
    """Expansion error records of one direct table of a kind, on its label grid or a grown one."""
    label = label or kind.label
    if len(kind.axes) == 1:
        return expansion_error_1d(list(kind.written[0]), values, list(label[0]), kind.axes[0], kind.measure)
    return expansion_error(list(kind.written[0]), list(kind.written[1]), values, list(label[0]), list(label[1]),
                           kind.axes, kind.measure)


def worst_normalised(kind, tables, label):
    errors = [normalised(p) for values in tables for p in table_records(kind, values, label)]
    if not errors:
        raise ValueError(f"{kind.name}: no point off the label grid {label} to judge")
    return max(errors)


def grow(kind, tables):
    """Greedy growth of a kind's label grid by kit index points until every off-grid point passes.

    Returns the grown grid, its worst normalised error and whether every point passes.
    """
    label = [list(axis) for axis in kind.label]
    worst = worst_normalised(kind, tables, label)
    while worst > 1.0:
        candidates = [(axis, p) for axis, written in enumerate(kind.written) for p in written
                      if p not in label[axis] and len(label[axis]) - len(kind.label[axis]) < GROWTH_PER_AXIS]
        if not candidates:
            return label, worst, False
        scored = []
        for axis, p in candidates:
            trial = [sorted(points + [p]) if n == axis else points for n, points in enumerate(label)]
            scored.append((worst_normalised(kind, tables, trial), trial))
        worst, label = min(scored, key=lambda item: item[0])
    return label, worst, True


# Direct labels

def direct_tables(corner, cell, folder="data/direct"):
    """Tables by kind of one committed direct label file."""
    description = common.load_cell(cell)
    scale = description.get("load_scale", 1)
    indices = dict(KIT_INDICES, load=[round(load * scale, 6) for load in KIT_LOADS])
    rows, _ = dataset.read(Path(folder) / corner / f"{cell}.csv", indices)
    # a linear axis scaled by a constant expands the same, so a stronger cell's loads are brought
    # back to the x1 index
    rows = [r[:7] + (round(r[7] / scale, 6),) + r[8:] if r[0] in ("timing", "internal_power") else r for r in rows]
    return cell_tables(rows)


def misses_in_use(tables):
    """Off-grid points of one cell's direct tables that miss on the label grid in use."""
    return [(name, key, point) for name, kind in KINDS.items() for key, values in tables.get(name, [])
            for point in table_records(kind, values, in_use(kind)) if point.miss]


# Command

def _where(kind, key, point):
    pin, related_pin, timing_type, table, when = key
    arc = "/".join(p for p in (pin, related_pin) if p)
    name = " ".join(p for p in (arc, timing_type, table, f"when {when}" if when else "") if p)
    at = f"{point.index_1:g} {kind.units[0]}"
    if point.index_2 is not None:
        at += f", {point.index_2:g} {kind.units[1]}"
    return f"{name} at {at}"


def _error_text(kind, point):
    if kind.measure == "time":
        return f"{point.error:+.3g} ps"
    reference = point.bound / RELATIVE_BOUND
    share = 100.0 * abs(point.error) / reference if reference else math.inf
    return f"{share:.3g} %"


def _summary(kind, located):
    """One line: off-grid points, misses and the worst point of (where prefix, key, point) records."""
    misses = sum(point.miss for _, _, point in located)
    prefix, key, worst = max(located, key=lambda item: normalised(item[2]))
    where = _where(kind, key, worst)
    return (f"{kind.name:16s} off-grid {len(located):4d}  misses {misses:3d}  worst {_error_text(kind, worst)}"
            f" ({normalised(worst):.2f} of the bound) {prefix}{where}")


def _grid_text(kind, label):
    return " x ".join(", ".join(f"{p:g}" for p in axis) + f" {unit}" for axis, unit in zip(label, kind.units))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m qualtick.table CORNER CELL [CELL ...]", file=sys.stderr)
        return 1
    corner, cells = argv[0], argv[1:]
    # read every direct table
    by_cell = {}
    for cell in cells:
        try:
            by_cell[cell] = direct_tables(corner, cell)
        except (dataset.DatasetError, ValueError, kit.KitError) as error:
            print(f"qualtick.table: {cell} at {corner}: {error}", file=sys.stderr)
            return 1
    print(f"expansion error of the label grid at {corner}; time in ps, energy as % of its table's largest "
          f"magnitude, capacitance as % of the entry; loads of x2 and x4 cells on the x1 index (half their own)")
    # report each cell
    overall = {}
    for cell, tables in by_cell.items():
        print(cell)
        for name, kind in KINDS.items():
            if name not in tables:
                continue
            located = [("", key, p) for key, values in tables[name] for p in table_records(kind, values)]
            print("  " + _summary(kind, located))
            overall.setdefault(name, []).extend((f"{cell} ", key, p) for _, key, p in located)
    print(f"all cells ({len(by_cell)})")
    for name, located in overall.items():
        print("  " + _summary(KINDS[name], located))
    # the same on the grid in use
    print("on the label grid in use")
    for name, kind in KINDS.items():
        located = [(f"{cell} ", key, p) for cell, tables in by_cell.items() for key, values in tables.get(name, [])
                   for p in table_records(kind, values, in_use(kind))]
        if located:
            print(f"  {_summary(kind, located)}; grid {_grid_text(kind, in_use(kind))}")
    # grow the label grid of each kind that misses
    for name, located in overall.items():
        if not any(p.miss for _, _, p in located):
            continue
        kind = KINDS[name]
        tables = [values for found in by_cell.values() for _, values in found.get(name, [])]
        label, worst, passes = grow(kind, tables)
        if passes:
            gained = [sorted(set(grown) - set(start)) for grown, start in zip(label, kind.label)]
            added = "; ".join(f"index_{n + 1} + " + ", ".join(f"{p:g} {kind.units[n]}" for p in points)
                              for n, points in enumerate(gained) if points)
            print(f"{name}: the label grid gains {added}; grown grid {_grid_text(kind, label)}, "
                  f"worst {worst:.2f} of the bound")
        else:
            print(f"{name}: {GROWTH_PER_AXIS} added points per axis did not suffice; best grid {_grid_text(kind, label)}"
                  f" still reaches {worst:.2f} of the bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
