# Table lookup
import math

# kit's written index
KIT_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
KIT_LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
KIT_INDICES = {"delay": KIT_SLEWS, "load": KIT_LOADS, "constraint": KIT_SLEWS}

RELATIVE_BOUND = 0.05
TIME_BOUND_PS = 2.0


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
